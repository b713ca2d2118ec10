fine_array: one conversion, sampling both residues and six connection steps

vdda vdda 0 {vdd}
vcm vcm_src 0 0.9
rcm vcm_src vcm 50

* residues from the RA output common mode, through the RA's output resistance
* Vu = -250 mV is sampled first, Vl = +150 mV next; the path is (NU, NL) = (1,1) (3,1) (7,1) ... (63,1).
* extra_hold opens CDAC_U earlier, with the RA step, and leaves the rest of the conversion where it is.
* residue_shift moves both residues by the same differential voltage.
.param ra_cm={vdd-0.3}
.param extra_hold=0
.param residue_shift=0
.param rap_u={ra_cm-0.125+residue_shift/2}
.param rap_l={ra_cm+0.075+residue_shift/2}
.param ran_u={ra_cm+0.125-residue_shift/2}
.param ran_l={ra_cm-0.075-residue_shift/2}
vrap rap_src 0 pwl(0 {rap_u} {27.5n-extra_hold} {rap_u} {27.7n-extra_hold} {rap_l})
vran ran_src 0 pwl(0 {ran_u} {27.5n-extra_hold} {ran_u} {27.7n-extra_hold} {ran_l})
rrap rap_src rap 2k
rran ran_src ran 2k

* controls, 0.3 ns after the clock edges
* CDAC_U tracks from the operating point, so that a run can open it as early as 0.3 ns.
vsu su_src 0 pwl(0 {vdd} {25.3n-extra_hold} {vdd} {25.4n-extra_hold} 0)
vsl sl_src 0 pwl(0 0 27.8n 0 27.9n {vdd} 50.3n {vdd} 50.4n 0)
vvsw vsw_src 0 pwl(0 {vdd} 52.8n {vdd} 52.9n 0)
veq eq_src 0 pwl(0 {vdd} 55.3n {vdd} 55.4n 0)
vcu1 cu1_src 0 pwl(0 0 60.3n 0 60.4n {vdd})
vcl1 cl1_src 0 pwl(0 0 60.3n 0 60.4n {vdd})
vcu2 cu2_src 0 pwl(0 0 65.3n 0 65.4n {vdd})
vcu3 cu3_src 0 pwl(0 0 70.3n 0 70.4n {vdd})
vcu4 cu4_src 0 pwl(0 0 70.3n 0 70.4n {vdd})
vcu5 cu5_src 0 pwl(0 0 75.3n 0 75.4n {vdd})
vcu6 cu6_src 0 pwl(0 0 75.3n 0 75.4n {vdd})
vcu7 cu7_src 0 pwl(0 0 75.3n 0 75.4n {vdd})
vcu8 cu8_src 0 pwl(0 0 80.3n 0 80.4n {vdd})
vcu9 cu9_src 0 pwl(0 0 80.3n 0 80.4n {vdd})
vcu10 cu10_src 0 pwl(0 0 80.3n 0 80.4n {vdd})
vcu11 cu11_src 0 pwl(0 0 80.3n 0 80.4n {vdd})
vcu12 cu12_src 0 pwl(0 0 85.3n 0 85.4n {vdd})
vcu13 cu13_src 0 pwl(0 0 85.3n 0 85.4n {vdd})
vcu14 cu14_src 0 pwl(0 0 85.3n 0 85.4n {vdd})
vcu15 cu15_src 0 pwl(0 0 85.3n 0 85.4n {vdd})
vcu16 cu16_src 0 pwl(0 0 85.3n 0 85.4n {vdd})
rsu su_src su 100
rsl sl_src sl 100
rvsw vsw_src vsw 100
req eq_src eq 100
rcu1 cu1_src cu1 100
rcl1 cl1_src cl1 100
rcu2 cu2_src cu2 100
rcu3 cu3_src cu3 100
rcu4 cu4_src cu4 100
rcu5 cu5_src cu5 100
rcu6 cu6_src cu6 100
rcu7 cu7_src cu7 100
rcu8 cu8_src cu8 100
rcu9 cu9_src cu9 100
rcu10 cu10_src cu10 100
rcu11 cu11_src cu11 100
rcu12 cu12_src cu12 100
rcu13 cu13_src cu13 100
rcu14 cu14_src cu14 100
rcu15 cu15_src cu15 100
rcu16 cu16_src cu16 100

xdut rap ran topp topn vcm su sl cu1 cu2 cu3 cu4 cu5 cu6 cu7 cu8 cu9 cu10 cu11 cu12 cu13 cu14 cu15 cu16
+ cl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vsw eq vdda 0 fine_array

