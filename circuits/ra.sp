* Residue amplifier: degenerated nmos pair, rppd loads, 5-bit offset trim

.subckt ra inp inn outp outn nbias pbias t0 t1 t2 t3 t4 short vdda vss

* input pair
xm1 outn inp sp vss sg13_lv_nmos w=12u l=0.13u ng=16 as=2.295p ad=2.04p ps=19.62u pd=17.44u  ; gm/Id 12 at 120 uA: the high Vgs keeps the sources low enough for 1.08 V at 85 C
xm2 outp inn sn vss sg13_lv_nmos w=12u l=0.13u ng=16 as=2.295p ad=2.04p ps=19.62u pd=17.44u  ; as xm1, 0.75 um fingers for the highest Vth at L=0.13
xrdeg sp sn vss rppd w=1u l=0.8u b=0  ; 2 Rs about 270 ohm, gm Rs near 0.4
cw_sp sp 0 3f
cw_sn sn 0 3f

* split tail
xmt1 sp nbias vss vss sg13_lv_nmos w=51u l=2u ng=14 as=9.909p ad=8.67p ps=63.73u pd=55.76u  ; 6.4x the bias diode, 66 uA
xmt2 sn nbias vss vss sg13_lv_nmos w=51u l=2u ng=14 as=9.909p ad=8.67p ps=63.73u pd=55.76u  ; 6.4x the bias diode, 66 uA

* loads
xrlp vdda outp vss rppd w=1u l=16.5u b=0  ; 4.3 kohm, sets the ss_cold time constant near 3.1 ns
xrln vdda outn vss rppd w=1u l=16.5u b=0  ; 4.3 kohm
xmp1 outn pbias vdda vdda sg13_lv_pmos w=84u l=0.5u ng=42 as=14.96p ad=14.28p ps=103u pd=98.28u  ; 10.5x the pbias diode, weak inversion for a low Vdsat
xmp2 outp pbias vdda vdda sg13_lv_pmos w=84u l=0.5u ng=42 as=14.96p ad=14.28p ps=103u pd=98.28u  ; as xmp1
cw_outp outp 0 6f
cw_outn outn 0 6f

* trim sinks
* The trim units are part of the tail and sink from the pair sources, so one
* code step moves the input-referred offset by 2 Iu Rs (about 1.05 mV). A set bit
* steers its units to sp, which pulls outn down and raises outp - outn. The
* fixed unit always sinks from sn, so code 16 is balanced.
xmu0 d0 nbias vss vss sg13_lv_nmos w=3.1u l=2u ng=1 as=1.054p ad=1.054p ps=6.88u pd=6.88u  ; about 2.8 uA, diode L so it tracks the diode over corners
xmu1 d1 nbias vss vss sg13_lv_nmos w=6.2u l=2u ng=2 as=2.108p ad=1.054p ps=13.76u pd=6.88u  ; 2 units
xmu2 d2 nbias vss vss sg13_lv_nmos w=12.4u l=2u ng=4 as=3.162p ad=2.108p ps=20.64u pd=13.76u  ; 4 units
xmu3 d3 nbias vss vss sg13_lv_nmos w=24.8u l=2u ng=8 as=5.27p ad=4.216p ps=34.4u pd=27.52u  ; 8 units
xmu4 d4 nbias vss vss sg13_lv_nmos w=49.6u l=2u ng=16 as=9.486p ad=8.432p ps=61.92u pd=55.04u  ; 16 units
xmuf df nbias vss vss sg13_lv_nmos w=3.1u l=2u ng=1 as=1.054p ad=1.054p ps=6.88u pd=6.88u  ; matches unit 0 on the sn side
xmsf sn vdda df vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; always on, matches the steering switch drop

* trim steering
xmsa0 sp tp0 d0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, any small switch
xmsb0 sn tb0 d0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, any small switch
xmsa1 sp tp1 d1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, any small switch
xmsb1 sn tb1 d1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, any small switch
xmsa2 sp tp2 d2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, any small switch
xmsb2 sn tb2 d2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; static, any small switch
xmsa3 sp tp3 d3 vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u  ; 22 uA, drop under 20 mV
xmsb3 sn tb3 d3 vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u  ; 22 uA, drop under 20 mV
xmsa4 sp tp4 d4 vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.02p ad=0.68p ps=8.04u pd=5.36u  ; 45 uA, drop under 20 mV
xmsb4 sn tb4 d4 vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.02p ad=0.68p ps=8.04u pd=5.36u  ; 45 uA, drop under 20 mV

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
