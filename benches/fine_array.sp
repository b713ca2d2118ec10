fine_array: two residues, six connection steps

vdda vdda 0 {vdd}
vcm vcm_src 0 0.9
rcm vcm_src vcm 50

* residue source at the RA output common mode
* Conversion i samples Vu then Vl and runs one fixed path of (NU, NL).
.param ra_cm={vdd-0.3}
vrap rap_src 0 pwl(0 {ra_cm-0.125} 27.5n {ra_cm-0.125} 27.7n {ra_cm+0.075} 95n {ra_cm+0.075} 95.2n {ra_cm-0.06} 127.5n {ra_cm-0.06} 127.7n {ra_cm+0.14} 195n {ra_cm+0.14} 195.2n {ra_cm-0.15} 227.5n {ra_cm-0.15} 227.7n {ra_cm+0.05})
vran ran_src 0 pwl(0 {ra_cm+0.125} 27.5n {ra_cm+0.125} 27.7n {ra_cm-0.075} 95n {ra_cm-0.075} 95.2n {ra_cm+0.06} 127.5n {ra_cm+0.06} 127.7n {ra_cm-0.14} 195n {ra_cm-0.14} 195.2n {ra_cm+0.15} 227.5n {ra_cm+0.15} 227.7n {ra_cm-0.05})
rrap rap_src rap 2k
rran ran_src ran 2k

