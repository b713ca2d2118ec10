ra testbench: bias, residue amplifier and trim, loaded by the fine array

* supplies
vdda vdda 0 {vdd}
vss vss 0 0
vcm cm 0 0.9

* bias current, 20 Mohm source impedance
ibsrc 0 ibias 10u
rbsrc ibias 0 20meg

* enable, high for the DC runs, low for the first 50 ns of the transient
ven enr 0 dc {vdd} pulse(0 {vdd} 50n 100p 100p 1 2)
ren enr en 100

* trim code 16
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* differential input on the coarse top-plate capacitance, 2L step at 400 ns
vdiff diff 0 dc 0 pwl(0 -0.05 400n -0.05 400.05n 0.05)
einp srcp cm diff 0 0.5
einn srcn cm diff 0 -0.5
rinp srcp inp 400
rinn srcn inn 400
xcinp inp vss cap_cmim w=32.66u l=32.66u
xcinn inn vss cap_cmim w=32.66u l=32.66u

xbias ibias en nbias pbias vdda vss bias
xdut inp inn outp outn nbias pbias t0 t1 t2 t3 t4 vss vdda vss ra

* fine array estimate, closed pmos sampling switch and one sub-array
* The 24 um switch is about 350 ohm at the ss_cold output level, near what the
* fine array needs there to settle its own share in time.
xswp loadp vss outp vdda sg13_lv_pmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.6u pd=27u
xswn loadn vss outn vdda sg13_lv_pmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.6u pd=27u
xclp cm loadp cap_cmim w=19.32u l=19.32u
xcln cm loadn cap_cmim w=19.32u l=19.32u

.csparam vsup = {vdd}

.control
save v(outp) v(outn) v(loadp) v(loadn) v(xdut.sp) v(xdut.sn) v(ibias) i(vdda) v(nbias) v(pbias)
save @n.xdut.xm1.nsg13_lv_nmos[vdss] @n.xdut.xm2.nsg13_lv_nmos[vdss]

* DC transfer
dc vdiff -0.1 0.1 0.001
let vo = v(outp) - v(outn)
let g = deriv(vo)
let gain0 = g[100]
let rn50 = g[50] / gain0
let rp50 = g[150] / gain0
let rn75 = g[25] / gain0
let rp75 = g[175] / gain0
let ratio50 = rn50
if rp50 < rn50
  let ratio50 = rp50
end
let ratio75 = rn75
if rp75 < rn75
  let ratio75 = rp75
end
let m1 = v(outn) - v(xdut.sp) - @n.xdut.xm1.nsg13_lv_nmos[vdss]
let m2 = v(outp) - v(xdut.sn) - @n.xdut.xm2.nsg13_lv_nmos[vdss]
let margin = vecmin(m1) * 1000
if vecmin(m2) * 1000 < margin
  let margin = vecmin(m2) * 1000
end
let vocm = (v(outp)[100] + v(outn)[100]) / 2
echo "gain = $&gain0"
echo "gain_ratio_50mv = $&ratio50"
echo "gain_ratio_75mv = $&ratio75"
echo "margin_mv = $&margin"
echo "output_cm_v = $&vocm"
echo "ratios at -75 $&rn75, -50 $&rn50, +50 $&rp50, +75 $&rp75"

* trim codes 16, 0 and 31
op
let off = v(outp) - v(outn)
alter vt4 dc=0
alter vt3 dc=0
alter vt2 dc=0
alter vt1 dc=0
alter vt0 dc=0
op
let off = v(outp) - v(outn)
alter vt4 dc=vsup
alter vt3 dc=vsup
alter vt2 dc=vsup
alter vt1 dc=vsup
alter vt0 dc=vsup
op
let off = v(outp) - v(outn)
let off16 = op1.off
let off0 = op2.off
let off31 = op3.off
let gain0 = dc1.gain0
let reachp = (off31 - off16) / gain0 * 1000
let reachn = (off16 - off0) / gain0 * 1000
let reach = reachp
if reachn < reachp
  let reach = reachn
end
let step = (off31 - off0) / 31 / gain0 * 1000
let offset = off16 / gain0 * 1000
echo "offset_mv = $&offset"
echo "trim_reach_mv = $&reach"
echo "trim_step_mv = $&step"
echo "trim reach up $&reachp, down $&reachn"
alter vt3 dc=0
alter vt2 dc=0
alter vt1 dc=0
alter vt0 dc=0

* enable and settling
alter ven dc=0
alter vdiff dc=-0.05
tran 20p 480n
let vl = v(loadp) - v(loadn)
meas tran ioff avg i(vdda) from=20n to=50n
meas tran ion avg i(vdda) from=350n to=400n
meas tran vbias avg v(ibias) from=350n to=400n
meas tran vfinal avg vl from=470n to=480n
meas tran vstart avg vl from=390n to=400n
let vup = 0.99 * vstart
meas tran tup when vl=vup cross=last from=50n to=400n
meas tran v225 find vl at=422.5n
meas tran v406 find vl at=406n
meas tran v415 find vl at=415n
let gain0 = dc1.gain0
let err = abs(v225 - vfinal) / gain0 * 1000
let tau = 9 / ln(abs(v406 - vfinal) / abs(v415 - vfinal))
let current = -ion * 1e6
let currentoff = -ioff * 1e6
let power = (-ion * vsup + vbias * 10u) * 1000
let startup = (tup - 50n) * 1e9
echo "startup_ns = $&startup"
echo "settle_error_mv = $&err"
echo "tau_ns = $&tau"
echo "current_ua = $&current"
echo "current_off_ua = $&currentoff"
echo "power_mw = $&power"
.endc

.end
