# The residue amplifier at the corner: DC transfer, trim step, settling into the fine array
# and output noise.
package require Tcl 8.6

namespace eval ra {}

proc ra::deck {} {
  return {
vdda vdda 0 {vdd}
vss vss 0 0
vcm cm 0 0.9
vfcm fcm_s 0 0.9
rfcm fcm_s fcm 10
cfcm fcm 0 200p
ibsrc 0 ibias 10u
rbsrc ibias 0 20meg
ven en 0 {vdd}

* trim at mid-code, one source a bit
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* differential input on the coarse top plates' capacitance, one step at 2 ns
.param vpre=0 vpost=0
vdiff diff 0 dc 0 ac 1 pwl(0 {vpre} 2n {vpre} 2.05n {vpost})
einp srcp cm diff 0 0.5
einn srcn cm diff 0 -0.5
rinp srcp inp 400
rinn srcn inn 400
xcinp inp vss cap_cmim w=32.66u l=32.66u
xcinn inn vss cap_cmim w=32.66u l=32.66u

xbias ibias en nbias pbias vdda vss bias
xdut inp inn outp outn nbias pbias t0 t1 t2 t3 t4 vss vdda vss ra

* CDAC_L following the RA, every other switch open
cw_outp outp 0 15f
cw_outn outn 0 15f
vlow low 0 0
vhigh high 0 {vdd}
xfine outp outn ftopp ftopn fcm low high
+ low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ high high vdda vss fine_array

.csparam vsup = {vdd}

.control
save outp outn

* transfer at mid-code
dc vdiff -0.12 0.12 0.002
let vo = v(outp) - v(outn)
let g = deriv(vo)
let gain0 = g[60]
echo "gain0 = $&gain0"
wrdata ra_curve.txt vo

* trim codes 0 and 31 at zero input
set gain_s = "$&gain0"
alter vdiff dc=0
alter vt4 dc=0
op
let off0 = v(outp) - v(outn)
set off0_s = "$&off0"
foreach bit 0 1 2 3 4
  alter vt$bit dc=$&vsup
end
op
let trim_step = (v(outp) - v(outn) - $off0_s) / 31 / $gain_s
echo "trim_step = $&trim_step"
alter vt3 dc=0
alter vt2 dc=0
alter vt1 dc=0
alter vt0 dc=0

* settling: 100 mV steps both ways, read 22.5 ns after the step
set tau_max = 0
foreach sign 1 -1
  let pre = -$sign*0.025
  let post = $sign*0.075
  set post_s = "$&post"
  alterparam vpre = $&pre
  alterparam vpost = $&post
  reset
  tran 100p 30n 0 100p
  let tend = time[length(time)-1]
  if tend < 29.9n
    echo "settling run stopped early"
    quit 1
  end
  let vs = v(outp) - v(outn)
  meas tran late find vs at=24.5n
  meas tran start find vs at=1.9n
  set late_s = "$&late"
  set start_s = "$&start"
  alter vdiff dc=$post_s
  op
  let fin = v(outp) - v(outn)
  let ratio = abs($late_s - fin) / abs(fin - $start_s)
  let tau = 22.5e-9 / ln(1 / ratio)
  if tau > $tau_max
    set tau_max = "$&tau"
  end
end
let tau_ns = $tau_max * 1e9
echo "tau_ns = $&tau_ns"

* output noise, integrated over the band
alter vdiff dc=0
noise v(outp, outn) vdiff dec 10 1k 100g
let out_noise = onoise_total
echo "out_noise = $&out_noise"
.endc
}
}

# {params} for the model: the transfer table in volts at the RA input and output, and the
# trim step, settling time constant and output noise.
proc ra::run {folder} {
  set values [spice::run $folder ra [ra::deck] {gain0 trim_step tau_ns out_noise}]
  set path [file join $folder ra_curve.txt]
  set rows {}
  foreach record [measure::read_records $path 2] {
    lappend rows $record
  }
  if {[llength $rows] != 121} {
    error "RA transfer of [llength $rows] points in $path, expected 121"
  }
  return [dict create ra_curve $rows ra_trim_step [dict get $values trim_step] \
    ra_tau_ns [dict get $values tau_ns] ra_noise [dict get $values out_noise]]
}
