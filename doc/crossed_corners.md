# Crossed corners

Each block's shortest bench, run once at the crossings of process, supply and temperature
that the locked corners leave out, and with the passives crossed against the transistors
(`make crossed`; every block from its schematic, the fine array from its extraction). A run
that gave no figure is listed with the reason signoff printed.
This file is written by scripts/run_table.tcl; do not edit it by hand.

Benches in this table: bootstrap, cdac_coarse, comp, ra.

| Bench | Corner | Row | Figure | Status |
|---|---|---|---|---|
| bootstrap | ff_cold_high | bootstrap_stress | 1.43247 V (at most 1.5) | met |
| bootstrap | ff_cold_high | bootstrap_stress_cold_high | 1.43247 V (at most 1.5) at ff_cold_high temp=-40 vdd=1.32 | met |
| bootstrap | ff_cold_low | bootstrap_stress | 1.19135 V (at most 1.5) | met |
| bootstrap | ff_cold_low | bootstrap_stress_cold_high | 1.43247 V (at most 1.5) at ff_cold_low temp=-40 vdd=1.32 | met |
| bootstrap | ff_hot_low | bootstrap_stress | 1.18255 V (at most 1.5) | met |
| bootstrap | ff_hot_low | bootstrap_stress_cold_high | 1.43247 V (at most 1.5) at ff_hot_low temp=-40 vdd=1.32 | met |
| bootstrap | ff_hot_wcs | bootstrap_stress | 1.42594 V (at most 1.5) | met |
| bootstrap | ff_hot_wcs | bootstrap_stress_cold_high | 1.42267 V (at most 1.5) at ff_hot_wcs temp=-40 vdd=1.32 | met |
| bootstrap | ss_cold_bcs | bootstrap_stress | 1.21331 V (at most 1.5) | met |
| bootstrap | ss_cold_bcs | bootstrap_stress_cold_high | 1.45996 V (at most 1.5) at ss_cold_bcs temp=-40 vdd=1.32 | met |
| bootstrap | ss_cold_high | bootstrap_stress | 1.45855 V (at most 1.5) | met |
| bootstrap | ss_cold_high | bootstrap_stress_cold_high | 1.45855 V (at most 1.5) at ss_cold_high temp=-40 vdd=1.32 | met |
| bootstrap | ss_hot_high | bootstrap_stress | 1.44542 V (at most 1.5) | met |
| bootstrap | ss_hot_high | bootstrap_stress_cold_high | 1.45855 V (at most 1.5) at ss_hot_high temp=-40 vdd=1.32 | met |
| bootstrap | ss_hot_low | bootstrap_stress | 1.20882 V (at most 1.5) | met |
| bootstrap | ss_hot_low | bootstrap_stress_cold_high | 1.45855 V (at most 1.5) at ss_hot_low temp=-40 vdd=1.32 | met |
| cdac_coarse | ff_cold_high | cdac_sampling_order | 88.22 ps (at least 50) | met |
| cdac_coarse | ff_cold_high | cdac_reference_gap | 179.73 ps (at least 100) | met |
| cdac_coarse | ff_cold_low | cdac_sampling_order | 108.54 ps (at least 50) | met |
| cdac_coarse | ff_cold_low | cdac_reference_gap | 289.85 ps (at least 100) | met |
| cdac_coarse | ff_hot_low | cdac_sampling_order | 95.59 ps (at least 50) | met |
| cdac_coarse | ff_hot_low | cdac_reference_gap | 293.67 ps (at least 100) | met |
| cdac_coarse | ff_hot_wcs | cdac_sampling_order | 92.36 ps (at least 50) | met |
| cdac_coarse | ff_hot_wcs | cdac_reference_gap | 229.92 ps (at least 100) | met |
| cdac_coarse | ss_cold_bcs | cdac_sampling_order | 185.58 ps (at least 50) | met |
| cdac_coarse | ss_cold_bcs | cdac_reference_gap | 540.68 ps (at least 100) | met |
| cdac_coarse | ss_cold_high | cdac_sampling_order | 129.88 ps (at least 50) | met |
| cdac_coarse | ss_cold_high | cdac_reference_gap | 351.58 ps (at least 100) | met |
| cdac_coarse | ss_hot_high | cdac_sampling_order | 133.48 ps (at least 50) | met |
| cdac_coarse | ss_hot_high | cdac_reference_gap | 377.22 ps (at least 100) | met |
| cdac_coarse | ss_hot_low | cdac_sampling_order | 166.66 ps (at least 50) | met |
| cdac_coarse | ss_hot_low | cdac_reference_gap | 628.42 ps (at least 100) | met |
| comp | ff_cold_high | comp_trim_step | 0.0825 mV (at most 0.12) | met |
| comp | ff_cold_high | comp_trim_monotonic | 0.0538 mV (at least 0.01) | met |
| comp | ff_cold_high | comp_trim_reach | 19.321 mV (at least 14) | met |
| comp | ff_cold_high | comp_valid_ns | 0.855021 ns (at most 2.1) | met |
| comp | ff_cold_low | comp_trim_step | 0.1018 mV (at most 0.12) | met |
| comp | ff_cold_low | comp_trim_monotonic | 0.06735 mV (at least 0.01) | met |
| comp | ff_cold_low | comp_trim_reach | 22.3471 mV (at least 14) | met |
| comp | ff_cold_low | comp_valid_ns | 1.25248 ns (at most 2.1) | met |
| comp | ff_hot_low | comp_trim_step | 0.1304 mV (at most 0.12) | missed |
| comp | ff_hot_low | comp_trim_monotonic | 0.09761 mV (at least 0.01) | met |
| comp | ff_hot_low | comp_trim_reach | 30.0434 mV (at least 14) | met |
| comp | ff_hot_low | comp_valid_ns | 1.26166 ns (at most 2.1) | met |
| comp | ff_hot_wcs | comp_trim_step | 0.108 mV (at most 0.12) | met |
| comp | ff_hot_wcs | comp_trim_monotonic | 0.07734 mV (at least 0.01) | met |
| comp | ff_hot_wcs | comp_trim_reach | 25.6029 mV (at least 14) | met |
| comp | ff_hot_wcs | comp_valid_ns | 0.936631 ns (at most 2.1) | met |
| comp | ss_cold_bcs | comp_trim_step | 0.0721 mV (at most 0.12) | met |
| comp | ss_cold_bcs | comp_trim_monotonic | 0.039903 mV (at least 0.01) | met |
| comp | ss_cold_bcs | comp_trim_reach | 15.5768 mV (at least 14) | met |
| comp | ss_cold_bcs | comp_valid_ns | 2.06991 ns (at most 2.1) | met |
| comp | ss_cold_high | comp_trim_step | 0.0637 mV (at most 0.12) | met |
| comp | ss_cold_high | comp_trim_monotonic | 0.033904 mV (at least 0.01) | met |
| comp | ss_cold_high | comp_trim_reach | 14.8093 mV (at least 14) | met |
| comp | ss_cold_high | comp_valid_ns | 1.1718 ns (at most 2.1) | met |
| comp | ss_hot_high | comp_trim_step | 0.087 mV (at most 0.12) | met |
| comp | ss_hot_high | comp_trim_monotonic | 0.04851 mV (at least 0.01) | met |
| comp | ss_hot_high | comp_trim_reach | 20.2515 mV (at least 14) | met |
| comp | ss_hot_high | comp_valid_ns | 1.26547 ns (at most 2.1) | met |
| comp | ss_hot_low | comp_trim_step | 0.098 mV (at most 0.12) | met |
| comp | ss_hot_low | comp_trim_monotonic | 0.05739 mV (at least 0.01) | met |
| comp | ss_hot_low | comp_trim_reach | 22.2392 mV (at least 14) | met |
| comp | ss_hot_low | comp_valid_ns | 1.91599 ns (at most 2.1) | met |
| ra | ff_cold_high | ra_gain_50mv | 0.9615 (at least 0.8) | met |
| ra | ff_cold_high | ra_gain_75mv | 0.887109 (at least 0.6) | met |
| ra | ff_cold_high | ra_margin | 390.182 mV (at least 50) | met |
| ra | ff_cold_high | ra_margin_hot_low | 64.8938 mV (at least 50) at ff_cold_high temp=85 vdd=1.08 | met |
| ra | ff_cold_high | ra_settling | 0.221384 mV (at most 0.16) | missed |
| ra | ff_cold_high | ra_trim_reach | 16.1171 mV (at least 14) | met |
| ra | ff_cold_high | ra_startup | 3.52987e-05 mV (at most 0.05) | met |
| ra | ff_cold_low | ra_gain_50mv | 0.967068 (at least 0.8) | met |
| ra | ff_cold_low | ra_gain_75mv | 0.911842 (at least 0.6) | met |
| ra | ff_cold_low | ra_margin | 151.519 mV (at least 50) | met |
| ra | ff_cold_low | ra_margin_hot_low | 64.8938 mV (at least 50) at ff_cold_low temp=85 vdd=1.08 | met |
| ra | ff_cold_low | ra_settling | 0.202722 mV (at most 0.16) | missed |
| ra | ff_cold_low | ra_trim_reach | 16.1297 mV (at least 14) | met |
| ra | ff_cold_low | ra_startup | 8.60159e-05 mV (at most 0.05) | met |
| ra | ff_hot_low | ra_gain_50mv | 0.972704 (at least 0.8) | met |
| ra | ff_hot_low | ra_gain_75mv | 0.927978 (at least 0.6) | met |
| ra | ff_hot_low | ra_margin | 64.8938 mV (at least 50) | met |
| ra | ff_hot_low | ra_margin_hot_low | 64.8938 mV (at least 50) at ff_hot_low temp=85 vdd=1.08 | met |
| ra | ff_hot_low | ra_settling | 0.161593 mV (at most 0.16) | missed |
| ra | ff_hot_low | ra_trim_reach | 17.3116 mV (at least 14) | met |
| ra | ff_hot_low | ra_startup | 0.00245524 mV (at most 0.05) | met |
| ra | ff_hot_wcs | ra_gain_50mv | 0.981233 (at least 0.8) | met |
| ra | ff_hot_wcs | ra_gain_75mv | 0.949299 (at least 0.6) | met |
| ra | ff_hot_wcs | ra_margin | 224.237 mV (at least 50) | met |
| ra | ff_hot_wcs | ra_margin_hot_low | -0.49838 mV (at least 50) at ff_hot_wcs temp=85 vdd=1.08 | missed |
| ra | ff_hot_wcs | ra_settling | 0.810539 mV (at most 0.16) | missed |
| ra | ff_hot_wcs | ra_trim_reach | 20.0249 mV (at least 14) | met |
| ra | ff_hot_wcs | ra_startup | 0.00252874 mV (at most 0.05) | met |
| ra | ss_cold_bcs | ra_gain_50mv | 0.954754 (at least 0.8) | met |
| ra | ss_cold_bcs | ra_gain_75mv | 0.866206 (at least 0.6) | met |
| ra | ss_cold_bcs | ra_margin | 280.292 mV (at least 50) | met |
| ra | ss_cold_bcs | ra_margin_hot_low | 194.073 mV (at least 50) at ss_cold_bcs temp=85 vdd=1.08 | met |
| ra | ss_cold_bcs | ra_settling | 0.267135 mV (at most 0.16) | missed |
| ra | ss_cold_bcs | ra_trim_reach | 14.2026 mV (at least 14) | met |
| ra | ss_cold_bcs | ra_startup | 0.00130263 mV (at most 0.05) | met |
| ra | ss_cold_high | ra_gain_50mv | 0.956917 (at least 0.8) | met |
| ra | ss_cold_high | ra_gain_75mv | 0.867987 (at least 0.6) | met |
| ra | ss_cold_high | ra_margin | 455.638 mV (at least 50) | met |
| ra | ss_cold_high | ra_margin_hot_low | 127.078 mV (at least 50) at ss_cold_high temp=85 vdd=1.08 | met |
| ra | ss_cold_high | ra_settling | 1.12675 mV (at most 0.16) | missed |
| ra | ss_cold_high | ra_trim_reach | 16.4727 mV (at least 14) | met |
| ra | ss_cold_high | ra_startup | 6.606e-05 mV (at most 0.05) | met |
| ra | ss_hot_high | ra_gain_50mv | 0.97223 (at least 0.8) | met |
| ra | ss_hot_high | ra_gain_75mv | 0.919771 (at least 0.6) | met |
| ra | ss_hot_high | ra_margin | 359.766 mV (at least 50) | met |
| ra | ss_hot_high | ra_margin_hot_low | 127.078 mV (at least 50) at ss_hot_high temp=85 vdd=1.08 | met |
| ra | ss_hot_high | ra_settling | 1.08495 mV (at most 0.16) | missed |
| ra | ss_hot_high | ra_trim_reach | 18.092 mV (at least 14) | met |
| ra | ss_hot_high | ra_startup | 0.00181603 mV (at most 0.05) | met |
| ra | ss_hot_low | ra_gain_50mv | 0.975219 (at least 0.8) | met |
| ra | ss_hot_low | ra_gain_75mv | 0.933665 (at least 0.6) | met |
| ra | ss_hot_low | ra_margin | 127.078 mV (at least 50) | met |
| ra | ss_hot_low | ra_margin_hot_low | 127.078 mV (at least 50) at ss_hot_low temp=85 vdd=1.08 | met |
| ra | ss_hot_low | ra_settling | 0.94653 mV (at most 0.16) | missed |
| ra | ss_hot_low | ra_trim_reach | 18.1594 mV (at least 14) | met |
| ra | ss_hot_low | ra_startup | 0.00404253 mV (at most 0.05) | met |
