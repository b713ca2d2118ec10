# Crossed corners

Each block's shortest bench, run once at the crossings of process, supply and temperature
that the locked corners leave out, and with the passives crossed against the transistors
(`make crossed`; every block from its schematic, the fine array from its extraction). A run
that gave no figure is listed with the reason signoff printed.
This file is written by scripts/run_table.tcl; do not edit it by hand.

Benches in this table: bootstrap, cdac_coarse, comp, comp_fine_float, comp_fine_memory, fine_array, ra.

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
| bootstrap | ss_hot_low | bootstrap_stress | 1.20883 V (at most 1.5) | met |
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
| comp | ff_cold_high | comp_trim_step | 0.082 mV (at most 0.12) | met |
| comp | ff_cold_high | comp_trim_monotonic | 0.054 mV (at least 0.01) | met |
| comp | ff_cold_high | comp_trim_reach | 19.321 mV (at least 14) | met |
| comp | ff_cold_high | comp_valid_ns | 0.85465 ns (at most 2.1) | met |
| comp | ff_cold_low | comp_trim_step | 0.102 mV (at most 0.12) | met |
| comp | ff_cold_low | comp_trim_monotonic | 0.068 mV (at least 0.01) | met |
| comp | ff_cold_low | comp_trim_reach | 22.347 mV (at least 14) | met |
| comp | ff_cold_low | comp_valid_ns | 1.25318 ns (at most 2.1) | met |
| comp | ff_hot_low | comp_trim_step | 0.13 mV (at most 0.12) | missed |
| comp | ff_hot_low | comp_trim_monotonic | 0.098 mV (at least 0.01) | met |
| comp | ff_hot_low | comp_trim_reach | 30.043 mV (at least 14) | met |
| comp | ff_hot_low | comp_valid_ns | 1.26166 ns (at most 2.1) | met |
| comp | ff_hot_wcs | comp_trim_step | 0.108 mV (at most 0.12) | met |
| comp | ff_hot_wcs | comp_trim_monotonic | 0.078 mV (at least 0.01) | met |
| comp | ff_hot_wcs | comp_trim_reach | 25.603 mV (at least 14) | met |
| comp | ff_hot_wcs | comp_valid_ns | 0.937033 ns (at most 2.1) | met |
| comp | ss_cold_bcs | comp_trim_step | 0.072 mV (at most 0.12) | met |
| comp | ss_cold_bcs | comp_trim_monotonic | 0.04 mV (at least 0.01) | met |
| comp | ss_cold_bcs | comp_trim_reach | 15.577 mV (at least 14) | met |
| comp | ss_cold_bcs | comp_valid_ns | 2.06558 ns (at most 2.1) | met |
| comp | ss_cold_high | comp_trim_step | 0.064 mV (at most 0.12) | met |
| comp | ss_cold_high | comp_trim_monotonic | 0.034 mV (at least 0.01) | met |
| comp | ss_cold_high | comp_trim_reach | 14.809 mV (at least 14) | met |
| comp | ss_cold_high | comp_valid_ns | 1.17305 ns (at most 2.1) | met |
| comp | ss_hot_high | comp_trim_step | 0.086 mV (at most 0.12) | met |
| comp | ss_hot_high | comp_trim_monotonic | 0.048 mV (at least 0.01) | met |
| comp | ss_hot_high | comp_trim_reach | 20.251 mV (at least 14) | met |
| comp | ss_hot_high | comp_valid_ns | 1.26547 ns (at most 2.1) | met |
| comp | ss_hot_low | comp_trim_step | 0.098 mV (at most 0.12) | met |
| comp | ss_hot_low | comp_trim_monotonic | 0.058 mV (at least 0.01) | met |
| comp | ss_hot_low | comp_trim_reach | 22.239 mV (at least 14) | met |
| comp | ss_hot_low | comp_valid_ns | 1.91827 ns (at most 2.1) | met |
| comp_fine_float | ff_cold_high | comp_float_shift | 0.258128 mV (at most 0.5) | met |
| comp_fine_float | ff_cold_low | comp_float_shift | 0.118465 mV (at most 0.5) | met |
| comp_fine_float | ff_hot_low | comp_float_shift | 0.667566 mV (at most 0.5) | missed |
| comp_fine_float | ff_hot_wcs | comp_float_shift | 0.156384 mV (at most 0.5) | met |
| comp_fine_float | ss_cold_bcs | comp_float_shift | 0.099391 mV (at most 0.5) | met |
| comp_fine_float | ss_cold_high | comp_float_shift | 0.267672 mV (at most 0.5) | met |
| comp_fine_float | ss_hot_high | comp_float_shift | 0.339399 mV (at most 0.5) | met |
| comp_fine_float | ss_hot_low | comp_float_shift | 0.10615 mV (at most 0.5) | met |
| comp_fine_memory | ff_cold_high | comp_memory | 0 mV (at most 0.05) | met |
| comp_fine_memory | ff_cold_low | comp_memory | 0 mV (at most 0.05) | met |
| comp_fine_memory | ff_hot_low | comp_memory | 0 mV (at most 0.05) | met |
| comp_fine_memory | ff_hot_wcs | comp_memory | 0.0029296 mV (at most 0.05) | met |
| comp_fine_memory | ss_cold_bcs | comp_memory | 0.114258 mV (at most 0.05) | missed |
| comp_fine_memory | ss_cold_high | comp_memory | 0.0029297 mV (at most 0.05) | met |
| comp_fine_memory | ss_hot_high | comp_memory | 0 mV (at most 0.05) | met |
| comp_fine_memory | ss_hot_low | comp_memory | 0.0175781 mV (at most 0.05) | met |
| fine_array | ff_cold_high | step1_attenuation | 0.043372 (at least 0.12) | missed |
| fine_array | ff_cold_high | step1_centre | 0.0301987 mV (at least -0.03, at most 0.03) | missed |
| fine_array | ff_cold_high | u_hold_droop | 0.00102924 LSB (at most 0.05) | met |
| fine_array | ff_cold_low | step1_attenuation | 0.043271 (at least 0.12) | missed |
| fine_array | ff_cold_low | step1_centre | 0.0333357 mV (at least -0.03, at most 0.03) | missed |
| fine_array | ff_cold_low | u_hold_droop | 0.00021816 LSB (at most 0.05) | met |
| fine_array | ff_hot_low | step1_attenuation | 0.0438656 (at least 0.12) | missed |
| fine_array | ff_hot_low | step1_centre | 0.0237275 mV (at least -0.03, at most 0.03) | met |
| fine_array | ff_hot_low | u_hold_droop | 0.00974978 LSB (at most 0.05) | met |
| fine_array | ff_hot_wcs | step1_attenuation | 0.0506343 (at least 0.12) | missed |
| fine_array | ff_hot_wcs | step1_centre | 0.015434 mV (at least -0.03, at most 0.03) | met |
| fine_array | ff_hot_wcs | u_hold_droop | 0.00935967 LSB (at most 0.05) | met |
| fine_array | ss_cold_bcs | step1_attenuation | 0.0428672 (at least 0.12) | missed |
| fine_array | ss_cold_bcs | step1_centre | 0.0275385 mV (at least -0.03, at most 0.03) | met |
| fine_array | ss_cold_bcs | u_hold_droop | 0.000335921 LSB (at most 0.05) | met |
| fine_array | ss_cold_high | step1_attenuation | 0.049562 (at least 0.12) | missed |
| fine_array | ss_cold_high | step1_centre | 0.0189876 mV (at least -0.03, at most 0.03) | met |
| fine_array | ss_cold_high | u_hold_droop | 0.000897462 LSB (at most 0.05) | met |
| fine_array | ss_hot_high | step1_attenuation | 0.0494121 (at least 0.12) | missed |
| fine_array | ss_hot_high | step1_centre | 0.00917668 mV (at least -0.03, at most 0.03) | met |
| fine_array | ss_hot_high | u_hold_droop | 0.00108152 LSB (at most 0.05) | met |
| fine_array | ss_hot_low | step1_attenuation | 0.0492836 (at least 0.12) | missed |
| fine_array | ss_hot_low | step1_centre | 0.0174204 mV (at least -0.03, at most 0.03) | met |
| fine_array | ss_hot_low | u_hold_droop | 0.000909025 LSB (at most 0.05) | met |
| ra | ff_cold_high | ra_gain_50mv | 0.9615 (at least 0.8) | met |
| ra | ff_cold_high | ra_gain_75mv | 0.887109 (at least 0.6) | met |
| ra | ff_cold_high | ra_margin | 390.182 mV (at least 50) | met |
| ra | ff_cold_high | ra_margin_hot_low | 64.8938 mV (at least 50) at ff_cold_high temp=85 vdd=1.08 | met |
| ra | ff_cold_high | ra_settling | 0.131905 mV (at most 0.16) | met |
| ra | ff_cold_high | ra_trim_reach | 16.1171 mV (at least 14) | met |
| ra | ff_cold_high | ra_startup | 3.46078e-05 mV (at most 0.05) | met |
| ra | ff_cold_low | ra_gain_50mv | 0.967068 (at least 0.8) | met |
| ra | ff_cold_low | ra_gain_75mv | 0.911842 (at least 0.6) | met |
| ra | ff_cold_low | ra_margin | 151.519 mV (at least 50) | met |
| ra | ff_cold_low | ra_margin_hot_low | 64.8938 mV (at least 50) at ff_cold_low temp=85 vdd=1.08 | met |
| ra | ff_cold_low | ra_settling | 0.121246 mV (at most 0.16) | met |
| ra | ff_cold_low | ra_trim_reach | 16.1297 mV (at least 14) | met |
| ra | ff_cold_low | ra_startup | 8.44652e-05 mV (at most 0.05) | met |
| ra | ff_hot_low | ra_gain_50mv | 0.972704 (at least 0.8) | met |
| ra | ff_hot_low | ra_gain_75mv | 0.927978 (at least 0.6) | met |
| ra | ff_hot_low | ra_margin | 64.8938 mV (at least 50) | met |
| ra | ff_hot_low | ra_margin_hot_low | 64.8938 mV (at least 50) at ff_hot_low temp=85 vdd=1.08 | met |
| ra | ff_hot_low | ra_settling | 0.0950054 mV (at most 0.16) | met |
| ra | ff_hot_low | ra_trim_reach | 17.3116 mV (at least 14) | met |
| ra | ff_hot_low | ra_startup | 0.00243786 mV (at most 0.05) | met |
| ra | ff_hot_wcs | ra_gain_50mv | 0.98101 (at least 0.8) | met |
| ra | ff_hot_wcs | ra_gain_75mv | 0.949299 (at least 0.6) | met |
| ra | ff_hot_wcs | ra_margin | 224.237 mV (at least 50) | met |
| ra | ff_hot_wcs | ra_margin_hot_low | -0.49838 mV (at least 50) at ff_hot_wcs temp=85 vdd=1.08 | missed |
| ra | ff_hot_wcs | ra_settling | 0.566595 mV (at most 0.16) | missed |
| ra | ff_hot_wcs | ra_trim_reach | 20.0249 mV (at least 14) | met |
| ra | ff_hot_wcs | ra_startup | 0.00250781 mV (at most 0.05) | met |
| ra | ss_cold_bcs | ra_gain_50mv | 0.954754 (at least 0.8) | met |
| ra | ss_cold_bcs | ra_gain_75mv | 0.866206 (at least 0.6) | met |
| ra | ss_cold_bcs | ra_margin | 280.292 mV (at least 50) | met |
| ra | ss_cold_bcs | ra_margin_hot_low | 194.073 mV (at least 50) at ss_cold_bcs temp=85 vdd=1.08 | met |
| ra | ss_cold_bcs | ra_settling | 0.16468 mV (at most 0.16) | missed |
| ra | ss_cold_bcs | ra_trim_reach | 14.2026 mV (at least 14) | met |
| ra | ss_cold_bcs | ra_startup | 0.00128361 mV (at most 0.05) | met |
| ra | ss_cold_high | ra_gain_50mv | 0.956917 (at least 0.8) | met |
| ra | ss_cold_high | ra_gain_75mv | 0.867987 (at least 0.6) | met |
| ra | ss_cold_high | ra_margin | 455.638 mV (at least 50) | met |
| ra | ss_cold_high | ra_margin_hot_low | 127.078 mV (at least 50) at ss_cold_high temp=85 vdd=1.08 | met |
| ra | ss_cold_high | ra_settling | 0.815486 mV (at most 0.16) | missed |
| ra | ss_cold_high | ra_trim_reach | 16.4727 mV (at least 14) | met |
| ra | ss_cold_high | ra_startup | 6.43004e-05 mV (at most 0.05) | met |
| ra | ss_hot_high | ra_gain_50mv | 0.97223 (at least 0.8) | met |
| ra | ss_hot_high | ra_gain_75mv | 0.919771 (at least 0.6) | met |
| ra | ss_hot_high | ra_margin | 359.766 mV (at least 50) | met |
| ra | ss_hot_high | ra_margin_hot_low | 127.078 mV (at least 50) at ss_hot_high temp=85 vdd=1.08 | met |
| ra | ss_hot_high | ra_settling | 0.783877 mV (at most 0.16) | missed |
| ra | ss_hot_high | ra_trim_reach | 18.092 mV (at least 14) | met |
| ra | ss_hot_high | ra_startup | 0.00178343 mV (at most 0.05) | met |
| ra | ss_hot_low | ra_gain_50mv | 0.975219 (at least 0.8) | met |
| ra | ss_hot_low | ra_gain_75mv | 0.933665 (at least 0.6) | met |
| ra | ss_hot_low | ra_margin | 127.078 mV (at least 50) | met |
| ra | ss_hot_low | ra_margin_hot_low | 127.078 mV (at least 50) at ss_hot_low temp=85 vdd=1.08 | met |
| ra | ss_hot_low | ra_settling | 0.683969 mV (at most 0.16) | missed |
| ra | ss_hot_low | ra_trim_reach | 18.1594 mV (at least 14) | met |
| ra | ss_hot_low | ra_startup | 0.00398049 mV (at most 0.05) | met |
