ra testbench: bias, residue amplifier and trim, loaded by one fine sub-array

* supplies
vdda vdda 0 {vdd}
vss vss 0 0
vcm cm 0 0.9
vfcm fcm_s 0 0.9
rfcm fcm_s fcm 10
cfcm fcm 0 200p

* bias current, 20 Mohm source impedance
ibsrc 0 ibias 10u
rbsrc ibias 0 20meg

* enable, high in every DC run
.param en0={vdd} ten=50n
ven enr 0 pwl(0 {en0} {ten} {en0} {ten+100p} {vdd})
ren enr en 100

* trim code 16
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* differential input on the coarse top-plate capacitance, one 2L step
.param vbase=0 vpre=0 vpost=0 tstep=2n
vdiff diff 0 pwl(0 {vbase+vpre} {tstep} {vbase+vpre} {tstep+50p} {vbase+vpost})
einp srcp cm diff 0 0.5
einn srcn cm diff 0 -0.5
rinp srcp inp 400
rinn srcn inn 400
xcinp inp vss cap_cmim w=32.66u l=32.66u
xcinn inn vss cap_cmim w=32.66u l=32.66u

xbias ibias en nbias pbias vdda vss bias
xdut inp inn outp outn nbias pbias t0 t1 t2 t3 t4 vss vdda vss ra

* fine array, CDAC_L following the RA
.param su_level=0 sl_level={vdd}
cw_outp outp 0 15f  ; route to the fine array
cw_outn outn 0 15f  ; route to the fine array
xfine outp outn ftopp ftopn fcm su sl
+ conn conn conn conn conn conn conn conn conn conn conn conn conn conn conn conn
+ conn conn conn conn conn conn conn conn conn conn conn conn conn conn conn conn
+ vsw eq vdda vss fine_array
vsu su_s 0 {su_level}
rsu su_s su 100
vsl sl_s 0 {sl_level}
rsl sl_s sl 100
vvsw vsw_s 0 {vdd}
rvsw vsw_s vsw 100
veq eq_s 0 {vdd}
req eq_s eq 100
vconn conn_s 0 0
rconn conn_s conn 100

.csparam vsup = {vdd}

.control
save outp outn inp inn ibias i(vdda)
save @n.xdut.xm1.nsg13_lv_nmos[vdss] @n.xdut.xm2.nsg13_lv_nmos[vdss] xdut.sp xdut.sn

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
let current = -i(vdda)[100] * 1e6
let vbias = v(ibias)[100]
let power = (current * 1e-6 * vsup + vbias * 10u) * 1000
echo "gain = $&gain0"
echo "gain_ratio_50mv = $&ratio50"
echo "gain_ratio_75mv = $&ratio75"
echo "margin_mv = $&margin"
echo "output_cm_v = $&vocm"
echo "current_ua = $&current"
echo "power_mw = $&power"
echo "ratios at -75 $&rn75, -50 $&rn50, +50 $&rp50, +75 $&rp75"

* even-order share of the transfer at 75 mV, with the zero-input output taken off
let asym = abs(vo[175] + vo[25] - 2 * vo[100]) / (vo[175] - vo[25]) * 100
echo "transfer_asymmetry_pct = $&asym"

* trim codes 16, 0 and 31
op
let off = v(outp) - v(outn)
alter vt4 dc=0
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

* input that nulls code 31, refined once
let null31 = -off31 / gain0
set null31 = "$&null31"
alter vdiff dc=$null31
op
let null31 = $null31 - (v(outp) - v(outn)) / dc1.gain0
set null31 = "$&null31"
echo "code 31 nulled at $null31 V"

* start-up: enable at 50 ns with trim code 31, first RA trial 280 ns later
alterparam en0 = 0
alterparam vbase = $null31
reset
alter vt3 dc=vsup
alter vt2 dc=vsup
alter vt1 dc=vsup
alter vt0 dc=vsup
tran 100p 340n
let vs = v(outp) - v(outn)
meas tran ioff avg i(vdda) from=20n to=50n
meas tran vtrial find vs at=330n
let currentoff = -ioff * 1e6
echo "current_off_ua = $&currentoff"
set vtrial = "$&vtrial"
alterparam en0 = $&vsup
reset
alter vt3 dc=vsup
alter vt2 dc=vsup
alter vt1 dc=vsup
alter vt0 dc=vsup
op
let vsettled = v(outp) - v(outn)
let serr = abs($vtrial - vsettled) / dc1.gain0 * 1000
echo "startup_offset_error_mv = $&serr"

