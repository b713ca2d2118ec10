* Bias for the residue amplifier, powered down while en is low

.subckt bias ibias en nbias pbias vdda vss

* enable buffer
xmenbp enb en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum inverter
xmenbn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum inverter
xmenp enp enb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum inverter
xmenn enp enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum inverter

* reference diode
xmdiode ibias ibias vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u  ; 10 uA, its 4 um finger is the tail unit
xmpass nbias enp ibias vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; carries only gate charge, any small switch
cw_nbias nbias 0 8f

* pmos reference
xmpsink pbias nbias vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; half the diode, 5 uA
xmpdiode pbias pbias vdda vdda sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u  ; 4 fingers, RA sources are 42 of them
cw_pbias pbias 0 5f

* power-down clamps
xmoffd ibias enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; sinks the pin current when off
xmoffn nbias enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; holds the tails off
xmoffp pbias enp vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; holds the pmos sources off

.ends bias
