comp: decision time, trim and noise of both comparators

.csparam vddv = {vdd}
vdda vdda 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 2.5n 0.1n 0.1n 2.4n 5n)
rclk clk_src clk 100

* fine comparator on the fine top nodes
* The first evaluation of every run is pushed 5 mV negative, so the held output starts at 0.
vfp fp_dc 0 0.9
vfn fn_dc 0 0.9
vpre_level pre_level 0 -5m
vpre_gate pre_gate 0 pwl(0 1 4.4n 1 4.5n 0)
bpre fp_pre fp_dc v = v(pre_level)*v(pre_gate)
rfp fp_pre inp 200
rfn fn_dc inn 200
ctop_p inp 0 35f
ctop_n inn 0 35f
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vdd}
xfine inp inn clk outp t0 t1 t2 t3 t4 t5 vdda 0 comp_fine
cload_f outp 0 5f

* coarse comparator on the coarse top plates
vcp cp_dc 0 0.9
vcn cn_dc 0 0.9
vcpre_level cpre_level 0 -20m
bcpre cp_pre cp_dc v = v(cpre_level)*v(pre_gate)
rcp cp_pre cinp 200
rcn cn_dc cinn 200
ccoarse_p cinp 0 1.65p
ccoarse_n cinn 0 1.65p
xcoarse cinp cinn clk coutp vdda 0 comp_coarse
cload_c coutp 0 5f

* noise copy at code 32
* Its clock is raised only for the noise run. The inductors then hold dp and dn at vdda, which is
* the start of integration with the pair in saturation.
vnclk nclk 0 0
vnp ninp 0 dc 0.9 ac 1
vnn ninn 0 0.9
xnoise ninp ninn nclk noutp 0 0 0 0 0 vdda vdda 0 comp_fine
lhold_p vdda xnoise.dp 1
lhold_n vdda xnoise.dn 1

.options method=gear reltol=1e-4
.control
save inp inn outp cinp cinn coutp clk xfine.lp xfine.ln
set vdd_v = "$&vddv"

* fine trip point at codes 0, 31, 32 and 63
foreach code 0 63 31 32
  let c = $code
  foreach bit 0 1 2 3 4 5
    let b = floor(c/2^$bit) - 2*floor(c/2^($bit+1))
    let tv = b*vddv
    alter vt$bit dc = $&tv
  end
  set lo = -40m
  set hi = 40m
  repeat 13
    let mid = ($lo + $hi)/2
    let vp = 0.9 + mid/2
    let vn = 0.9 - mid/2
    alter vfp dc = $&vp
    alter vfn dc = $&vn
    tran 20p 9.5n
    let last = v(outp)[length(v(outp))-1]
    if last > vddv/2
      set hi = "$&mid"
    else
      set lo = "$&mid"
    end
    destroy all
  end
  let trip = ($lo + $hi)/2
  set trip_$code = "$&trip"
end
let trip0 = $trip_0
let trip32 = $trip_32
let trip63 = $trip_63
let trip31 = $trip_31
let trip32_mv = trip32*1000
let trim_lo = -(trip0 - trip32)*1000
let trim_hi = -(trip63 - trip32)*1000
let trim_step = (trim_hi - trim_lo)/63
let msb_step = -(trip32 - trip31)*1000/trim_step
echo "fine_trip_c32_mv = $&trip32_mv"
echo "fine_trim_lo_mv = $&trim_lo"
echo "fine_trim_hi_mv = $&trim_hi"
echo "fine_trim_step_mv = $&trim_step"
echo "fine_trim_msb_step_lsb = $&msb_step"

* coarse trip point
set lo = -25m
set hi = 25m
repeat 12
  let mid = ($lo + $hi)/2
  let vp = 0.9 + mid/2
  let vn = 0.9 - mid/2
  alter vcp dc = $&vp
  alter vcn dc = $&vn
  tran 20p 9.5n
  let last = v(coutp)[length(v(coutp))-1]
  if last > vddv/2
    set hi = "$&mid"
  else
    set lo = "$&mid"
  end
  destroy all
end
let ctrip = ($lo + $hi)/2
let ctrip_mv = ctrip*1000
echo "coarse_trip_mv = $&ctrip_mv"

* decision times, 0.1 mV (fine) and 1 mV (coarse) past the trip points
let vp = 0.9 + (trip32 + 0.1m)/2
let vn = 0.9 - (trip32 + 0.1m)/2
alter vfp dc = $&vp
alter vfn dc = $&vn
let vp = 0.9 + (ctrip + 1m)/2
let vn = 0.9 - (ctrip + 1m)/2
alter vcp dc = $&vp
alter vcn dc = $&vn
tran 5p 10n
let lcm = (v(xfine.lp) + v(xfine.ln))/2
let vlatch = vddv - 0.4
meas tran tf trig v(clk) val=$&vddv/2 rise=2 targ v(outp) val=$&vddv/2 rise=1 td=7n
meas tran tc trig v(clk) val=$&vddv/2 rise=2 targ v(coutp) val=$&vddv/2 rise=1 td=7n
meas tran tint trig v(clk) val=$&vddv/2 rise=2 targ lcm val=$&vlatch fall=2
let fine_ns = tf*1e9
let coarse_ns = tc*1e9
echo "fine_tdec_ns = $&fine_ns"
echo "coarse_tdec_ns = $&coarse_ns"
set tint_s = "$&tint"
destroy all

* noise estimate: pair density over the integration time
delete all
alter vnclk dc = $vdd_v
noise v(xnoise.dp, xnoise.dn) vnp lin 2 1g 1.1g
setplot previous
let sv = inoise_spectrum[0]
let sigma_mv = sv*sqrt(1/(2*$tint_s))*1000
let sv_nv = sv*1e9
echo "fine_noise_density_nv = $&sv_nv"
echo "fine_noise_est_mv = $&sigma_mv"
.endc
.end
