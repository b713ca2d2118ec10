# Crossed corners

Each block's shortest bench, run once at the crossings of process, supply and temperature
that the locked corners leave out, and with the passives crossed against the transistors
(`make crossed`, schematic). A run that gave no figure is listed with the reason signoff
printed. This file is written by scripts/crossed_table.tcl; do not edit it by hand.

Benches in this table: bootstrap, cdac_coarse, comp, ra.

| Bench | Corner | Row | Figure | Status |
|---|---|---|---|---|
| bootstrap | ff_cold_high | bootstrap_stress | 1.42463 V (at most 1.5) | met |
| bootstrap | ff_cold_high | bootstrap_stress_cold_high | 1.42463 V (at most 1.5) at ff_cold_high temp=-40 vdd=1.32 | met |
| bootstrap | ff_cold_low | bootstrap_stress | 1.1892 V (at most 1.5) | met |
| bootstrap | ff_cold_low | bootstrap_stress_cold_high | 1.42463 V (at most 1.5) at ff_cold_low temp=-40 vdd=1.32 | met |
| bootstrap | ff_hot_low | bootstrap_stress | 1.18081 V (at most 1.5) | met |
| bootstrap | ff_hot_low | bootstrap_stress_cold_high | 1.42463 V (at most 1.5) at ff_hot_low temp=-40 vdd=1.32 | met |
| bootstrap | ff_hot_wcs | bootstrap_stress | 1.4275 V (at most 1.5) | met |
| bootstrap | ff_hot_wcs | bootstrap_stress_cold_high | 1.42432 V (at most 1.5) at ff_hot_wcs temp=-40 vdd=1.32 | met |
| bootstrap | ss_cold_bcs | bootstrap_stress | 1.21147 V (at most 1.5) | met |
| bootstrap | ss_cold_bcs | bootstrap_stress_cold_high | 1.45792 V (at most 1.5) at ss_cold_bcs temp=-40 vdd=1.32 | met |
| bootstrap | ss_cold_high | bootstrap_stress | 1.45866 V (at most 1.5) | met |
| bootstrap | ss_cold_high | bootstrap_stress_cold_high | 1.45866 V (at most 1.5) at ss_cold_high temp=-40 vdd=1.32 | met |
| bootstrap | ss_hot_high | bootstrap_stress | 1.45382 V (at most 1.5) | met |
| bootstrap | ss_hot_high | bootstrap_stress_cold_high | 1.45866 V (at most 1.5) at ss_hot_high temp=-40 vdd=1.32 | met |
| bootstrap | ss_hot_low | bootstrap_stress | 1.20873 V (at most 1.5) | met |
| bootstrap | ss_hot_low | bootstrap_stress_cold_high | 1.45866 V (at most 1.5) at ss_hot_low temp=-40 vdd=1.32 | met |
| cdac_coarse | ff_cold_high | cdac_sampling_order | 88.33 ps (at least 50) | met |
| cdac_coarse | ff_cold_high | cdac_reference_gap | 178.85 ps (at least 100) | met |
| cdac_coarse | ff_cold_low | cdac_sampling_order | 108.35 ps (at least 50) | met |
| cdac_coarse | ff_cold_low | cdac_reference_gap | 289.19 ps (at least 100) | met |
| cdac_coarse | ff_hot_low | cdac_sampling_order | 95.79 ps (at least 50) | met |
| cdac_coarse | ff_hot_low | cdac_reference_gap | 292.93 ps (at least 100) | met |
| cdac_coarse | ff_hot_wcs | cdac_sampling_order | 92.77 ps (at least 50) | met |
| cdac_coarse | ff_hot_wcs | cdac_reference_gap | 228.97 ps (at least 100) | met |
| cdac_coarse | ss_cold_bcs | cdac_sampling_order | 185.02 ps (at least 50) | met |
| cdac_coarse | ss_cold_bcs | cdac_reference_gap | 540.7 ps (at least 100) | met |
| cdac_coarse | ss_cold_high | cdac_sampling_order | 130.14 ps (at least 50) | met |
| cdac_coarse | ss_cold_high | cdac_reference_gap | 350.58 ps (at least 100) | met |
| cdac_coarse | ss_hot_high | cdac_sampling_order | 133.91 ps (at least 50) | met |
| cdac_coarse | ss_hot_high | cdac_reference_gap | 376.25 ps (at least 100) | met |
| cdac_coarse | ss_hot_low | cdac_sampling_order | 166.48 ps (at least 50) | met |
| cdac_coarse | ss_hot_low | cdac_reference_gap | 628.22 ps (at least 100) | met |
| comp | ff_cold_high | comp_trim_step | 0.0806 mV (at most 0.12) | met |
| comp | ff_cold_high | comp_trim_monotonic | 0.05014 mV (at least 0.01) | met |
| comp | ff_cold_high | comp_trim_reach | 18.6194 mV (at least 14) | met |
| comp | ff_cold_high | comp_valid_ns | 0.87864 ns (at most 2.1) | met |
| comp | ff_cold_low | comp_trim_step | 0.0939 mV (at most 0.12) | met |
| comp | ff_cold_low | comp_trim_monotonic | 0.06358 mV (at least 0.01) | met |
| comp | ff_cold_low | comp_trim_reach | 21.1831 mV (at least 14) | met |
| comp | ff_cold_low | comp_valid_ns | 1.27454 ns (at most 2.1) | met |
| comp | ff_hot_low | comp_trim_step | 0.1257 mV (at most 0.12) | missed |
| comp | ff_hot_low | comp_trim_monotonic | 0.09268 mV (at least 0.01) | met |
| comp | ff_hot_low | comp_trim_reach | 28.7333 mV (at least 14) | met |
| comp | ff_hot_low | comp_valid_ns | 1.28188 ns (at most 2.1) | met |
| comp | ff_hot_wcs | comp_trim_step | 0.1043 mV (at most 0.12) | met |
| comp | ff_hot_wcs | comp_trim_monotonic | 0.07316 mV (at least 0.01) | met |
| comp | ff_hot_wcs | comp_trim_reach | 24.7334 mV (at least 14) | met |
| comp | ff_hot_wcs | comp_valid_ns | 0.96134 ns (at most 2.1) | met |
| comp | ss_cold_bcs | comp_trim_step | 0.0685 mV (at most 0.12) | met |
| comp | ss_cold_bcs | comp_trim_monotonic | 0.036284 mV (at least 0.01) | met |
| comp | ss_cold_bcs | comp_trim_reach | 14.795 mV (at least 14) | met |
| comp | ss_cold_bcs | comp_valid_ns | 1.97088 ns (at most 2.1) | met |
| comp | ss_cold_high | comp_trim_step | 0.060121 mV (at most 0.12) | met |
| comp | ss_cold_high | comp_trim_monotonic | 0.031685 mV (at least 0.01) | met |
| comp | ss_cold_high | comp_trim_reach | 14.0949 mV (at least 14) | met |
| comp | ss_cold_high | comp_valid_ns | 1.19368 ns (at most 2.1) | met |
| comp | ss_hot_high | comp_trim_step | 0.0822 mV (at most 0.12) | met |
| comp | ss_hot_high | comp_trim_monotonic | 0.04583 mV (at least 0.01) | met |
| comp | ss_hot_high | comp_trim_reach | 19.3809 mV (at least 14) | met |
| comp | ss_hot_high | comp_valid_ns | 1.27253 ns (at most 2.1) | met |
| comp | ss_hot_low | comp_trim_step | 0.0942 mV (at most 0.12) | met |
| comp | ss_hot_low | comp_trim_monotonic | 0.05412 mV (at least 0.01) | met |
| comp | ss_hot_low | comp_trim_reach | 21.2871 mV (at least 14) | met |
| comp | ss_hot_low | comp_valid_ns | 1.81096 ns (at most 2.1) | met |
| ra | ff_cold_high | ra_gain_50mv | 0.9615 (at least 0.8) | met |
| ra | ff_cold_high | ra_gain_75mv | 0.887109 (at least 0.6) | met |
| ra | ff_cold_high | ra_margin | 390.182 mV (at least 50) | met |
| ra | ff_cold_high | ra_margin_hot_low | 64.8936 mV (at least 50) at ff_cold_high temp=85 vdd=1.08 | met |
| ra | ff_cold_high | ra_settling | 0.0679951 mV (at most 0.16) | met |
| ra | ff_cold_high | ra_trim_reach | 16.1171 mV (at least 14) | met |
| ra | ff_cold_high | ra_startup | 3.42528e-05 mV (at most 0.05) | met |
| ra | ff_cold_low | ra_gain_50mv | 0.967068 (at least 0.8) | met |
| ra | ff_cold_low | ra_gain_75mv | 0.911843 (at least 0.6) | met |
| ra | ff_cold_low | ra_margin | 151.519 mV (at least 50) | met |
| ra | ff_cold_low | ra_margin_hot_low | 64.8936 mV (at least 50) at ff_cold_low temp=85 vdd=1.08 | met |
| ra | ff_cold_low | ra_settling | 0.043277 mV (at most 0.16) | met |
| ra | ff_cold_low | ra_trim_reach | 16.1297 mV (at least 14) | met |
| ra | ff_cold_low | ra_startup | 8.05906e-05 mV (at most 0.05) | met |
| ra | ff_hot_low | ra_gain_50mv | 0.972705 (at least 0.8) | met |
| ra | ff_hot_low | ra_gain_75mv | 0.927978 (at least 0.6) | met |
| ra | ff_hot_low | ra_margin | 64.8936 mV (at least 50) | met |
| ra | ff_hot_low | ra_margin_hot_low | 64.8936 mV (at least 50) at ff_hot_low temp=85 vdd=1.08 | met |
| ra | ff_hot_low | ra_settling | 0.0262994 mV (at most 0.16) | met |
| ra | ff_hot_low | ra_trim_reach | 17.3116 mV (at least 14) | met |
| ra | ff_hot_low | ra_startup | 0.00222505 mV (at most 0.05) | met |
| ra | ff_hot_wcs | ra_gain_50mv | 0.981233 (at least 0.8) | met |
| ra | ff_hot_wcs | ra_gain_75mv | 0.9493 (at least 0.6) | met |
| ra | ff_hot_wcs | ra_margin | 224.236 mV (at least 50) | met |
| ra | ff_hot_wcs | ra_margin_hot_low | -0.498575 mV (at least 50) at ff_hot_wcs temp=85 vdd=1.08 | missed |
| ra | ff_hot_wcs | ra_settling | 0.0355151 mV (at most 0.16) | met |
| ra | ff_hot_wcs | ra_trim_reach | 20.0249 mV (at least 14) | met |
| ra | ff_hot_wcs | ra_startup | 0.00233197 mV (at most 0.05) | met |
| ra | ss_cold_bcs | ra_gain_50mv | 0.954754 (at least 0.8) | met |
| ra | ss_cold_bcs | ra_gain_75mv | 0.866207 (at least 0.6) | met |
| ra | ss_cold_bcs | ra_margin | 280.292 mV (at least 50) | met |
| ra | ss_cold_bcs | ra_margin_hot_low | 194.073 mV (at least 50) at ss_cold_bcs temp=85 vdd=1.08 | met |
| ra | ss_cold_bcs | ra_settling | 0.0979735 mV (at most 0.16) | met |
| ra | ss_cold_bcs | ra_trim_reach | 14.2026 mV (at least 14) | met |
| ra | ss_cold_bcs | ra_startup | 0.00120282 mV (at most 0.05) | met |
| ra | ss_cold_high | ra_gain_50mv | 0.956917 (at least 0.8) | met |
| ra | ss_cold_high | ra_gain_75mv | 0.866822 (at least 0.6) | met |
| ra | ss_cold_high | ra_margin | 455.638 mV (at least 50) | met |
| ra | ss_cold_high | ra_margin_hot_low | 127.078 mV (at least 50) at ss_cold_high temp=85 vdd=1.08 | met |
| ra | ss_cold_high | ra_settling | 0.0745957 mV (at most 0.16) | met |
| ra | ss_cold_high | ra_trim_reach | 16.4727 mV (at least 14) | met |
| ra | ss_cold_high | ra_startup | 5.72311e-05 mV (at most 0.05) | met |
| ra | ss_hot_high | ra_gain_50mv | 0.97223 (at least 0.8) | met |
| ra | ss_hot_high | ra_gain_75mv | 0.919771 (at least 0.6) | met |
| ra | ss_hot_high | ra_margin | 359.766 mV (at least 50) | met |
| ra | ss_hot_high | ra_margin_hot_low | 127.078 mV (at least 50) at ss_hot_high temp=85 vdd=1.08 | met |
| ra | ss_hot_high | ra_settling | 0.0649264 mV (at most 0.16) | met |
| ra | ss_hot_high | ra_trim_reach | 18.092 mV (at least 14) | met |
| ra | ss_hot_high | ra_startup | 0.00165385 mV (at most 0.05) | met |
| ra | ss_hot_low | ra_gain_50mv | 0.975219 (at least 0.8) | met |
| ra | ss_hot_low | ra_gain_75mv | 0.933665 (at least 0.6) | met |
| ra | ss_hot_low | ra_margin | 127.078 mV (at least 50) | met |
| ra | ss_hot_low | ra_margin_hot_low | 127.078 mV (at least 50) at ss_hot_low temp=85 vdd=1.08 | met |
| ra | ss_hot_low | ra_settling | 0.0612944 mV (at most 0.16) | met |
| ra | ss_hot_low | ra_trim_reach | 18.1594 mV (at least 14) | met |
| ra | ss_hot_low | ra_startup | 0.00372144 mV (at most 0.05) | met |
