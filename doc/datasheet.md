# bagpipe-residue datasheet

A 10-bit, 10 MS/s pipelined-SAR ADC for IHP SG13G2 at 1.2 V. The input is differential,
1.6 Vpp at a 0.6 V common mode. The converter calibrates the offset of its residue amplifier
and fine comparator at every enable, and never calibrates interstage gain.

## Ports

| Port | Dir | Level | Use |
|---|---|---|---|
| vinp, vinn | in | 0.2 to 1.0 V each, 0.6 V common mode; 0 to 1.1 V absolute | input, 1.6 Vpp differential full scale, driven from at most 50 ohm each, as in the testbenches |
| vrefp, vrefn | in | 1.0 V, 0.2 V | reference, 0.8 V span, from at most 10 ohm with 200 pF to vss, as in the testbenches |
| vcm | in | 0.9 V | top-plate common mode of both arrays, from at most 10 ohm with 200 pF to vss, as in the testbenches |
| ibias | in | 10 uA into the pin | bias of the RA and its trim |
| clk_s | in | 10 MHz, in step with clk_bit | a rising edge starts a conversion |
| clk_bit | in | 200 MHz | every step of the sequence |
| en | in | logic | low: reset and powered down; rising: calibrate, then convert. Hold en low until vdda and vddd are up, because the controller has no power-on reset. |
| vdda, vddd, vss | supply | 1.08 to 1.32 V | analog, controller, ground |
| code[9:0] | out | logic | offset binary, 512 at zero input |
| done | out | logic | high for 10 bit cycles while a new code is held |
| cal_valid | out | logic | high once calibration has ended |

One LSB is 1.5625 mV at the input, and one coarse LSB (L) is 50 mV.

## Operation

A conversion starts at the first rising clk_bit edge that sees clk_s high, runs 27 bit
cycles whatever clk_s does afterwards, and a new one can start every 20 cycles. An edge of
clk_s earlier than cycle 20 of the conversion before is ignored. The code of a sample appears
26 cycles after its clk_s edge, with done high for 10 cycles. The code is
D = 32c + f - 16, clamped to 0 to 1023, where c is the coarse code (0 to 31) and f the fine
code (0 to 63), so an input beyond full scale reads 0 or 1023.

| Cycle | Coarse stage | Fine stage |
|---|---|---|
| 0 to 2 | tracking, RA inputs at vcm | steps 1 to 3 of the conversion before |
| 3 to 7 | sampled at 3, five decisions | steps 4 to 6, code at 6, top plates reset |
| 8 to 12 | AUX and TEM give the upper residue | CDAC_U follows the RA |
| 13 to 17 | TEM moves 2L at 13.5 | CDAC_U opens at 13, CDAC_L follows from 13.5 |
| 18, 19 | references released and top plates back at vcm at 18.5, tracking from 19 | CDAC_L opens at 18, vcm switches at 18.5, equaliser at 19 |
| 20 to 25 | next conversion | steps 1 to 6 |
| 26 | | code registered, done rises |

A rising en (or the end of any low pulse on en, however short) starts a calibration. The
controller waits 20 cycles for the bias, trims the fine comparator on floating top plates
with the spacing of fine step 1 (9 trials of three votes: the vcm switches open, the equaliser
half a cycle later, the votes from 1.5 cycles after it), then trims the RA with its inputs at
vcm (5 trials and one rounding decision at half a step). cal_valid rises 144 cycles after the
synchronised enable, and conversions start at the next clk_s edge. The bootstraps hold (their
capacitors charge) in reset and during calibration, and track the input from the end of
calibration on, so the first clk_s edge should come at least 15 ns after cal_valid rises.

From cycle 18.5 until the code is registered the RA outputs are shorted, so that the next
sample's coarse decisions, which overlap the fine steps, do not reach the floating fine
array through its open sampling switches. The coarse top plates go back to vcm at 18.5, as the
references are released. The released bottoms take up the reference switches' charge, which
depends on the code, and the top switches keep it from the RA, whose output has settled again
by the time the equaliser opens at 19. About 2.3% of any later change of the RA output
difference still reaches the floating fine top plates. The next sample's tracking step is such
a change: at ss_cold, with each input driven from 50 ohm, a +0.75 V sample after one near
negative full scale moves that conversion's step-1 decision by about 0.2 LSB.

## Blocks

| Block | File | Contents |
|---|---|---|
| bootstrap | `circuits/bootstrap.sp` | boost circuit, 0.75 pF boost capacitor, protective cascode, two-step discharge |
| cdac_coarse | `circuits/cdac_coarse.sp` | one side: 33 units of two 25 fF halves (G16, G8, G4, G2, TEM, AUX), input, reference and top switches with their drivers |
| comp_coarse | `circuits/comp_coarse.sp` | StrongARM with NOR latch |
| bias | `circuits/bias.sp` | 10 uA input, nMOS and pMOS bias diodes, power-down |
| ra | `circuits/ra.sp` | degenerated nMOS pair, split mirrored tail, rppd loads, pMOS bleed, 5-bit trim, output short |
| fine_array | `circuits/fine_array.sp`, `layout/fine_array.tcl` | CDAC_U and CDAC_L a side as 16 step banks of 8 fF units, sampling and connection switches, vcm switches, equaliser; drawn in Magic |
| comp_fine | `circuits/comp_fine.sp` | StrongARM with a 9-bit capacitive trim on its latch nodes, kickback neutralised by a half-width copy of the pair, NOR latch |
| adc_core | `circuits/adc_core.sp` | joins the blocks, with estimated wire loads |
| sar_ctrl | `rtl/sar_ctrl.sv`, `rtl/fine_sar_rule.sv` | sequencer, calibration, correction |
