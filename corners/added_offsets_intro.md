# Calibration with added offsets

The cal bench run with an offset added at the RA input, present through calibration and the
trip search, at ss_cold and ff_hot (`make added-offsets`; the fine array from its extraction,
the rest from schematics). The offsets sweep one RA trim step of about 1.05 mV in quarter steps
(0.05, 0.35, 0.65 and 0.95 mV) and reach both ends of the trim's range (+-12 mV). A rounding
search must leave every residual within half a step, so offset_after_cal stays near 0.5 mV or
less wherever the trim reaches. offset_before_cal includes the added offset, so it exceeds its
12 mV limit at the ends on purpose. A run that gave no figure is listed with the reason signoff
printed.
