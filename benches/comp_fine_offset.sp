comp_fine_offset: trip point at mid-code, for mismatch samples

.csparam vddv = {vdd}
vdda vdda 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0.3n 0.1n 0.1n 2.4n 5n)
rclk clk_src clk 100

vfp fp_dc 0 0.9
vfn fn_dc 0 0.9
rfp fp_dc inp 200
rfn fn_dc inn 200
ctop_p inp 0 35f
ctop_n inn 0 35f
xfine inp inn clk outp 0 0 0 0 0 0 0 0 vdda vdda 0 comp_fine
cload_f outp 0 5f
.ic v(outp)=0 v(xfine.outb)={vdd}

.options method=gear reltol=1e-4
.control
save outp
set bad = 0
set lo_s = -60m
set hi_s = 60m
repeat 14
  let mid = ($lo_s + $hi_s)/2
  let vp = 0.9 + mid/2
  let vn = 0.9 - mid/2
  alter vfp dc = $&vp
  alter vfn dc = $&vn
  tran 20p 3.5n
  let tend = time[length(time)-1]
  let last = v(outp)[length(v(outp))-1]
  set tend_s = "$&tend"
  set last_s = "$&last"
  destroy all
  if $tend_s < 3.49n
    set bad = 1
  end
  if $last_s > vddv/2
    set hi_s = "$&mid"
  else
    set lo_s = "$&mid"
  end
end
let trip_mv = ($lo_s + $hi_s)/2*1000
let edge = abs(abs(trip_mv) - 60) lt 0.05
if $bad = 0
  if edge = 0
    echo "fine_offset_c256_mv = $&trip_mv"
  end
end
.endc
.end
