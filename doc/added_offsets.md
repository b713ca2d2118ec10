# Calibration with added offsets

The cal bench run with an offset added at the RA input, present through calibration and the
trip search, at ss_cold and ff_hot (`make added-offsets`; the fine array from its extraction,
the rest from schematics). The offsets sweep one RA trim step of about 1.05 mV in quarter steps
(0.05, 0.35, 0.65 and 0.95 mV) and reach both ends of the trim's range (+-12 mV). A rounding
search must leave every residual within half a step, so offset_after_cal stays near 0.5 mV or
less wherever the trim reaches. offset_before_cal includes the added offset, so it exceeds its
12 mV limit at the ends on purpose. A run that gave no figure is listed with the reason signoff
printed.
This file is written by scripts/run_table.tcl; do not edit it by hand.

Benches in this table: cal.

| Bench | Corner | ra_trim_code | cmp_trim_code | Row | Figure | Status |
|---|---|---|---|---|---|---|
| cal | ff_hot_add050u | 16 | 256 | offset_after_cal | 0.234 mV (at most 1.5) | met |
| cal | ff_hot_add050u | 16 | 256 | offset_before_cal | 0.125 mV (at most 12) | met |
| cal | ff_hot_add050u | 16 | 256 | cal_time | 7.27838 periods (at most 8) | met |
| cal | ff_hot_add12m | 5 | 256 | offset_after_cal | 0.547 mV (at most 1.5) | met |
| cal | ff_hot_add12m | 5 | 256 | offset_before_cal | 12.125 mV (at most 12) | missed |
| cal | ff_hot_add12m | 5 | 256 | cal_time | 7.27838 periods (at most 8) | met |
| cal | ff_hot_add350u | 16 | 256 | offset_after_cal | 0.516 mV (at most 1.5) | met |
| cal | ff_hot_add350u | 16 | 256 | offset_before_cal | 0.625 mV (at most 12) | met |
| cal | ff_hot_add350u | 16 | 256 | cal_time | 7.27838 periods (at most 8) | met |
| cal | ff_hot_add650u | 15 | 256 | offset_after_cal | 0.328 mV (at most 1.5) | met |
| cal | ff_hot_add650u | 15 | 256 | offset_before_cal | 0.875 mV (at most 12) | met |
| cal | ff_hot_add650u | 15 | 256 | cal_time | 7.27838 periods (at most 8) | met |
| cal | ff_hot_add950u | 15 | 256 | offset_after_cal | 0.016 mV (at most 1.5) | met |
| cal | ff_hot_add950u | 15 | 256 | offset_before_cal | 1.125 mV (at most 12) | met |
| cal | ff_hot_add950u | 15 | 256 | cal_time | 7.27838 periods (at most 8) | met |
| cal | ff_hot_sub12m | 26 | 256 | offset_after_cal | 0.234 mV (at most 1.5) | met |
| cal | ff_hot_sub12m | 26 | 256 | offset_before_cal | 11.875 mV (at most 12) | met |
| cal | ff_hot_sub12m | 26 | 256 | cal_time | 7.27838 periods (at most 8) | met |
| cal | ss_cold_add050u | 16 | 257 | offset_after_cal | 0.047 mV (at most 1.5) | met |
| cal | ss_cold_add050u | 16 | 257 | offset_before_cal | 0.125 mV (at most 12) | met |
| cal | ss_cold_add050u | 16 | 257 | cal_time | 7.27846 periods (at most 8) | met |
| cal | ss_cold_add12m | 5 | 257 | offset_after_cal | 0.109 mV (at most 1.5) | met |
| cal | ss_cold_add12m | 5 | 257 | offset_before_cal | 12.125 mV (at most 12) | missed |
| cal | ss_cold_add12m | 5 | 257 | cal_time | 7.27846 periods (at most 8) | met |
| cal | ss_cold_add350u | 16 | 257 | offset_after_cal | 0.359 mV (at most 1.5) | met |
| cal | ss_cold_add350u | 16 | 257 | offset_before_cal | 0.375 mV (at most 12) | met |
| cal | ss_cold_add350u | 16 | 257 | cal_time | 7.27846 periods (at most 8) | met |
| cal | ss_cold_add650u | 15 | 257 | offset_after_cal | 0.391 mV (at most 1.5) | met |
| cal | ss_cold_add650u | 15 | 257 | offset_before_cal | 0.625 mV (at most 12) | met |
| cal | ss_cold_add650u | 15 | 257 | cal_time | 7.27846 periods (at most 8) | met |
| cal | ss_cold_add950u | 15 | 257 | offset_after_cal | 0.109 mV (at most 1.5) | met |
| cal | ss_cold_add950u | 15 | 257 | offset_before_cal | 0.875 mV (at most 12) | met |
| cal | ss_cold_add950u | 15 | 257 | cal_time | 7.27846 periods (at most 8) | met |
| cal | ss_cold_sub12m | 27 | 257 | offset_after_cal | 0.203 mV (at most 1.5) | met |
| cal | ss_cold_sub12m | 27 | 257 | offset_before_cal | 12.125 mV (at most 12) | missed |
| cal | ss_cold_sub12m | 27 | 257 | cal_time | 7.27846 periods (at most 8) | met |