* settling: 2L steps from the opposite residue to +1.5L, -1.5L, +2L and -2L,
* each sampled 22.5 ns after the step and compared with the operating point there
* The RA outputs are read, because the extracted array keeps no group nets. The bottom plates
* follow them through their switches with time constants under 0.1 ns.
alterparam vbase = 0
alterparam vpre = -0.025
alterparam vpost = 0.075
reset
tran 100p 30n 0 20p
let settle = v(outp) - v(outn)
meas tran a1 find settle at=24.5n
meas tran a6 find settle at=6n
meas tran a15 find settle at=15n
set p1 = "$&a1"
set p6 = "$&a6"
set p15 = "$&a15"
alter vdiff dc=0.075
op
let fin = v(outp) - v(outn)
let gl = dc1.g[175]
let err1 = abs($p1 - fin) / gl * 1000
let tau1 = 9 / ln(abs($p6 - fin) / abs($p15 - fin))
echo "settle +1.5L: $&err1 mV, tau $&tau1 ns"
set err1 = "$&err1"
set tau1 = "$&tau1"

alterparam vpre = 0.025
alterparam vpost = -0.075
reset
tran 100p 30n 0 20p
let settle = v(outp) - v(outn)
meas tran b1 find settle at=24.5n
meas tran b6 find settle at=6n
meas tran b15 find settle at=15n
set p1 = "$&b1"
set p6 = "$&b6"
set p15 = "$&b15"
alter vdiff dc=-0.075
op
let fin = v(outp) - v(outn)
let gl = dc1.g[25]
let err2 = abs($p1 - fin) / gl * 1000
let tau2 = 9 / ln(abs($p6 - fin) / abs($p15 - fin))
echo "settle -1.5L: $&err2 mV, tau $&tau2 ns"
set err2 = "$&err2"
set tau2 = "$&tau2"

alterparam vpre = 0
alterparam vpost = 0.1
reset
tran 100p 30n 0 20p
let settle = v(outp) - v(outn)
meas tran c1 find settle at=24.5n
meas tran c6 find settle at=6n
meas tran c15 find settle at=15n
set p1 = "$&c1"
set p6 = "$&c6"
set p15 = "$&c15"
alter vdiff dc=0.1
op
let fin = v(outp) - v(outn)
let gl = dc1.g[200]
let err3 = abs($p1 - fin) / gl * 1000
let tau3 = 9 / ln(abs($p6 - fin) / abs($p15 - fin))
echo "settle +2L: $&err3 mV, tau $&tau3 ns"
set err3 = "$&err3"
set tau3 = "$&tau3"

alterparam vpost = -0.1
reset
tran 100p 30n 0 20p
let settle = v(outp) - v(outn)
meas tran d1 find settle at=24.5n
meas tran d6 find settle at=6n
meas tran d15 find settle at=15n
set p1 = "$&d1"
set p6 = "$&d6"
set p15 = "$&d15"
alter vdiff dc=-0.1
op
let fin = v(outp) - v(outn)
let gl = dc1.g[0]
let err4 = abs($p1 - fin) / gl * 1000
let tau4 = 9 / ln(abs($p6 - fin) / abs($p15 - fin))
echo "settle -2L: $&err4 mV, tau $&tau4 ns"
set err4 = "$&err4"
set tau4 = "$&tau4"

let err = $err1
if $err2 gt err
  let err = $err2
end
if $err3 gt err
  let err = $err3
end
if $err4 gt err
  let err = $err4
end
let tau = $tau1
if $tau2 gt tau
  let tau = $tau2
end
if $tau3 gt tau
  let tau = $tau3
end
if $tau4 gt tau
  let tau = $tau4
end
echo "settle_error_mv = $&err"
echo "tau_ns = $&tau"
.endc

.end
