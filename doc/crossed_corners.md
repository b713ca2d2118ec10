# Crossed corners

Each block's shortest bench, run once at the crossings of process, supply and temperature
that the locked corners leave out, and with the passives crossed against the transistors
(`make crossed`, schematic). A run that gave no figure is listed with the reason signoff
printed. This file is written by scripts/crossed_table.tcl; do not edit it by hand.

Benches in this table: bootstrap, cdac_coarse, comp, ra.

| Bench | Corner | Row | Figure | Status |
|---|---|---|---|---|
| bootstrap | ff_cold_high | bootstrap_stress | 1.4969 V (at most 1.5) | met |
| bootstrap | ff_cold_high | bootstrap_stress_cold_high | 1.4969 V (at most 1.5) at ff_cold_high temp=-40 vdd=1.32 | met |
| bootstrap | ff_cold_low | bootstrap_stress | 1.24433 V (at most 1.5) | met |
| bootstrap | ff_cold_low | bootstrap_stress_cold_high | 1.4969 V (at most 1.5) at ff_cold_low temp=-40 vdd=1.32 | met |
| bootstrap | ff_hot_low | bootstrap_stress | 1.20134 V (at most 1.5) | met |
| bootstrap | ff_hot_low | bootstrap_stress_cold_high | 1.4969 V (at most 1.5) at ff_hot_low temp=-40 vdd=1.32 | met |
| bootstrap | ff_hot_wcs | bootstrap_stress | 1.44568 V (at most 1.5) | met |
| bootstrap | ff_hot_wcs | bootstrap_stress_cold_high | 1.49359 V (at most 1.5) at ff_hot_wcs temp=-40 vdd=1.32 | met |
| bootstrap | ss_cold_bcs | bootstrap_stress | 1.26055 V (at most 1.5) | met |
| bootstrap | ss_cold_bcs | bootstrap_stress_cold_high | 1.51143 V (at most 1.5) at ss_cold_bcs temp=-40 vdd=1.32 | missed |
| bootstrap | ss_cold_high | bootstrap_stress | 1.50937 V (at most 1.5) | missed |
| bootstrap | ss_cold_high | bootstrap_stress_cold_high | 1.50937 V (at most 1.5) at ss_cold_high temp=-40 vdd=1.32 | missed |
| bootstrap | ss_hot_high | bootstrap_stress | 1.47553 V (at most 1.5) | met |
| bootstrap | ss_hot_high | bootstrap_stress_cold_high | 1.50937 V (at most 1.5) at ss_hot_high temp=-40 vdd=1.32 | missed |
| bootstrap | ss_hot_low | bootstrap_stress | 1.22563 V (at most 1.5) | met |
| bootstrap | ss_hot_low | bootstrap_stress_cold_high | 1.50937 V (at most 1.5) at ss_hot_low temp=-40 vdd=1.32 | missed |
| cdac_coarse | ff_cold_high | cdac_sampling_order | 85.2 ps (at least 50) | met |
| cdac_coarse | ff_cold_high | cdac_reference_gap | 179.2 ps (at least 100) | met |
| cdac_coarse | ff_cold_low | cdac_sampling_order | 100.25 ps (at least 50) | met |
| cdac_coarse | ff_cold_low | cdac_reference_gap | 289.46 ps (at least 100) | met |
| cdac_coarse | ff_hot_low | cdac_sampling_order | 89.3901 ps (at least 50) | met |
| cdac_coarse | ff_hot_low | cdac_reference_gap | 292.98 ps (at least 100) | met |
| cdac_coarse | ff_hot_wcs | cdac_sampling_order | 89.29 ps (at least 50) | met |
| cdac_coarse | ff_hot_wcs | cdac_reference_gap | 229.22 ps (at least 100) | met |
| cdac_coarse | ss_cold_bcs | cdac_sampling_order | 169.04 ps (at least 50) | met |
| cdac_coarse | ss_cold_bcs | cdac_reference_gap | 540.96 ps (at least 100) | met |
| cdac_coarse | ss_cold_high | cdac_sampling_order | 124.72 ps (at least 50) | met |
| cdac_coarse | ss_cold_high | cdac_reference_gap | 350.83 ps (at least 100) | met |
| cdac_coarse | ss_hot_high | cdac_sampling_order | 128.66 ps (at least 50) | met |
| cdac_coarse | ss_hot_high | cdac_reference_gap | 376.3 ps (at least 100) | met |
| cdac_coarse | ss_hot_low | cdac_sampling_order | 154.02 ps (at least 50) | met |
| cdac_coarse | ss_hot_low | cdac_reference_gap | 628.41 ps (at least 100) | met |
| comp | ff_cold_high | comp_trim_step | 0.0808 mV (at most 0.12) | met |
| comp | ff_cold_high | comp_trim_monotonic | 0.05264 mV (at least 0.01) | met |
| comp | ff_cold_high | comp_trim_reach | 18.5453 mV (at least 14) | met |
| comp | ff_cold_high | comp_valid_ns | 0.87856 ns (at most 2.1) | met |
| comp | ff_cold_low | comp_trim_step | 0.096 mV (at most 0.12) | met |
| comp | ff_cold_low | comp_trim_monotonic | 0.06467 mV (at least 0.01) | met |
| comp | ff_cold_low | comp_trim_reach | 21.2928 mV (at least 14) | met |
| comp | ff_cold_low | comp_valid_ns | 1.27576 ns (at most 2.1) | met |
| comp | ff_hot_low | comp_trim_step | 0.1244 mV (at most 0.12) | missed |
| comp | ff_hot_low | comp_trim_monotonic | 0.09162 mV (at least 0.01) | met |
| comp | ff_hot_low | comp_trim_reach | 28.7533 mV (at least 14) | met |
| comp | ff_hot_low | comp_valid_ns | 1.28081 ns (at most 2.1) | met |
| comp | ff_hot_wcs | comp_trim_step | 0.1046 mV (at most 0.12) | met |
| comp | ff_hot_wcs | comp_trim_monotonic | 0.0725 mV (at least 0.01) | met |
| comp | ff_hot_wcs | comp_trim_reach | 24.6747 mV (at least 14) | met |
| comp | ff_hot_wcs | comp_valid_ns | 0.960436 ns (at most 2.1) | met |
| comp | ss_cold_bcs | comp_trim_step | 0.0683 mV (at most 0.12) | met |
| comp | ss_cold_bcs | comp_trim_monotonic | 0.035023 mV (at least 0.01) | met |
| comp | ss_cold_bcs | comp_trim_reach | 14.8009 mV (at least 14) | met |
| comp | ss_cold_bcs | comp_valid_ns | 1.97066 ns (at most 2.1) | met |
| comp | ss_cold_high | comp_trim_step | 0.0612 mV (at most 0.12) | met |
| comp | ss_cold_high | comp_trim_monotonic | 0.032116 mV (at least 0.01) | met |
| comp | ss_cold_high | comp_trim_reach | 14.1671 mV (at least 14) | met |
| comp | ss_cold_high | comp_valid_ns | 1.19359 ns (at most 2.1) | met |
| comp | ss_hot_high | comp_trim_step | 0.08214 mV (at most 0.12) | met |
| comp | ss_hot_high | comp_trim_monotonic | 0.04546 mV (at least 0.01) | met |
| comp | ss_hot_high | comp_trim_reach | 19.4206 mV (at least 14) | met |
| comp | ss_hot_high | comp_valid_ns | 1.27311 ns (at most 2.1) | met |
| comp | ss_hot_low | comp_trim_step | 0.0937 mV (at most 0.12) | met |
| comp | ss_hot_low | comp_trim_monotonic | 0.05389 mV (at least 0.01) | met |
| comp | ss_hot_low | comp_trim_reach | 21.2186 mV (at least 14) | met |
| comp | ss_hot_low | comp_valid_ns | 1.81147 ns (at most 2.1) | met |
| ra | ff_cold_high | ra_gain_50mv | 0.9615 (at least 0.8) | met |
| ra | ff_cold_high | ra_gain_75mv | 0.887109 (at least 0.6) | met |
| ra | ff_cold_high | ra_margin | 390.182 mV (at least 50) | met |
| ra | ff_cold_high | ra_margin_hot_low | 64.8936 mV (at least 50) at ff_cold_high temp=85 vdd=1.08 | met |
| ra | ff_cold_high | ra_settling | 0.0694247 mV (at most 0.16) | met |
| ra | ff_cold_high | ra_trim_reach | 16.1171 mV (at least 14) | met |
| ra | ff_cold_high | ra_startup | 3.43567e-05 mV (at most 0.05) | met |
| ra | ff_cold_low | ra_gain_50mv | 0.967068 (at least 0.8) | met |
| ra | ff_cold_low | ra_gain_75mv | 0.911843 (at least 0.6) | met |
| ra | ff_cold_low | ra_margin | 151.519 mV (at least 50) | met |
| ra | ff_cold_low | ra_margin_hot_low | 64.8936 mV (at least 50) at ff_cold_low temp=85 vdd=1.08 | met |
| ra | ff_cold_low | ra_settling | 0.0439827 mV (at most 0.16) | met |
| ra | ff_cold_low | ra_trim_reach | 16.1297 mV (at least 14) | met |
| ra | ff_cold_low | ra_startup | 8.07981e-05 mV (at most 0.05) | met |
| ra | ff_hot_low | ra_gain_50mv | 0.972428 (at least 0.8) | met |
| ra | ff_hot_low | ra_gain_75mv | 0.927978 (at least 0.6) | met |
| ra | ff_hot_low | ra_margin | 64.8936 mV (at least 50) | met |
| ra | ff_hot_low | ra_margin_hot_low | 64.8936 mV (at least 50) at ff_hot_low temp=85 vdd=1.08 | met |
| ra | ff_hot_low | ra_settling | 0.0266721 mV (at most 0.16) | met |
| ra | ff_hot_low | ra_trim_reach | 17.3116 mV (at least 14) | met |
| ra | ff_hot_low | ra_startup | 0.00222848 mV (at most 0.05) | met |
| ra | ff_hot_wcs | ra_gain_50mv | 0.981233 (at least 0.8) | met |
| ra | ff_hot_wcs | ra_gain_75mv | 0.9493 (at least 0.6) | met |
| ra | ff_hot_wcs | ra_margin | 224.236 mV (at least 50) | met |
| ra | ff_hot_wcs | ra_margin_hot_low | -0.498575 mV (at least 50) at ff_hot_wcs temp=85 vdd=1.08 | missed |
| ra | ff_hot_wcs | ra_settling | 0.0352338 mV (at most 0.16) | met |
| ra | ff_hot_wcs | ra_trim_reach | 20.0249 mV (at least 14) | met |
| ra | ff_hot_wcs | ra_startup | 0.00233525 mV (at most 0.05) | met |
| ra | ss_cold_bcs | ra_gain_50mv | 0.954754 (at least 0.8) | met |
| ra | ss_cold_bcs | ra_gain_75mv | 0.866206 (at least 0.6) | met |
| ra | ss_cold_bcs | ra_margin | 280.292 mV (at least 50) | met |
| ra | ss_cold_bcs | ra_margin_hot_low | 194.073 mV (at least 50) at ss_cold_bcs temp=85 vdd=1.08 | met |
| ra | ss_cold_bcs | ra_settling | 0.0994838 mV (at most 0.16) | met |
| ra | ss_cold_bcs | ra_trim_reach | 14.2026 mV (at least 14) | met |
| ra | ss_cold_bcs | ra_startup | 0.00120494 mV (at most 0.05) | met |
| ra | ss_cold_high | ra_gain_50mv | 0.956917 (at least 0.8) | met |
| ra | ss_cold_high | ra_gain_75mv | 0.867987 (at least 0.6) | met |
| ra | ss_cold_high | ra_margin | 455.638 mV (at least 50) | met |
| ra | ss_cold_high | ra_margin_hot_low | 127.078 mV (at least 50) at ss_cold_high temp=85 vdd=1.08 | met |
| ra | ss_cold_high | ra_settling | 0.0742155 mV (at most 0.16) | met |
| ra | ss_cold_high | ra_trim_reach | 16.4727 mV (at least 14) | met |
| ra | ss_cold_high | ra_startup | 5.73677e-05 mV (at most 0.05) | met |
| ra | ss_hot_high | ra_gain_50mv | 0.97223 (at least 0.8) | met |
| ra | ss_hot_high | ra_gain_75mv | 0.919771 (at least 0.6) | met |
| ra | ss_hot_high | ra_margin | 359.766 mV (at least 50) | met |
| ra | ss_hot_high | ra_margin_hot_low | 127.078 mV (at least 50) at ss_hot_high temp=85 vdd=1.08 | met |
| ra | ss_hot_high | ra_settling | 0.0646429 mV (at most 0.16) | met |
| ra | ss_hot_high | ra_trim_reach | 18.092 mV (at least 14) | met |
| ra | ss_hot_high | ra_startup | 0.0016573 mV (at most 0.05) | met |
| ra | ss_hot_low | ra_gain_50mv | 0.975219 (at least 0.8) | met |
| ra | ss_hot_low | ra_gain_75mv | 0.933665 (at least 0.6) | met |
| ra | ss_hot_low | ra_margin | 127.078 mV (at least 50) | met |
| ra | ss_hot_low | ra_margin_hot_low | 127.078 mV (at least 50) at ss_hot_low temp=85 vdd=1.08 | met |
| ra | ss_hot_low | ra_settling | 0.0610023 mV (at most 0.16) | met |
| ra | ss_hot_low | ra_trim_reach | 18.1594 mV (at least 14) | met |
| ra | ss_hot_low | ra_startup | 0.00372777 mV (at most 0.05) | met |
