* Bootstrapped gate driver for the coarse input switches

.subckt bootstrap vin gate trk vdda vss

* control buffers
xm_trkb_n trkb trk vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ drives m_bottom_pull
xm_trkb_p trkb trk vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ drives m_bottom_pull
xm_trki_n trki trkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ light load
xm_trki_p trki trkb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ light load

* late discharge enable
xm_delay1_n delay1 trkb vss vss sg13_lv_nmos w=0.3u l=0.4u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ long L for delay
xm_delay1_p delay1 trkb vdda vdda sg13_lv_pmos w=0.6u l=0.4u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ long L for delay
xm_delay2_n delay2 delay1 vss vss sg13_lv_nmos w=0.3u l=0.4u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ long L for delay
xm_delay2_p delay2 delay1 vdda vdda sg13_lv_pmos w=0.6u l=0.4u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ long L for delay
xm_delay3_n delay3 delay2 vss vss sg13_lv_nmos w=0.3u l=0.4u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ long L for delay
xm_delay3_p delay3 delay2 vdda vdda sg13_lv_pmos w=0.6u l=0.4u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ long L for delay
xm_late_na late trki vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ NOR, drives m_discharge
xm_late_nb late delay3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ NOR, drives m_discharge
xm_late_pa late_mid trki vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ NOR series pair
xm_late_pb late delay3 late_mid vdda sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ NOR series pair

* boost capacitor and its charging
xc_boost top_plate bottom_plate cap_cmim w=18.2u l=18.2u  $ 0.5 pF, 7x the gate load
xm_top_charge vdda gate top_plate top_plate sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ recharges 0.5 pF well within hold
xm_bottom_pull bottom_plate trkb vss vss sg13_lv_nmos w=4u l=0.13u ng=2
+ as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ overrides m_bottom_input at turn-off

* floating inverter onto the gate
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

* protected discharge to ground
xm_cascode gate vdda cascode vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ keeps m_discharge below vdda
xm_discharge cascode late vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ second step, after the gate has fallen

cw_top_plate top_plate vss 2f
cw_bottom_plate bottom_plate vss 2f
cw_pgate pgate vss 1f

.ends bootstrap