* controls, 0.3 ns after the clock edges
vsu su_src 0 pwl(0 0 0.3n 0 0.4n {vdd} 25.3n {vdd} 25.4n 0 100.3n 0 100.4n {vdd} 125.3n {vdd} 125.4n 0 200.3n 0 200.4n {vdd} 225.3n {vdd} 225.4n 0)
vsl sl_src 0 pwl(0 0 27.8n 0 27.9n {vdd} 50.3n {vdd} 50.4n 0 127.8n 0 127.9n {vdd} 150.3n {vdd} 150.4n 0 227.8n 0 227.9n {vdd} 250.3n {vdd} 250.4n 0)
vvsw vsw_src 0 pwl(0 {vdd} 52.8n {vdd} 52.9n 0 90.3n 0 90.4n {vdd} 152.8n {vdd} 152.9n 0 190.3n 0 190.4n {vdd} 252.8n {vdd} 252.9n 0 290.3n 0 290.4n {vdd})
veq eq_src 0 pwl(0 {vdd} 55.3n {vdd} 55.4n 0 90.3n 0 90.4n {vdd} 155.3n {vdd} 155.4n 0 190.3n 0 190.4n {vdd} 255.3n {vdd} 255.4n 0 290.3n 0 290.4n {vdd})
vcu1 cu1_src 0 pwl(0 0 60.3n 0 60.4n {vdd} 90.3n {vdd} 90.4n 0 160.3n 0 160.4n {vdd} 190.3n {vdd} 190.4n 0 260.3n 0 260.4n {vdd} 290.3n {vdd} 290.4n 0)
vcu2 cu2_src 0 pwl(0 0 65.3n 0 65.4n {vdd} 90.3n {vdd} 90.4n 0 265.3n 0 265.4n {vdd} 290.3n {vdd} 290.4n 0)
vcu3 cu3_src 0 pwl(0 0 70.3n 0 70.4n {vdd} 90.3n {vdd} 90.4n 0 270.3n 0 270.4n {vdd} 290.3n {vdd} 290.4n 0)
vcu4 cu4_src 0 pwl(0 0 70.3n 0 70.4n {vdd} 90.3n {vdd} 90.4n 0)
vcu5 cu5_src 0 pwl(0 0 75.3n 0 75.4n {vdd} 90.3n {vdd} 90.4n 0 275.3n 0 275.4n {vdd} 290.3n {vdd} 290.4n 0)
vcu6 cu6_src 0 pwl(0 0 75.3n 0 75.4n {vdd} 90.3n {vdd} 90.4n 0)
vcu7 cu7_src 0 pwl(0 0 75.3n 0 75.4n {vdd} 90.3n {vdd} 90.4n 0 275.3n 0 275.4n {vdd} 290.3n {vdd} 290.4n 0)
vcu8 cu8_src 0 pwl(0 0 80.3n 0 80.4n {vdd} 90.3n {vdd} 90.4n 0 280.3n 0 280.4n {vdd} 290.3n {vdd} 290.4n 0)
vcu9 cu9_src 0 pwl(0 0 80.3n 0 80.4n {vdd} 90.3n {vdd} 90.4n 0)
vcu10 cu10_src 0 pwl(0 0 80.3n 0 80.4n {vdd} 90.3n {vdd} 90.4n 0)
vcu11 cu11_src 0 pwl(0 0 80.3n 0 80.4n {vdd} 90.3n {vdd} 90.4n 0 280.3n 0 280.4n {vdd} 290.3n {vdd} 290.4n 0)
vcu12 cu12_src 0 pwl(0 0 85.3n 0 85.4n {vdd} 90.3n {vdd} 90.4n 0 285.3n 0 285.4n {vdd} 290.3n {vdd} 290.4n 0)
vcu13 cu13_src 0 pwl(0 0 85.3n 0 85.4n {vdd} 90.3n {vdd} 90.4n 0)
vcu14 cu14_src 0 pwl(0 0 85.3n 0 85.4n {vdd} 90.3n {vdd} 90.4n 0 285.3n 0 285.4n {vdd} 290.3n {vdd} 290.4n 0)
vcu15 cu15_src 0 pwl(0 0 85.3n 0 85.4n {vdd} 90.3n {vdd} 90.4n 0)
vcu16 cu16_src 0 pwl(0 0 85.3n 0 85.4n {vdd} 90.3n {vdd} 90.4n 0 285.3n 0 285.4n {vdd} 290.3n {vdd} 290.4n 0)
vcl1 cl1_src 0 pwl(0 0 60.3n 0 60.4n {vdd} 90.3n {vdd} 90.4n 0 160.3n 0 160.4n {vdd} 190.3n {vdd} 190.4n 0 260.3n 0 260.4n {vdd} 290.3n {vdd} 290.4n 0)
vcl2 cl2_src 0 pwl(0 0 165.3n 0 165.4n {vdd} 190.3n {vdd} 190.4n 0)
vcl3 cl3_src 0 pwl(0 0 170.3n 0 170.4n {vdd} 190.3n {vdd} 190.4n 0 270.3n 0 270.4n {vdd} 290.3n {vdd} 290.4n 0)
vcl4 cl4_src 0 pwl(0 0 170.3n 0 170.4n {vdd} 190.3n {vdd} 190.4n 0)
vcl5 cl5_src 0 pwl(0 0 175.3n 0 175.4n {vdd} 190.3n {vdd} 190.4n 0 275.3n 0 275.4n {vdd} 290.3n {vdd} 290.4n 0)
vcl6 cl6_src 0 pwl(0 0 175.3n 0 175.4n {vdd} 190.3n {vdd} 190.4n 0)
vcl7 cl7_src 0 pwl(0 0 175.3n 0 175.4n {vdd} 190.3n {vdd} 190.4n 0)
vcl8 cl8_src 0 pwl(0 0 180.3n 0 180.4n {vdd} 190.3n {vdd} 190.4n 0 280.3n 0 280.4n {vdd} 290.3n {vdd} 290.4n 0)
vcl9 cl9_src 0 pwl(0 0 180.3n 0 180.4n {vdd} 190.3n {vdd} 190.4n 0)
vcl10 cl10_src 0 pwl(0 0 180.3n 0 180.4n {vdd} 190.3n {vdd} 190.4n 0 280.3n 0 280.4n {vdd} 290.3n {vdd} 290.4n 0)
vcl11 cl11_src 0 pwl(0 0 180.3n 0 180.4n {vdd} 190.3n {vdd} 190.4n 0)
vcl12 cl12_src 0 pwl(0 0 185.3n 0 185.4n {vdd} 190.3n {vdd} 190.4n 0 285.3n 0 285.4n {vdd} 290.3n {vdd} 290.4n 0)
vcl13 cl13_src 0 pwl(0 0 185.3n 0 185.4n {vdd} 190.3n {vdd} 190.4n 0)
vcl14 cl14_src 0 pwl(0 0 185.3n 0 185.4n {vdd} 190.3n {vdd} 190.4n 0)
vcl15 cl15_src 0 pwl(0 0 185.3n 0 185.4n {vdd} 190.3n {vdd} 190.4n 0 285.3n 0 285.4n {vdd} 290.3n {vdd} 290.4n 0)
vcl16 cl16_src 0 pwl(0 0 185.3n 0 185.4n {vdd} 190.3n {vdd} 190.4n 0)
rsu su_src su 100
rsl sl_src sl 100
rvsw vsw_src vsw 100
req eq_src eq 100
rcu1 cu1_src cu1 100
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
rcl1 cl1_src cl1 100
rcl2 cl2_src cl2 100
rcl3 cl3_src cl3 100
rcl4 cl4_src cl4 100
rcl5 cl5_src cl5 100
rcl6 cl6_src cl6 100
rcl7 cl7_src cl7 100
rcl8 cl8_src cl8 100
rcl9 cl9_src cl9 100
rcl10 cl10_src cl10 100
rcl11 cl11_src cl11 100
rcl12 cl12_src cl12 100
rcl13 cl13_src cl13 100
rcl14 cl14_src cl14 100
rcl15 cl15_src cl15 100
rcl16 cl16_src cl16 100

