# Fine comparator offset spread

The own row comp_offset_sigma asks for at most 3.5 mV, so that 4 sigma fits the trim's
14 mV reach. Over signoff's 20 seeds at tt the comparator's mid-code offset has a sigma of
5.17 mV, with a worst seed of 11.7 mV (comp_fine_offset, CI run). An estimate from 10 seeds
had given 3.2 mV.

All 20 seeds still lie inside the 14.8 mV reach at ss_cold, and the 20 cal seeds end within
0.58 mV, so calibration copes with this set. It will not with a 4-sigma part. The fix is a
larger input pair or more reach at ss_cold. The second costs trim step, which is already
near its 0.12 mV limit at ff_hot. No fix has been tried yet.
