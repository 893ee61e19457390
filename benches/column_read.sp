column: the drawn column alone, written and read through kit drivers
* written by benches/gen_decks.py from benches/sequences.py; edit those, not this file
.csparam vdd={vdd}
Vdd vdd 0 pwl( 0.0000n {vdd*0.0000} 0.0500n {vdd*0.0250} 0.1000n {vdd*0.0500} 0.1500n {vdd*0.0750}
+ 0.2000n {vdd*0.1000} 0.2500n {vdd*0.1250} 0.3000n {vdd*0.1500} 0.3500n {vdd*0.1750} 0.4000n
+ {vdd*0.2000} 0.4500n {vdd*0.2250} 0.5000n {vdd*0.2500} 0.5500n {vdd*0.2750} 0.6000n {vdd*0.3000}
+ 0.6500n {vdd*0.3250} 0.7000n {vdd*0.3500} 0.7500n {vdd*0.3750} 0.8000n {vdd*0.4000} 0.8500n
+ {vdd*0.4250} 0.9000n {vdd*0.4500} 0.9500n {vdd*0.4750} 1.0000n {vdd*0.5000} 1.0500n {vdd*0.5250}
+ 1.1000n {vdd*0.5500} 1.1500n {vdd*0.5750} 1.2000n {vdd*0.6000} 1.2500n {vdd*0.6250} 1.3000n
+ {vdd*0.6500} 1.3500n {vdd*0.6750} 1.4000n {vdd*0.7000} 1.4500n {vdd*0.7250} 1.5000n {vdd*0.7500}
+ 1.5500n {vdd*0.7750} 1.6000n {vdd*0.8000} 1.6500n {vdd*0.8250} 1.7000n {vdd*0.8500} 1.7500n
+ {vdd*0.8750} 1.8000n {vdd*0.9000} 1.8500n {vdd*0.9250} 1.9000n {vdd*0.9500} 1.9500n {vdd*0.9750}
+ 2.0000n {vdd*1.0000} )
Vbench vbench 0 pwl( 0.0000n {vdd*0.0000} 0.0500n {vdd*0.0250} 0.1000n {vdd*0.0500} 0.1500n
+ {vdd*0.0750} 0.2000n {vdd*0.1000} 0.2500n {vdd*0.1250} 0.3000n {vdd*0.1500} 0.3500n {vdd*0.1750}
+ 0.4000n {vdd*0.2000} 0.4500n {vdd*0.2250} 0.5000n {vdd*0.2500} 0.5500n {vdd*0.2750} 0.6000n
+ {vdd*0.3000} 0.6500n {vdd*0.3250} 0.7000n {vdd*0.3500} 0.7500n {vdd*0.3750} 0.8000n {vdd*0.4000}
+ 0.8500n {vdd*0.4250} 0.9000n {vdd*0.4500} 0.9500n {vdd*0.4750} 1.0000n {vdd*0.5000} 1.0500n
+ {vdd*0.5250} 1.1000n {vdd*0.5500} 1.1500n {vdd*0.5750} 1.2000n {vdd*0.6000} 1.2500n {vdd*0.6250}
+ 1.3000n {vdd*0.6500} 1.3500n {vdd*0.6750} 1.4000n {vdd*0.7000} 1.4500n {vdd*0.7250} 1.5000n
+ {vdd*0.7500} 1.5500n {vdd*0.7750} 1.6000n {vdd*0.8000} 1.6500n {vdd*0.8250} 1.7000n {vdd*0.8500}
+ 1.7500n {vdd*0.8750} 1.8000n {vdd*0.9000} 1.8500n {vdd*0.9250} 1.9000n {vdd*0.9500} 1.9500n
+ {vdd*0.9750} 2.0000n {vdd*1.0000} )
Vpace pace 0 pwl( 2.0000n 0 2.1000n 1m 2.2000n 0 2.3000n 1m 2.4000n 0 2.5000n 1m 2.6000n 0
+ 2.7000n 1m 2.8000n 0 2.9000n 1m 3.0000n 0 3.1000n 1m 3.2000n 0 3.3000n 1m 3.4000n 0 3.5000n 1m
+ 3.6000n 0 3.7000n 1m 3.8000n 0 3.9000n 1m 4.0000n 0 4.1000n 1m 4.2000n 0 4.3000n 1m 4.4000n 0
+ 4.5000n 1m 4.6000n 0 4.7000n 1m 4.8000n 0 4.9000n 1m 5.0000n 0 5.1000n 1m 5.2000n 0 5.3000n 1m
+ 5.4000n 0 5.5000n 1m 5.6000n 0 5.7000n 1m 5.8000n 0 5.9000n 1m 6.0000n 0 6.1000n 1m 6.2000n 0
+ 6.3000n 1m 6.4000n 0 6.5000n 1m 6.6000n 0 6.7000n 1m 6.8000n 0 6.9000n 1m 7.0000n 0 7.1000n 1m
+ 7.2000n 0 7.3000n 1m 7.4000n 0 7.5000n 1m 7.6000n 0 7.7000n 1m 7.8000n 0 7.9000n 1m 8.0000n 0
+ 8.1000n 1m 8.2000n 0 8.3000n 1m 8.4000n 0 8.5000n 1m 8.6000n 0 8.7000n 1m 8.8000n 0 8.9000n 1m
+ 9.0000n 0 9.1000n 1m 9.2000n 0 9.3000n 1m 9.4000n 0 9.5000n 1m 9.6000n 0 9.7000n 1m 9.8000n 0
+ 9.9000n 1m 10.0000n 0 10.1000n 1m 10.2000n 0 10.3000n 1m 10.4000n 0 10.5000n 1m 10.6000n 0
+ 10.7000n 1m 10.8000n 0 10.9000n 1m 11.0000n 0 11.1000n 1m 11.2000n 0 11.3000n 1m 11.4000n 0
+ 11.5000n 1m 11.6000n 0 11.7000n 1m 11.8000n 0 11.9000n 1m 12.0000n 0 12.1000n 1m 12.2000n 0
+ 12.3000n 1m 12.4000n 0 12.5000n 1m 12.6000n 0 12.7000n 1m 12.8000n 0 12.9000n 1m 13.0000n 0
+ 13.1000n 1m 13.2000n 0 13.3000n 1m 13.4000n 0 13.5000n 1m 13.6000n 0 13.7000n 1m 13.8000n 0
+ 13.9000n 1m 14.0000n 0 14.1000n 1m 14.2000n 0 14.3000n 1m 14.4000n 0 14.5000n 1m 14.6000n 0
+ 14.7000n 1m 14.8000n 0 14.9000n 1m 15.0000n 0 15.1000n 1m 15.2000n 0 15.3000n 1m 15.4000n 0
+ 15.5000n 1m 15.6000n 0 15.7000n 1m 15.8000n 0 15.9000n 1m 16.0000n 0 16.1000n 1m 16.2000n 0
+ 16.3000n 1m 16.4000n 0 16.5000n 1m 16.6000n 0 16.7000n 1m 16.8000n 0 16.9000n 1m 17.0000n 0
+ 17.1000n 1m 17.2000n 0 17.3000n 1m 17.4000n 0 17.5000n 1m 17.6000n 0 17.7000n 1m 17.8000n 0
+ 17.9000n 1m 18.0000n 0 18.1000n 1m 18.2000n 0 18.3000n 1m 18.4000n 0 18.5000n 1m 18.6000n 0
+ 18.7000n 1m 18.8000n 0 18.9000n 1m 19.0000n 0 19.1000n 1m 19.2000n 0 19.3000n 1m 19.4000n 0
+ 19.5000n 1m 19.6000n 0 19.7000n 1m 19.8000n 0 19.9000n 1m 20.0000n 0 20.1000n 1m 20.2000n 0
+ 20.3000n 1m 20.4000n 0 20.5000n 1m 20.6000n 0 20.7000n 1m 20.8000n 0 20.9000n 1m 21.0000n 0
+ 21.1000n 1m 21.2000n 0 21.3000n 1m 21.4000n 0 21.5000n 1m 21.6000n 0 21.7000n 1m 21.8000n 0
+ 21.9000n 1m 22.0000n 0 )
Rpace pace 0 1k
XCOL wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15 pre_n spre_n wrp sns_n stb d dout vdd vdd 0 0 column
XLOAD_dout dout_load dout vbench 0 sg13g2_inv_1
CW_dout dout 0 10f
Vd d_src 0 pwl( 0 0 2.0000n {vdd} 25.0000n {vdd} 25.1000n 0 35.0000n 0 35.1000n {vdd} 45.0000n {vdd}
+ 45.1000n 0 55.0000n 0 55.1000n {vdd} 75.0000n {vdd} 75.1000n 0 85.0000n 0 85.1000n {vdd} 95.0000n
+ {vdd} 95.1000n 0 105.0000n 0 105.1000n {vdd} )
XDRV_d d d_src vbench 0 sg13g2_inv_2
Vpre_n pre_n_src 0 pwl( 0 0 2.0000n 0 30.2000n 0 30.3000n {vdd} 30.9000n {vdd} 31.0000n 0 40.2000n 0
+ 40.3000n {vdd} 40.9000n {vdd} 41.0000n 0 50.2000n 0 50.3000n {vdd} 50.9000n {vdd} 51.0000n 0
+ 60.2000n 0 60.3000n {vdd} 60.9000n {vdd} 61.0000n 0 70.2000n 0 70.3000n {vdd} 70.9000n {vdd}
+ 71.0000n 0 80.2000n 0 80.3000n {vdd} 80.9000n {vdd} 81.0000n 0 90.2000n 0 90.3000n {vdd} 90.9000n
+ {vdd} 91.0000n 0 100.2000n 0 100.3000n {vdd} 100.9000n {vdd} 101.0000n 0 110.2000n 0 110.3000n
+ {vdd} 110.9000n {vdd} 111.0000n 0 )
XDRV_pre_n pre_n pre_n_src vbench 0 sg13g2_inv_4
Vspre_n spre_n_src 0 pwl( 0 0 2.0000n 0 30.2000n 0 30.3000n {vdd} 30.9000n {vdd} 31.0000n 0 40.2000n
+ 0 40.3000n {vdd} 40.9000n {vdd} 41.0000n 0 50.2000n 0 50.3000n {vdd} 50.9000n {vdd} 51.0000n 0
+ 60.2000n 0 60.3000n {vdd} 60.9000n {vdd} 61.0000n 0 70.2000n 0 70.3000n {vdd} 70.9000n {vdd}
+ 71.0000n 0 80.2000n 0 80.3000n {vdd} 80.9000n {vdd} 81.0000n 0 90.2000n 0 90.3000n {vdd} 90.9000n
+ {vdd} 91.0000n 0 100.2000n 0 100.3000n {vdd} 100.9000n {vdd} 101.0000n 0 110.2000n 0 110.3000n
+ {vdd} 110.9000n {vdd} 111.0000n 0 )
XDRV_spre_n spre_n spre_n_src vbench 0 sg13g2_inv_4
Vwrp wrp_src 0 pwl( 0 0 2.0000n {vdd} 31.2000n {vdd} 31.3000n 0 32.6000n 0 32.7000n {vdd} 41.2000n
+ {vdd} 41.3000n 0 42.6000n 0 42.7000n {vdd} 71.2000n {vdd} 71.3000n 0 72.6000n 0 72.7000n {vdd}
+ 81.2000n {vdd} 81.3000n 0 82.6000n 0 82.7000n {vdd} )
XDRV_wrp wrp wrp_src vbench 0 sg13g2_inv_4
Vsns_n sns_n_src 0 pwl( 0 0 2.0000n 0 51.2000n 0 51.3000n {vdd} 52.2500n {vdd} 52.3500n 0 61.2000n 0
+ 61.3000n {vdd} 62.2500n {vdd} 62.3500n 0 91.2000n 0 91.3000n {vdd} 92.2500n {vdd} 92.3500n 0
+ 101.2000n 0 101.3000n {vdd} 102.2500n {vdd} 102.3500n 0 111.2000n 0 111.3000n {vdd} 112.2500n
+ {vdd} 112.3500n 0 )
XDRV_sns_n sns_n sns_n_src vbench 0 sg13g2_inv_4
Vstb stb_src 0 pwl( 0 0 2.0000n {vdd} 52.4000n {vdd} 52.5000n 0 53.2000n 0 53.3000n {vdd} 62.4000n
+ {vdd} 62.5000n 0 63.2000n 0 63.3000n {vdd} 92.4000n {vdd} 92.5000n 0 93.2000n 0 93.3000n {vdd}
+ 102.4000n {vdd} 102.5000n 0 103.2000n 0 103.3000n {vdd} 112.4000n {vdd} 112.5000n 0 113.2000n 0
+ 113.3000n {vdd} )
XDRV_stb stb stb_src vbench 0 sg13g2_inv_4
Vwl0 wl0_src 0 pwl( 0 0 2.0000n {vdd} 41.2000n {vdd} 41.3000n 0 42.8000n 0 42.9000n {vdd} 61.2000n
+ {vdd} 61.3000n 0 62.8000n 0 62.9000n {vdd} 81.2000n {vdd} 81.3000n 0 82.8000n 0 82.9000n {vdd}
+ 101.2000n {vdd} 101.3000n 0 102.8000n 0 102.9000n {vdd} )
XDRV_wl0 wl0 wl0_src vbench 0 sg13g2_inv_4
Vwl15 wl15_src 0 pwl( 0 0 2.0000n {vdd} 31.2000n {vdd} 31.3000n 0 32.8000n 0 32.9000n {vdd} 51.2000n
+ {vdd} 51.3000n 0 52.8000n 0 52.9000n {vdd} 71.2000n {vdd} 71.3000n 0 72.8000n 0 72.9000n {vdd}
+ 91.2000n {vdd} 91.3000n 0 92.8000n 0 92.9000n {vdd} 111.2000n {vdd} 111.3000n 0 112.8000n 0
+ 112.9000n {vdd} )
XDRV_wl15 wl15 wl15_src vbench 0 sg13g2_inv_4
.tran 10p 120.0000n 0 0.5000n
.control
save v(stb) v(xcol.bl) v(xcol.blb) v(dout)
let supply = vdd
let vh = vdd/2
let vlow = vdd/10
let high = 0.8*vdd
let low = 0.2*vdd
run
let bitline = v(xcol.bl) - v(xcol.blb)
let bl_diff_mv = 1e6
meas tran stb4 when v(stb)=$&vh rise=1 from=49.5000n to=58.5000n
meas tran bl4 find bitline at=$&stb4
let bldiff4 = bl4*1000
if bldiff4 < bl_diff_mv
  let bl_diff_mv = bldiff4