xdut rap ran topp topn vcm su sl cu1 cu2 cu3 cu4 cu5 cu6 cu7 cu8 cu9 cu10 cu11 cu12 cu13 cu14 cu15 cu16 cl1 cl2 cl3 cl4 cl5 cl6 cl7 cl8 cl9 cl10 cl11 cl12 cl13 cl14 cl15 cl16 vsw eq vdda 0 fine_array

* fine comparator as the load
vclk clk_src 0 pulse(0 {vdd} 2.8n 0.1n 0.1n 2.4n 5n)
rclk clk_src clk 100
xcmp topp topn clk outp 0 0 0 0 0 vdda vdda 0 comp_fine
cload outp 0 5f

.options method=gear reltol=1e-4
.control
save topp topn
tran 20p 300n
let vd = v(topp) - v(topn)
let vc = (v(topp) + v(topn))/2
let unit = 8f

* Attenuation is the top differential over -(NU*Vu + NL*Vl)/(NU + NL), the value with no parasitic.
* Settling compares 2 ns after the step edge with the value just before the comparator clock.
meas tran fin_0_1 find vd at=62.75n
meas tran mid_0_1 find vd at=62.3n
let att_0_1 = fin_0_1/(0.05)
let lsb_0_1 = 4*1.5625m*att_0_1
let set_0_1 = abs(mid_0_1 - fin_0_1)/lsb_0_1
echo "conv 0 step 1 nu 1 nl 1 top $&fin_0_1 ideal 0.05 att $&att_0_1 settle_lsb $&set_0_1"
meas tran fin_0_2 find vd at=67.75n
meas tran mid_0_2 find vd at=67.3n
let att_0_2 = fin_0_2/(0.15)
let lsb_0_2 = 4*1.5625m*att_0_2
let set_0_2 = abs(mid_0_2 - fin_0_2)/lsb_0_2
echo "conv 0 step 2 nu 3 nl 1 top $&fin_0_2 ideal 0.15 att $&att_0_2 settle_lsb $&set_0_2"
meas tran fin_0_3 find vd at=72.75n
meas tran mid_0_3 find vd at=72.3n
let att_0_3 = fin_0_3/(0.2)
let lsb_0_3 = 4*1.5625m*att_0_3
let set_0_3 = abs(mid_0_3 - fin_0_3)/lsb_0_3
echo "conv 0 step 3 nu 7 nl 1 top $&fin_0_3 ideal 0.2 att $&att_0_3 settle_lsb $&set_0_3"
meas tran fin_0_4 find vd at=77.75n
meas tran mid_0_4 find vd at=77.3n
let att_0_4 = fin_0_4/(0.225)
let lsb_0_4 = 4*1.5625m*att_0_4
let set_0_4 = abs(mid_0_4 - fin_0_4)/lsb_0_4
echo "conv 0 step 4 nu 15 nl 1 top $&fin_0_4 ideal 0.225 att $&att_0_4 settle_lsb $&set_0_4"
meas tran fin_0_5 find vd at=82.75n
meas tran mid_0_5 find vd at=82.3n
let att_0_5 = fin_0_5/(0.2375)
let lsb_0_5 = 4*1.5625m*att_0_5
let set_0_5 = abs(mid_0_5 - fin_0_5)/lsb_0_5
echo "conv 0 step 5 nu 31 nl 1 top $&fin_0_5 ideal 0.2375 att $&att_0_5 settle_lsb $&set_0_5"
meas tran fin_0_6 find vd at=87.75n
meas tran mid_0_6 find vd at=87.3n
let att_0_6 = fin_0_6/(0.24375)
let lsb_0_6 = 4*1.5625m*att_0_6
let set_0_6 = abs(mid_0_6 - fin_0_6)/lsb_0_6
echo "conv 0 step 6 nu 63 nl 1 top $&fin_0_6 ideal 0.24375 att $&att_0_6 settle_lsb $&set_0_6"
meas tran fin_1_1 find vd at=162.8n
meas tran mid_1_1 find vd at=162.3n
let att_1_1 = fin_1_1/(-0.08)
let lsb_1_1 = 4*1.5625m*att_1_1
let set_1_1 = abs(mid_1_1 - fin_1_1)/lsb_1_1
echo "conv 1 step 1 nu 1 nl 1 top $&fin_1_1 ideal -0.08 att $&att_1_1 settle_lsb $&set_1_1"
meas tran fin_1_2 find vd at=167.8n
meas tran mid_1_2 find vd at=167.3n
let att_1_2 = fin_1_2/(-0.18)
let lsb_1_2 = 4*1.5625m*att_1_2
let set_1_2 = abs(mid_1_2 - fin_1_2)/lsb_1_2
echo "conv 1 step 2 nu 1 nl 3 top $&fin_1_2 ideal -0.18 att $&att_1_2 settle_lsb $&set_1_2"
meas tran fin_1_3 find vd at=172.8n
meas tran mid_1_3 find vd at=172.3n
let att_1_3 = fin_1_3/(-0.23)
let lsb_1_3 = 4*1.5625m*att_1_3
let set_1_3 = abs(mid_1_3 - fin_1_3)/lsb_1_3
echo "conv 1 step 3 nu 1 nl 7 top $&fin_1_3 ideal -0.23 att $&att_1_3 settle_lsb $&set_1_3"
meas tran fin_1_4 find vd at=177.8n
meas tran mid_1_4 find vd at=177.3n
let att_1_4 = fin_1_4/(-0.255)
let lsb_1_4 = 4*1.5625m*att_1_4
let set_1_4 = abs(mid_1_4 - fin_1_4)/lsb_1_4
echo "conv 1 step 4 nu 1 nl 15 top $&fin_1_4 ideal -0.255 att $&att_1_4 settle_lsb $&set_1_4"
meas tran fin_1_5 find vd at=182.8n
meas tran mid_1_5 find vd at=182.3n
let att_1_5 = fin_1_5/(-0.2675)
let lsb_1_5 = 4*1.5625m*att_1_5
let set_1_5 = abs(mid_1_5 - fin_1_5)/lsb_1_5
echo "conv 1 step 5 nu 1 nl 31 top $&fin_1_5 ideal -0.2675 att $&att_1_5 settle_lsb $&set_1_5"
meas tran fin_1_6 find vd at=187.8n
meas tran mid_1_6 find vd at=187.3n
let att_1_6 = fin_1_6/(-0.27375)
let lsb_1_6 = 4*1.5625m*att_1_6
let set_1_6 = abs(mid_1_6 - fin_1_6)/lsb_1_6
echo "conv 1 step 6 nu 1 nl 63 top $&fin_1_6 ideal -0.27375 att $&att_1_6 settle_lsb $&set_1_6"
meas tran fin_2_1 find vd at=262.8n
meas tran mid_2_1 find vd at=262.3n
let att_2_1 = fin_2_1/(0.1)
let lsb_2_1 = 4*1.5625m*att_2_1
let set_2_1 = abs(mid_2_1 - fin_2_1)/lsb_2_1
echo "conv 2 step 1 nu 1 nl 1 top $&fin_2_1 ideal 0.1 att $&att_2_1 settle_lsb $&set_2_1"
meas tran fin_2_2 find vd at=267.8n
meas tran mid_2_2 find vd at=267.3n
let att_2_2 = fin_2_2/(0.2)
let lsb_2_2 = 4*1.5625m*att_2_2
let set_2_2 = abs(mid_2_2 - fin_2_2)/lsb_2_2
echo "conv 2 step 2 nu 3 nl 1 top $&fin_2_2 ideal 0.2 att $&att_2_2 settle_lsb $&set_2_2"
meas tran fin_2_3 find vd at=272.8n
meas tran mid_2_3 find vd at=272.3n
let att_2_3 = fin_2_3/(0.15)
let lsb_2_3 = 4*1.5625m*att_2_3
let set_2_3 = abs(mid_2_3 - fin_2_3)/lsb_2_3
echo "conv 2 step 3 nu 5 nl 3 top $&fin_2_3 ideal 0.15 att $&att_2_3 settle_lsb $&set_2_3"
meas tran fin_2_4 find vd at=277.8n
meas tran mid_2_4 find vd at=277.3n
let att_2_4 = fin_2_4/(0.175)
let lsb_2_4 = 4*1.5625m*att_2_4
let set_2_4 = abs(mid_2_4 - fin_2_4)/lsb_2_4
echo "conv 2 step 4 nu 11 nl 5 top $&fin_2_4 ideal 0.175 att $&att_2_4 settle_lsb $&set_2_4"
meas tran fin_2_5 find vd at=282.8n
meas tran mid_2_5 find vd at=282.3n
let att_2_5 = fin_2_5/(0.1625)
let lsb_2_5 = 4*1.5625m*att_2_5
let set_2_5 = abs(mid_2_5 - fin_2_5)/lsb_2_5
echo "conv 2 step 5 nu 21 nl 11 top $&fin_2_5 ideal 0.1625 att $&att_2_5 settle_lsb $&set_2_5"
meas tran fin_2_6 find vd at=287.8n
meas tran mid_2_6 find vd at=287.3n
let att_2_6 = fin_2_6/(0.16875)
let lsb_2_6 = 4*1.5625m*att_2_6
let set_2_6 = abs(mid_2_6 - fin_2_6)/lsb_2_6
echo "conv 2 step 6 nu 43 nl 21 top $&fin_2_6 ideal 0.16875 att $&att_2_6 settle_lsb $&set_2_6"
let worst = 0
if set_0_1 > worst
  let worst = set_0_1
