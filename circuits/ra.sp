* Residue amplifier, degenerated nmos pair with 5-bit offset trim

.subckt ra inp inn outp outn nbias pbias t0 t1 t2 t3 t4 vdda vss

* input pair
xm1 outn inp sp vss sg13_lv_nmos w=64u l=0.13u ng=16 as=13.4p ad=12.2p ps=78.7u pd=70.1u  ; gm/Id near 16 at 115 uA
xm2 outp inn sn vss sg13_lv_nmos w=64u l=0.13u ng=16 as=13.4p ad=12.2p ps=78.7u pd=70.1u  ; gm/Id near 16 at 115 uA
xrdeg sp sn vss rppd w=1u l=2.95u b=0  ; 2 Rs, gm Rs near 1
cw_sp sp 0 3f
cw_sn sn 0 3f

* split tail
xmt1 sp nbias vss vss sg13_lv_nmos w=92u l=2u ng=23 as=18.1p ad=18.1p ps=105u pd=105u  ; 11.5x the bias diode, 115 uA
xmt2 sn nbias vss vss sg13_lv_nmos w=92u l=2u ng=23 as=18.1p ad=18.1p ps=105u pd=105u  ; 11.5x the bias diode, 115 uA

* loads
xrlp vdda outp vss rppd w=1u l=19.4u b=0  ; sets gain 4 with the pair
xrln vdda outn vss rppd w=1u l=19.4u b=0  ; sets gain 4 with the pair
xmp1 outn pbias vdda vdda sg13_lv_pmos w=48u l=0.5u ng=24 as=9.72p ad=9.12p ps=61.7u pd=57.1u  ; 12x the bias diode, 68 uA
xmp2 outp pbias vdda vdda sg13_lv_pmos w=48u l=0.5u ng=24 as=9.72p ad=9.12p ps=61.7u pd=57.1u  ; 12x the bias diode, 68 uA
cw_outp outp 0 6f
cw_outn outn 0 6f

* trim sinks
* Bit k steers 2^k units to outn when set and to outp when clear. The fixed
* unit always sinks from outp, so code 16 balances the two outputs.
xmu0 d0 nbias vss vss sg13_lv_nmos w=2u l=9u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; one unit
xmu1 d1 nbias vss vss sg13_lv_nmos w=4u l=9u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; 2 units
xmu2 d2 nbias vss vss sg13_lv_nmos w=8u l=9u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u  ; 4 units
xmu3 d3 nbias vss vss sg13_lv_nmos w=16u l=9u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u  ; 8 units
xmu4 d4 nbias vss vss sg13_lv_nmos w=32u l=9u ng=16 as=6.68p ad=6.08p ps=42.7u pd=38.1u  ; 16 units
xmuf df nbias vss vss sg13_lv_nmos w=2u l=9u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; one unit
xmsf outp vdda df vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; same drop as the steering switches

* trim steering
xmsp0 outp tb0 d0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; small, static
xmsn0 outn tp0 d0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; small, static
xmsp1 outp tb1 d1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; small, static
xmsn1 outn tp1 d1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; small, static
xmsp2 outp tb2 d2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; small, static
xmsn2 outn tp2 d2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; small, static
xmsp3 outp tb3 d3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; small, static
xmsn3 outn tp3 d3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; small, static
xmsp4 outp tb4 d4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; small, static
xmsn4 outn tp4 d4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; small, static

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