* RA output short, closed as the vcm switches open, as the RA does in a conversion
vshort shortb_src 0 pwl(0 {vdd} 52.85n {vdd} 52.95n 0)
rshort shortb_src shortb 100
xshort rap shortb ran vdda sg13_lv_pmos w=12u l=0.13u ng=4 as=1.53p ad=1.53p ps=16.1u pd=16.1u

* fine comparator as the load, trim at mid-code
* Its clock starts at step 1, as the controller gives it. A clock running through the sampling
* phases would kick the top plates just as CDAC_U and CDAC_L open.
vclk clk_src 0 pulse(0 {vdd} 62.8n 0.1n 0.1n 2.4n 5n)
rclk clk_src clk 100
xcmp topp topn clk outp 0 0 0 0 0 0 0 0 vdda vdda 0 comp_fine
cload outp 0 5f

.control
save topp topn
tran 50p 90n
let vd = v(topp) - v(topn)

* The top differential with no parasitic is -(NU*Vu + NL*Vl)/(NU + NL). Each step's settling
* error compares 2 ns after its edge with the value just before the comparator clock.
let ideal = vector(6)
let ideal[0] = 0.05
let ideal[1] = 0.15
let ideal[2] = 0.2
let ideal[3] = 0.225
let ideal[4] = 0.2375
let ideal[5] = 0.24375
let settle = vector(6)
let attenuation = vector(6)
* A failed meas keeps its old value, so each one starts from a value it can't return.
let failed = 0
let step = 0
while step lt 6
  let t_final = 62.75n + 5n * step
  let t_early = 62.3n + 5n * step
  let final = 1e9
  let early = 1e9
  meas tran final find vd at=$&t_final
  meas tran early find vd at=$&t_early
  if abs(final) gt 1e8 or abs(early) gt 1e8
    let failed = failed + 1
  end
  let attenuation[step] = final / ideal[step]
  let settle[step] = abs(early - final) / (4 * 1.5625m * attenuation[step])
  let step = step + 1
end
let cm_end = 1e9
meas tran cm_end find v(topp) at=89n
if failed eq 0 and cm_end lt 1e8
  let settle_max = vecmax(settle)
  let step1 = attenuation[0]
  let step6 = attenuation[5]
  let top_parasitic = 2 * 8f * (1 / step1 - 1) / 1f
  echo "fine_att_step1 = $&step1"
  echo "fine_att_step6 = $&step6"
  echo "fine_top_parasitic_ff = $&top_parasitic"
  echo "fine_settle_lsb = $&settle_max"
  echo "fine_top_cm_v = $&cm_end"
else
  echo "fine_array: $&failed measurements failed"
end

* CDAC_U droop
* CDAC_U holds 25 ns longer than CDAC_L. The second run lengthens that hold by another 25 ns,
* because shortening it would cut into CDAC_L's phase. The droop is linear in the hold at these
* levels, so the change at the step-1 decision is the droop that a conversion sees.
set conversion = $curplot
let vd_step1 = 1e9
meas tran vd_step1 find vd at=62.75n
alterparam extra_hold=25n
reset
tran 50p 63n
set longer = $curplot
let vd_longer = v(topp) - v(topn)
let held = 1e9
meas tran held find vd_longer at=62.75n

* step-1 sensitivity
* The drawn array adds a fixed difference when step 1 connects, so the top-plate difference over
* its ideal value is no sensitivity. The third run moves both residues to the step-1 threshold
* (Vu = -200 mV, Vl = +200 mV) and takes the slope.
alterparam extra_hold=0
alterparam residue_shift=0.05
reset
tran 50p 63n
let vd_threshold = v(topp) - v(topn)
let centred = 1e9
meas tran centred find vd_threshold at=62.75n

let failed = {$conversion}.failed
let vd_step1 = {$conversion}.vd_step1
let held = {$longer}.held
if failed eq 0 and abs(held) lt 1e8 and abs(vd_step1) lt 1e8 and abs(centred) lt 1e8
  let slope = (vd_step1 - centred) / 0.05
  * magnitude, input-referred; 1 LSB = (Vl - Vu) / 64
  let fine_lsb = 0.4 / 64
  let droop = abs(held - vd_step1) / (fine_lsb * slope)
  let centre_mv = centred * 1000
  echo "fine_slope_step1 = $&slope"
  echo "fine_step1_centre_mv = $&centre_mv"
  echo "u_droop_lsb = $&droop"
else
  echo "fine_array: CDAC_U droop not measured"
end
.endc
.end
