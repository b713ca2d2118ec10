# Whole ADC: inputs just below the step-1 threshold read fine code 32

## Symptom

adc_dc holds the middles of fine code 29 in coarse bins 1 and 3 (-0.728906 V, ideal code 45,
and -0.628906 V, ideal code 109), each converted twice after the one calibration. At ss_cold
both read 48 and 112 in both conversions, fine code 32 each time, so dc_levels read 3.001 LSB
against 2 and codes 46, 47, 110 and 111 could not occur (`signoff sim` of adc_dc at ss_cold,
schematic blocks with the extracted fine array). The reduced interp bench could not see it,
because its coarse side is a fixed capacitance and its RA inputs never move between 18.5 and
step 1.

## Cause

Traced in a whole-ADC run at ss_cold with the coarse and fine top plates, the RA outputs and
two coarse bottom plates a side saved (four conversions at the two levels):

1. At 18.5 the references are released and the coarse bottoms float. The reference switches
   turning off put their channel charge on the bottoms, negative from the nMOS switches to
   vrefn and positive from the pMOS switches to vrefp. In bin 1 the p bottoms fell from
   0.200 to 0.149 V and the n bottoms rose from 1.000 to 1.079 V. How many bottoms sit on each
   reference depends on the code, so the shift does too.
2. The coarse top plates still floated, so they followed. Their difference went from -42.6 mV
   (the lower residue) to -165.5 mV in bin 1. The RA, its outputs already shorted, carried
   about a quarter of that (-41.2 mV).
3. At 19 the top switches pulled the RA inputs back to vcm and the RA output difference
   returned to zero within about a nanosecond. The equaliser opened on that same edge, so the
   floating fine top plates kept about 2.3% of the RA output step: +0.98 mV at 19.9, and
   +0.21 mV at the step-1 decision against -0.74 mV from the residue alone, which is the
   3 LSB at step 1.

The fine top plates follow the RA output difference with a coupling of about 2.3% once the
equaliser has opened, through the open sampling switches and the residue lines. The error at
step 1 is therefore 2.3% of the change of the RA output between the equaliser opening and the
decision.

## Attempt 1: equaliser held to 19.5

Holding the equaliser half a cycle longer removed the kick for repeated levels (45 and 109
at ss_cold, step-1 difference -0.739 mV). A run in which the level in bin 1 is followed by a
+0.75 V sample showed why it cannot stay. Tracking starts at 19, and the bottoms jump from the
last code's levels to the next input. The coarse top difference was still 445 mV at 19.45 and
the shorted RA output 52 mV, settling with a time constant of about 1.3 ns. With the equaliser
opening inside that transient, the step-1 difference read -1.95 mV against -0.75 mV for a
repeated level, about 4 LSB, and the error now followed the next sample. Closing the coarse
top switches at 18.5 as well did not change that (-1.95 mV).

## Fix

The coarse top switches now close at 18.5, together with the reference release, instead of
at 19 (`tsw = !hold_p || rsw_off_n` in the controller). CDAC_L has opened at 18, so the sample
is already taken. The top plates are held at vcm while the bottoms take up the reference
switches' charge, the RA inputs are back at vcm by 19 (-0.2 mV), and the equaliser still opens
at 19, before tracking disturbs the RA. The fine timing, calibration and the block benches are
unchanged.

What remains is the part of the tracking transient that has not settled by the step-1
decision. At ss_cold, in bin 1, the step-1 difference reads -0.704 mV for a repeated level and
-0.635 mV when a +0.75 V sample follows, 0.07 mV or about 0.2 LSB at step 1. The whole
converter then read 45 and 109 in all four conversions, and the same run and a run at tt and
ff_hot are in the README's table.
