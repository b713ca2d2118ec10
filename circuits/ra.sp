* Residue amplifier: degenerated nmos pair, rppd loads, 5-bit offset trim

.subckt ra inp inn outp outn nbias pbias t0 t1 t2 t3 t4 short vdda vss

* input pair
xm1 outn inp sp vss sg13_lv_nmos w=64u l=0.13u ng=16 as=13.4p ad=12.2p ps=78.7u pd=70.1u  ; gm/Id 21 at 117 uA, L=0.13 for the lowest source voltage
xm2 outp inn sn vss sg13_lv_nmos w=64u l=0.13u ng=16 as=13.4p ad=12.2p ps=78.7u pd=70.1u  ; gm/Id 21 at 117 uA, L=0.13 for the lowest source voltage
xrdeg sp sn vss rppd w=1u l=2.95u b=0  ; 2 Rs = 830 ohm, gm Rs near 1
cw_sp sp 0 3f
cw_sn sn 0 3f

* split tail
xmt1 sp nbias vss vss sg13_lv_nmos w=76u l=2u ng=19 as=15p ad=15p ps=87.5u pd=87.5u  ; 9.5x the bias diode, 99 uA, long L for mirror accuracy
xmt2 sn nbias vss vss sg13_lv_nmos w=76u l=2u ng=19 as=15p ad=15p ps=87.5u pd=87.5u  ; 9.5x the bias diode, 99 uA, long L for mirror accuracy

* loads
xrlp vdda outp vss rppd w=1u l=19.4u b=0  ; 5 kohm, with ro of the pair gives gain 3.75
xrln vdda outn vss rppd w=1u l=19.4u b=0  ; 5 kohm, with ro of the pair gives gain 3.75
xmp1 outn pbias vdda vdda sg13_lv_pmos w=82u l=0.5u ng=41 as=15.9p ad=15.9p ps=99.9u pd=99.9u  ; 10.25x the pbias diode, 58 uA, wide for a low Vdsat
xmp2 outp pbias vdda vdda sg13_lv_pmos w=82u l=0.5u ng=41 as=15.9p ad=15.9p ps=99.9u pd=99.9u  ; 10.25x the pbias diode, 58 uA, wide for a low Vdsat
cw_outp outp 0 6f
cw_outn outn 0 6f

* trim sinks
* The trim units are part of the tail and sink from the pair sources, so one
* code step moves the input-referred offset by 2 Iu Rs (about 1 mV). A set bit
* steers its units to sp, which pulls outn down and raises outp - outn. The
* fixed unit always sinks from sn, so code 16 is balanced.
xmu0 d0 nbias vss vss sg13_lv_nmos w=2u l=5.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 1.1 uA, L=5.4 tracks the diode over corners
xmu1 d1 nbias vss vss sg13_lv_nmos w=4u l=5.4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; 2 units
xmu2 d2 nbias vss vss sg13_lv_nmos w=8u l=5.4u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u  ; 4 units
xmu3 d3 nbias vss vss sg13_lv_nmos w=16u l=5.4u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u  ; 8 units
xmu4 d4 nbias vss vss sg13_lv_nmos w=32u l=5.4u ng=16 as=6.68p ad=6.08p ps=42.7u pd=38.1u  ; 16 units
xmuf df nbias vss vss sg13_lv_nmos w=2u l=5.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; matches unit 0 on the sn side
xmsf sn vdda df vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; always on, matches the steering switch drop

* trim steering
xmsa0 sp tp0 d0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, any small switch
xmsb0 sn tb0 d0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, any small switch
xmsa1 sp tp1 d1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, any small switch
xmsb1 sn tb1 d1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, any small switch
xmsa2 sp tp2 d2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, any small switch
xmsb2 sn tb2 d2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, any small switch
xmsa3 sp tp3 d3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, any small switch
xmsb3 sn tb3 d3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, any small switch
xmsa4 sp tp4 d4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, any small switch
xmsb4 sn tb4 d4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, any small switch

* trim drivers
xmtrp0 tb0 t0 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, minimum inverter
xmtrn0 tb0 t0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static, minimum inverter
xmtbp0 tp0 tb0 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, minimum inverter
xmtbn0 tp0 tb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static, minimum inverter
xmtrp1 tb1 t1 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, minimum inverter
xmtrn1 tb1 t1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static, minimum inverter
xmtbp1 tp1 tb1 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, minimum inverter
xmtbn1 tp1 tb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static, minimum inverter
xmtrp2 tb2 t2 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, minimum inverter
xmtrn2 tb2 t2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static, minimum inverter
xmtbp2 tp2 tb2 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, minimum inverter
xmtbn2 tp2 tb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static, minimum inverter
xmtrp3 tb3 t3 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, minimum inverter
xmtrn3 tb3 t3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static, minimum inverter
xmtbp3 tp3 tb3 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, minimum inverter
xmtbn3 tp3 tb3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static, minimum inverter
xmtrp4 tb4 t4 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, minimum inverter
xmtrn4 tb4 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static, minimum inverter
xmtbp4 tp4 tb4 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, minimum inverter
xmtbn4 tp4 tb4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static, minimum inverter

* output short
* The outputs are held together while the fine stage decides, so the next sample's coarse
* residues, which saturate the pair, do not couple through the open sampling switches.
xmshi shortb short vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum inverter
xmshp shortb short vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; drives 12u of gate in 100 ps
xmsh outp shortb outn vdda sg13_lv_pmos w=12u l=0.13u ng=4 as=1.53p ad=1.53p ps=16.1u pd=16.1u  ; 600 ohm at ss_cold leaves 8% of a saturated swing, 6 fF on each output

.ends ra