end
if set_0_2 > worst
  let worst = set_0_2
end
if set_0_3 > worst
  let worst = set_0_3
end
if set_0_4 > worst
  let worst = set_0_4
end
if set_0_5 > worst
  let worst = set_0_5
end
if set_0_6 > worst
  let worst = set_0_6
end
if set_1_1 > worst
  let worst = set_1_1
end
if set_1_2 > worst
  let worst = set_1_2
end
if set_1_3 > worst
  let worst = set_1_3
end
if set_1_4 > worst
  let worst = set_1_4
end
if set_1_5 > worst
  let worst = set_1_5
end
if set_1_6 > worst
  let worst = set_1_6
end
if set_2_1 > worst
  let worst = set_2_1
end
if set_2_2 > worst
  let worst = set_2_2
end
if set_2_3 > worst
  let worst = set_2_3
end
if set_2_4 > worst
  let worst = set_2_4
end
if set_2_5 > worst
  let worst = set_2_5
end
if set_2_6 > worst
  let worst = set_2_6
end
echo "fine_settle_lsb = $&worst"
let spread = 0
let a0 = att_0_1
let a1 = att_1_1
let a2 = att_2_1
let hi = a0
if a1 > hi
  let hi = a1
end
if a2 > hi
  let hi = a2
end
let lo = a0
if a1 < lo
  let lo = a1
