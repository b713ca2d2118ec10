* Bootstrapped gate driver for the coarse input switches

.subckt bootstrap vin gate trk vdda vss

* control buffers
xm_trkb_n trkb trk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ light load
xm_trkb_p trkb trk vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ light load
xm_trki_n trki trkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ drives pgate devices and NOR
xm_trki_p trki trkb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ drives pgate devices and NOR

* delay line for the late steps
* Each stage is a small inverter loaded by a 10 fF MIM capacitor. Long-channel stages were
* tried first, but their Miller kick took the nodes 0.3 V beyond the rails.
xm_delay1_n delay1 trkb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum, sets the delay
xm_delay1_p delay1 trkb vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum, sets the delay
xc_delay1 delay1 vss cap_cmim w=2.55u l=2.55u  $ 10 fF, about 50 ps a stage at tt
xm_delay2_n delay2 delay1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum, sets the delay
xm_delay2_p delay2 delay1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum, sets the delay
xc_delay2 delay2 vss cap_cmim w=2.55u l=2.55u  $ 10 fF, about 50 ps a stage at tt
xm_delay3_n delay3 delay2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum, sets the delay
xm_delay3_p delay3 delay2 vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum, sets the delay
xc_delay3 delay3 vss cap_cmim w=2.55u l=2.55u  $ 10 fF, about 50 ps a stage at tt

* bottom-plate pull-down enable
* It switches on with trk and off one stage after pgate falls, so the bottom plate never floats
* while the gate load takes its share of the boost charge.
* delay1 switches last, so it takes the output side of the stack. With trk there instead,
* the middle node floated at ground and delay1's falling gate kicked it to -0.19 V, which put
* 1.51 V across the upper device at 1.32 V and -40 C.
xm_hold_na hold delay1 hold_mid vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ NAND, drives 4u pull-down
xm_hold_nb hold_mid trk vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ NAND, drives 4u pull-down
xm_hold_pa hold trk vdda vdda sg13_lv_pmos w=1.5u l=0.13u ng=1
+ as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ NAND, fast rise at hold
xm_hold_pb hold delay1 vdda vdda sg13_lv_pmos w=1.5u l=0.13u ng=1
+ as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ NAND, fast rise at hold

* ground discharge enable, late on the falling edge of trk only
xm_late_na late trki vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ NOR, drives m_discharge
xm_late_nb late delay3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ NOR, drives m_discharge
xm_late_pa late_mid trki vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ NOR series pair
xm_late_pb late delay3 late_mid vdda sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ NOR series pair

* boost capacitor and its charging
xc_boost top_plate bottom_plate cap_cmim w=22.3u l=22.3u  $ 0.75 pF, 10x the gate load
xm_top_charge vdda gate top_plate top_plate sg13_lv_pmos w=1.5u l=0.13u ng=1
+ as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ recharges 0.75 pF well within hold
xm_bottom_pull bottom_plate hold vss vss sg13_lv_nmos w=4u l=0.13u ng=2
+ as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ overrides m_bottom_input at turn-off

* floating inverter onto the gate
* The nMOS bulks sit on the bottom plate, in an isolated p-well, so that no gate-bulk voltage
* exceeds vdda. The isolating n-well and buried layer must be tied to top_plate.
xm_gate_up gate pgate top_plate top_plate sg13_lv_pmos w=4u l=0.13u ng=2
+ as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ charges gate load in 0.1 ns
xm_gate_down gate pgate bottom_plate bottom_plate sg13_lv_nmos w=2u l=0.13u ng=2
+ as=0.68p ad=0.38p ps=5.36u pd=2.76u  $ collapses gate onto bottom plate
xm_bottom_input vin gate bottom_plate bottom_plate sg13_lv_nmos w=2u l=0.13u ng=2
+ as=0.68p ad=0.38p ps=5.36u pd=2.76u  $ bottom plate follows vin within 1 ns

* control of the floating inverter
xm_pgate_up pgate trki vdda vdda sg13_lv_pmos w=1.5u l=0.13u ng=1
+ as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ overpowers m_pgate_hold
xm_pgate_hold pgate gate bottom_plate bottom_plate sg13_lv_nmos w=0.15u l=0.4u ng=1
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ keeper only, kept weak
xm_pgate_start pgate trki bottom_plate vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ starts tracking

* second discharge step, through a cascode
xm_cascode gate vdda cascode vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ keeps m_discharge below vdda
xm_discharge cascode late vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ holds the gate at vss
* The cascode node is held at vdda while the gate is boosted. Left floating it settled
* near vdda - Vt, which at ss_cold put 1.48 V across m_cascode.
xm_cascode_keep cascode late vdda vdda sg13_lv_pmos w=0.15u l=1u ng=1
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ keeper, weak against gate_down

cw_top_plate top_plate vss 2f
cw_bottom_plate bottom_plate vss 2f
cw_pgate pgate vss 1f

.ends bootstrap