end
meas tran stb5 when v(stb)=$&vh rise=1 from=59.5000n to=68.5000n
meas tran bl5 find bitline at=$&stb5
let bldiff5 = -bl5*1000
if bldiff5 < bl_diff_mv
  let bl_diff_mv = bldiff5
end
meas tran stb8 when v(stb)=$&vh rise=1 from=89.5000n to=98.5000n
meas tran bl8 find bitline at=$&stb8
let bldiff8 = -bl8*1000
if bldiff8 < bl_diff_mv
  let bl_diff_mv = bldiff8
end
meas tran stb9 when v(stb)=$&vh rise=1 from=99.5000n to=108.5000n
meas tran bl9 find bitline at=$&stb9
let bldiff9 = bl9*1000
if bldiff9 < bl_diff_mv
  let bl_diff_mv = bldiff9
end
meas tran stb10 when v(stb)=$&vh rise=1 from=109.5000n to=118.5000n
meas tran bl10 find bitline at=$&stb10
let bldiff10 = -bl10*1000
if bldiff10 < bl_diff_mv
  let bl_diff_mv = bldiff10
end
echo "bl_diff_mv = $&bl_diff_mv"
let read_errors = 0
meas tran dout_at4 find v(dout) at=59.0000n
if dout_at4 < high
  let read_errors = read_errors + 1
end
meas tran dout_at5 find v(dout) at=69.0000n
if dout_at5 > low
  let read_errors = read_errors + 1
end
meas tran dout_at8 find v(dout) at=99.0000n
if dout_at8 > low
  let read_errors = read_errors + 1
end
meas tran dout_at9 find v(dout) at=109.0000n
if dout_at9 < high
  let read_errors = read_errors + 1
end
meas tran dout_at10 find v(dout) at=119.0000n
if dout_at10 > low
  let read_errors = read_errors + 1
end
echo "read_errors = $&read_errors"
.endc
.end