end
if a2 < lo
  let lo = a2
end
let sp = 100*(hi - lo)/((hi + lo)/2)
if sp > spread
  let spread = sp
end
let a0 = att_0_2
let a1 = att_1_2
let a2 = att_2_2
let hi = a0
if a1 > hi
  let hi = a1
end
if a2 > hi
  let hi = a2
end
let lo = a0
if a1 < lo
  let lo = a1
end
if a2 < lo
  let lo = a2
end
let sp = 100*(hi - lo)/((hi + lo)/2)
if sp > spread
  let spread = sp
end
let a0 = att_0_3
let a1 = att_1_3
let a2 = att_2_3
let hi = a0
if a1 > hi
  let hi = a1
end
if a2 > hi
  let hi = a2
end
let lo = a0
if a1 < lo
  let lo = a1
end
if a2 < lo
  let lo = a2
end
let sp = 100*(hi - lo)/((hi + lo)/2)
if sp > spread
  let spread = sp
end
let a0 = att_0_4
let a1 = att_1_4
let a2 = att_2_4
let hi = a0
if a1 > hi
  let hi = a1
end
if a2 > hi
  let hi = a2
end
let lo = a0
if a1 < lo
  let lo = a1
end
if a2 < lo
  let lo = a2
end
let sp = 100*(hi - lo)/((hi + lo)/2)
if sp > spread
  let spread = sp
end
let a0 = att_0_5
let a1 = att_1_5
let a2 = att_2_5
let hi = a0
if a1 > hi
  let hi = a1
end
if a2 > hi
  let hi = a2
end
let lo = a0
if a1 < lo
  let lo = a1
end
if a2 < lo
  let lo = a2
end
let sp = 100*(hi - lo)/((hi + lo)/2)
if sp > spread
  let spread = sp
end
let a0 = att_0_6
let a1 = att_1_6
let a2 = att_2_6
let hi = a0
if a1 > hi
  let hi = a1
end
if a2 > hi
  let hi = a2
end
let lo = a0
if a1 < lo
  let lo = a1
end
if a2 < lo
  let lo = a2
end
let sp = 100*(hi - lo)/((hi + lo)/2)
if sp > spread
  let spread = sp
end
let cpar = 2*unit*(1/att_0_1 - 1)
let cpar_ff = cpar/1f
echo "fine_att_step1 = $&att_0_1"
echo "fine_att_step6 = $&att_0_6"
echo "fine_top_parasitic_ff = $&cpar_ff"
echo "fine_att_spread_pct = $&spread"
meas tran cm_end find vc at=89n
echo "fine_top_cm_v = $&cm_end"
.endc
.end
