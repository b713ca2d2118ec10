* Residue amplifier, degenerated nmos pair with 5-bit offset trim

.subckt ra inp inn outp outn nbias pbias t0 t1 t2 t3 t4 vdda vss

* input pair
xm1 outn inp sp vss sg13_lv_nmos w=64u l=0.13u ng=16 as=13.4p ad=12.2p ps=78.7u pd=70.1u  ; gm/Id near 16 at 95 uA
xm2 outp inn sn vss sg13_lv_nmos w=64u l=0.13u ng=16 as=13.4p ad=12.2p ps=78.7u pd=70.1u  ; gm/Id near 16 at 95 uA
xrdeg sp sn vss rppd w=1u l=2.95u b=0  ; 2 Rs, gm Rs near 1
cw_sp sp 0 3f
cw_sn sn 0 3f

* split tail
xmt1 sp nbias vss vss sg13_lv_nmos w=76u l=2u ng=19 as=15p ad=15p ps=87.5u pd=87.5u  ; 9.5x the bias diode, 95 uA
xmt2 sn nbias vss vss sg13_lv_nmos w=76u l=2u ng=19 as=15p ad=15p ps=87.5u pd=87.5u  ; 9.5x the bias diode, 95 uA

* loads
xrlp vdda outp vss rppd w=1u l=19.4u b=0  ; sets gain 4 with the pair
xrln vdda outn vss rppd w=1u l=19.4u b=0  ; sets gain 4 with the pair
xmp1 outn pbias vdda vdda sg13_lv_pmos w=90u l=0.5u ng=45 as=17.4p ad=17.4p ps=109u pd=109u  ; 11.25x the bias diode, 64 uA
xmp2 outp pbias vdda vdda sg13_lv_pmos w=90u l=0.5u ng=45 as=17.4p ad=17.4p ps=109u pd=109u  ; 11.25x the bias diode, 64 uA
cw_outp outp 0 6f
cw_outn outn 0 6f

* trim sinks
* The trim current is part of the tail and is taken from the pair sources, so
* a code step shifts the balance by 2 Iu Rs and follows the degeneration. Bit k
* steers 2^k units to sp when set and to sn when clear. The fixed unit always
* sinks from sn, so code 16 is balanced.
xmu0 d0 nbias vss vss sg13_lv_nmos w=2u l=5.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; one unit
xmu1 d1 nbias vss vss sg13_lv_nmos w=4u l=5.4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; 2 units
xmu2 d2 nbias vss vss sg13_lv_nmos w=8u l=5.4u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u  ; 4 units
xmu3 d3 nbias vss vss sg13_lv_nmos w=16u l=5.4u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u  ; 8 units
xmu4 d4 nbias vss vss sg13_lv_nmos w=32u l=5.4u ng=16 as=6.68p ad=6.08p ps=42.7u pd=38.1u  ; 16 units
xmuf df nbias vss vss sg13_lv_nmos w=2u l=5.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; one unit
xmsf sn vdda df vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; same drop as the steering switches

* trim steering
xmsa0 sp tp0 d0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; small, static
xmsb0 sn tb0 d0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; small, static
xmsa1 sp tp1 d1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; small, static
xmsb1 sn tb1 d1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; small, static
xmsa2 sp tp2 d2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; small, static
xmsb2 sn tb2 d2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; small, static
xmsa3 sp tp3 d3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; small, static
xmsb3 sn tb3 d3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; small, static
xmsa4 sp tp4 d4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; small, static
xmsb4 sn tb4 d4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; small, static

* trim drivers
xmtrp0 tb0 t0 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; min inverter, static
xmtrn0 tb0 t0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; min inverter, static
xmtbp0 tp0 tb0 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; min inverter, static
xmtbn0 tp0 tb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; min inverter, static
xmtrp1 tb1 t1 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; min inverter, static
xmtrn1 tb1 t1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; min inverter, static
xmtbp1 tp1 tb1 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; min inverter, static
xmtbn1 tp1 tb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; min inverter, static
xmtrp2 tb2 t2 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; min inverter, static
xmtrn2 tb2 t2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; min inverter, static
xmtbp2 tp2 tb2 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; min inverter, static
xmtbn2 tp2 tb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; min inverter, static
xmtrp3 tb3 t3 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; min inverter, static
xmtrn3 tb3 t3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; min inverter, static
xmtbp3 tp3 tb3 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; min inverter, static
xmtbn3 tp3 tb3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; min inverter, static
xmtrp4 tb4 t4 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; min inverter, static
xmtrn4 tb4 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; min inverter, static
xmtbp4 tp4 tb4 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; min inverter, static
xmtbn4 tp4 tb4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; min inverter, static

.ends ra
