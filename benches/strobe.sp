strobe: bitline and sense-node differential at Strobe, far cell
* written by benches/gen_decks.py from benches/sequences.py; edit those, not this file
.csparam vdd={vdd}
.include $ROOT/cells/timing.spice
.include $ROOT/cells/clock_buffer.spice
.include $ROOT/cells/sleep_control.spice
.include $ROOT/cells/periphery_switch.spice
.include $ROOT/cells/column_switch.spice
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
* the switches of the whole periphery and of this column on one VDDP, as in the macro
XSC sleep clk slp slpb hold awake vdd 0 sleep_control
XPS slp vdd vddp 0 periphery_switch
XSW slp slpb vdd vddp vssa 0 column_switch
XCK clk awake clkt clki clk_n vddp 0 clock_buffer
XLR rden clki clk_n rden_l vddp 0 in_latch
XLW wren clki clk_n wren_l vddp 0 in_latch
XLA0 addr0 clki clk_n a0 vddp 0 in_latch
XLA1 addr1 clki clk_n a1 vddp 0 in_latch
XLA2 addr2 clki clk_n a2 vddp 0 in_latch
XLA3 addr3 clki clk_n a3 vddp 0 in_latch
XLD din0 clki clk_n d vddp 0 in_latch
* estimated clock load of the 15 data latches left out
CCKI clki 0 25f
CCKN clk_n 0 25f
XT clkt rden_l wren_l pre_n spre_n enwl wrp sns_n stb vddp 0 timing
XDEC a0 a1 a2 a3 enwl hold wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp 0 row_decoder
XCOL wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n spre_n wrp sns_n stb d dout vdd vddp vssa 0 column
XWLL wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 wl_load
XCTL pre_n spre_n wrp sns_n stb vddp 0 control_load
XLOAD_dout dout_load dout vbench 0 sg13g2_inv_1
CW_dout dout 0 10f
Vclk clk_src 0 pwl( 0 0 2.0000n {vdd} 9.9500n {vdd} 10.0500n 0 14.9500n 0 15.0500n {vdd} 19.9500n
+ {vdd} 20.0500n 0 24.9500n 0 25.0500n {vdd} 29.9500n {vdd} 30.0500n 0 34.9500n 0 35.0500n {vdd}
+ 39.9500n {vdd} 40.0500n 0 44.9500n 0 45.0500n {vdd} 49.9500n {vdd} 50.0500n 0 54.9500n 0 55.0500n
+ {vdd} 59.9500n {vdd} 60.0500n 0 64.9500n 0 65.0500n {vdd} 69.9500n {vdd} 70.0500n 0 74.9500n 0
+ 75.0500n {vdd} 79.9500n {vdd} 80.0500n 0 84.9500n 0 85.0500n {vdd} 89.9500n {vdd} 90.0500n 0
+ 94.9500n 0 95.0500n {vdd} 99.9500n {vdd} 100.0500n 0 104.9500n 0 105.0500n {vdd} 109.9500n {vdd}
+ 110.0500n 0 114.9500n 0 115.0500n {vdd} 119.9500n {vdd} 120.0500n 0 124.9500n 0 125.0500n {vdd}
+ 129.9500n {vdd} 130.0500n 0 134.9500n 0 135.0500n {vdd} 139.9500n {vdd} 140.0500n 0 144.9500n 0
+ 145.0500n {vdd} 149.9500n {vdd} 150.0500n 0 154.9500n 0 155.0500n {vdd} 159.9500n {vdd} 160.0500n
+ 0 164.9500n 0 165.0500n {vdd} )
XDRV_clk clk clk_src vbench 0 sg13g2_inv_2
Vrden rden_src 0 pwl( 0 0 2.0000n {vdd} 45.0000n {vdd} 45.1000n 0 55.0000n 0 55.1000n {vdd} 65.0000n
+ {vdd} 65.1000n 0 95.0000n 0 95.1000n {vdd} 115.0000n {vdd} 115.1000n 0 125.0000n 0 125.1000n {vdd}
+ 135.0000n {vdd} 135.1000n 0 )
XDRV_rden rden rden_src vbench 0 sg13g2_inv_2
Vwren wren_src 0 pwl( 0 0 2.0000n {vdd} 25.0000n {vdd} 25.1000n 0 45.0000n 0 45.1000n {vdd} 55.0000n
+ {vdd} 55.1000n 0 65.0000n 0 65.1000n {vdd} 95.0000n {vdd} 95.1000n 0 115.0000n 0 115.1000n {vdd}
+ 125.0000n {vdd} 125.1000n 0 135.0000n 0 135.1000n {vdd} )
XDRV_wren wren wren_src vbench 0 sg13g2_inv_2
Vaddr0 addr0_src 0 pwl( 0 0 2.0000n {vdd} 25.0000n {vdd} 25.1000n 0 35.0000n 0 35.1000n {vdd}
+ 55.0000n {vdd} 55.1000n 0 75.0000n 0 75.1000n {vdd} 85.0000n {vdd} 85.1000n 0 105.0000n 0
+ 105.1000n {vdd} 125.0000n {vdd} 125.1000n 0 145.0000n 0 145.1000n {vdd} 155.0000n {vdd} 155.1000n
+ 0 )
XDRV_addr0 addr0 addr0_src vbench 0 sg13g2_inv_2
Vaddr1 addr1_src 0 pwl( 0 0 2.0000n {vdd} 25.0000n {vdd} 25.1000n 0 35.0000n 0 35.1000n {vdd}
+ 65.0000n {vdd} 65.1000n 0 75.0000n 0 75.1000n {vdd} 85.0000n {vdd} 85.1000n 0 105.0000n 0
+ 105.1000n {vdd} 135.0000n {vdd} 135.1000n 0 145.0000n 0 145.1000n {vdd} 155.0000n {vdd} 155.1000n
+ 0 )
XDRV_addr1 addr1 addr1_src vbench 0 sg13g2_inv_2
Vaddr2 addr2_src 0 pwl( 0 0 2.0000n {vdd} 25.0000n {vdd} 25.1000n 0 35.0000n 0 35.1000n {vdd}
+ 65.0000n {vdd} 65.1000n 0 75.0000n 0 75.1000n {vdd} 85.0000n {vdd} 85.1000n 0 105.0000n 0
+ 105.1000n {vdd} 135.0000n {vdd} 135.1000n 0 145.0000n 0 145.1000n {vdd} 155.0000n {vdd} 155.1000n
+ 0 )
XDRV_addr2 addr2 addr2_src vbench 0 sg13g2_inv_2
Vaddr3 addr3_src 0 pwl( 0 0 2.0000n {vdd} 25.0000n {vdd} 25.1000n 0 35.0000n 0 35.1000n {vdd}
+ 65.0000n {vdd} 65.1000n 0 75.0000n 0 75.1000n {vdd} 85.0000n {vdd} 85.1000n 0 105.0000n 0
+ 105.1000n {vdd} 135.0000n {vdd} 135.1000n 0 145.0000n 0 145.1000n {vdd} 155.0000n {vdd} 155.1000n
+ 0 )
XDRV_addr3 addr3 addr3_src vbench 0 sg13g2_inv_2
Vdin0 din0_src 0 pwl( 0 0 2.0000n {vdd} 35.0000n {vdd} 35.1000n 0 65.0000n 0 65.1000n {vdd} 75.0000n
+ {vdd} 75.1000n 0 85.0000n 0 85.1000n {vdd} 95.0000n {vdd} 95.1000n 0 105.0000n 0 105.1000n {vdd}
+ 135.0000n {vdd} 135.1000n 0 145.0000n 0 145.1000n {vdd} 155.0000n {vdd} 155.1000n 0 )
XDRV_din0 din0 din0_src vbench 0 sg13g2_inv_2
Vsleep sleep 0 0
.tran 10p 170.0000n 0 0.5000n
.control
save v(clk) v(stb) v(sns_n) v(xcol.bl) v(xcol.blb) v(xcol.s) v(xcol.sb) v(dout) v(pre_n) v(enwl)
let supply = vdd
let vh = vdd/2
let vlow = vdd/10
let high = 0.8*vdd
let low = 0.2*vdd
run
let bitline = v(xcol.bl) - v(xcol.blb)
let sense = v(xcol.s) - v(xcol.sb)
meas tran clk6 when v(clk)=$&vh rise=1 from=69.5000n to=78.5000n
meas tran stb6 when v(stb)=$&vh rise=1 from=69.5000n to=78.5000n
meas tran stbstart6 when v(stb)=$&vlow rise=1 from=69.5000n to=78.5000n
meas tran snsend6 when v(sns_n)=$&vh rise=1 from=69.5000n to=78.5000n
meas tran bl6 find bitline at=$&stb6
meas tran sn6 find sense at=$&stbstart6
let bldiff6 = -bl6*1000
let sndiff6 = -sn6*1000
let sep6 = (stb6 - snsend6)*1e9
let strobe6 = (stb6 - clk6)*1e12
meas tran clk8 when v(clk)=$&vh rise=1 from=89.5000n to=98.5000n
meas tran stb8 when v(stb)=$&vh rise=1 from=89.5000n to=98.5000n
meas tran stbstart8 when v(stb)=$&vlow rise=1 from=89.5000n to=98.5000n
meas tran snsend8 when v(sns_n)=$&vh rise=1 from=89.5000n to=98.5000n
meas tran bl8 find bitline at=$&stb8
meas tran sn8 find sense at=$&stbstart8
let bldiff8 = -bl8*1000
let sndiff8 = -sn8*1000
let sep8 = (stb8 - snsend8)*1e9
let strobe8 = (stb8 - clk8)*1e12
meas tran clk13 when v(clk)=$&vh rise=1 from=139.5000n to=148.5000n
meas tran stb13 when v(stb)=$&vh rise=1 from=139.5000n to=148.5000n
meas tran stbstart13 when v(stb)=$&vlow rise=1 from=139.5000n to=148.5000n
meas tran snsend13 when v(sns_n)=$&vh rise=1 from=139.5000n to=148.5000n
meas tran bl13 find bitline at=$&stb13
meas tran sn13 find sense at=$&stbstart13
let bldiff13 = bl13*1000
let sndiff13 = sn13*1000
let sep13 = (stb13 - snsend13)*1e9
let strobe13 = (stb13 - clk13)*1e12
meas tran clk15 when v(clk)=$&vh rise=1 from=159.5000n to=168.5000n
meas tran stb15 when v(stb)=$&vh rise=1 from=159.5000n to=168.5000n
meas tran stbstart15 when v(stb)=$&vlow rise=1 from=159.5000n to=168.5000n
meas tran snsend15 when v(sns_n)=$&vh rise=1 from=159.5000n to=168.5000n
meas tran bl15 find bitline at=$&stb15
meas tran sn15 find sense at=$&stbstart15
let bldiff15 = bl15*1000
let sndiff15 = sn15*1000
let sep15 = (stb15 - snsend15)*1e9
let strobe15 = (stb15 - clk15)*1e12
let bl_diff_mv = bldiff6
let sense_diff_mv = sndiff6
let sns_to_stb_ns = sep6
if bldiff8 < bl_diff_mv
  let bl_diff_mv = bldiff8
end
if sndiff8 < sense_diff_mv
  let sense_diff_mv = sndiff8
end
if sep8 < sns_to_stb_ns
  let sns_to_stb_ns = sep8
end
if bldiff13 < bl_diff_mv
  let bl_diff_mv = bldiff13
end
if sndiff13 < sense_diff_mv
  let sense_diff_mv = sndiff13
end
if sep13 < sns_to_stb_ns
  let sns_to_stb_ns = sep13
end
if bldiff15 < bl_diff_mv
  let bl_diff_mv = bldiff15
end
if sndiff15 < sense_diff_mv
  let sense_diff_mv = sndiff15
end
if sep15 < sns_to_stb_ns
  let sns_to_stb_ns = sep15
end
echo "read6_bl_diff_mv = $&bldiff6"
echo "read8_bl_diff_mv = $&bldiff8"
echo "read13_bl_diff_mv = $&bldiff13"
echo "read15_bl_diff_mv = $&bldiff15"
echo "bl_diff_mv = $&bl_diff_mv"
echo "sense_diff_mv = $&sense_diff_mv"
let strobe_shift_ps = 0
let shift = abs(strobe8 - strobe6)
if shift > strobe_shift_ps
  let strobe_shift_ps = shift
end
let shift = abs(strobe15 - strobe13)
if shift > strobe_shift_ps
  let strobe_shift_ps = shift
end
meas tran prestart when v(pre_n)=$&vh fall=1 from=89.5000n to=98.5000n
let pre_start_ns = (prestart - clk8)*1e9
echo "pre_start_ns = $&pre_start_ns"
meas tran preend when v(pre_n)=$&vh rise=1 from=89.5000n to=98.5000n
let pre_end_ns = (preend - clk8)*1e9
echo "pre_end_ns = $&pre_end_ns"
meas tran enwlstart when v(enwl)=$&vh rise=1 from=89.5000n to=98.5000n
let enwl_start_ns = (enwlstart - clk8)*1e9
echo "enwl_start_ns = $&enwl_start_ns"
meas tran enwlend when v(enwl)=$&vh fall=1 from=89.5000n to=98.5000n
let enwl_end_ns = (enwlend - clk8)*1e9
echo "enwl_end_ns = $&enwl_end_ns"
meas tran snsstart when v(sns_n)=$&vh fall=1 from=89.5000n to=98.5000n
let sns_start_ns = (snsstart - clk8)*1e9
echo "sns_start_ns = $&sns_start_ns"
meas tran snsend when v(sns_n)=$&vh rise=1 from=89.5000n to=98.5000n
let sns_end_ns = (snsend - clk8)*1e9
echo "sns_end_ns = $&sns_end_ns"
meas tran stbstart when v(stb)=$&vh rise=1 from=89.5000n to=98.5000n
let stb_start_ns = (stbstart - clk8)*1e9
echo "stb_start_ns = $&stb_start_ns"
meas tran stbend when v(stb)=$&vh fall=1 from=89.5000n to=98.5000n
let stb_end_ns = (stbend - clk8)*1e9
echo "stb_end_ns = $&stb_end_ns"
meas tran stbpeak max v(stb) from=89.5000n to=98.5000n
echo "stb_peak_v = $&stbpeak"
echo "sns_to_stb_ns = $&sns_to_stb_ns"
echo "strobe_shift_ps = $&strobe_shift_ps"
let sense_imbalance_mv = 0
meas tran open4 when v(sns_n)=$&vh fall=1 from=49.5000n to=58.5000n
meas tran imbalance4 find sense at=$&open4
let imbalance4 = abs(imbalance4)*1000
if imbalance4 > sense_imbalance_mv
  let sense_imbalance_mv = imbalance4
end
meas tran open6 when v(sns_n)=$&vh fall=1 from=69.5000n to=78.5000n
meas tran imbalance6 find sense at=$&open6
let imbalance6 = abs(imbalance6)*1000
if imbalance6 > sense_imbalance_mv
  let sense_imbalance_mv = imbalance6
end
meas tran open7 when v(sns_n)=$&vh fall=1 from=79.5000n to=88.5000n
meas tran imbalance7 find sense at=$&open7
let imbalance7 = abs(imbalance7)*1000
if imbalance7 > sense_imbalance_mv
  let sense_imbalance_mv = imbalance7
end
meas tran open8 when v(sns_n)=$&vh fall=1 from=89.5000n to=98.5000n
meas tran imbalance8 find sense at=$&open8
let imbalance8 = abs(imbalance8)*1000
if imbalance8 > sense_imbalance_mv
  let sense_imbalance_mv = imbalance8
end
meas tran open11 when v(sns_n)=$&vh fall=1 from=119.5000n to=128.5000n
meas tran imbalance11 find sense at=$&open11
let imbalance11 = abs(imbalance11)*1000
if imbalance11 > sense_imbalance_mv
  let sense_imbalance_mv = imbalance11
end
meas tran open13 when v(sns_n)=$&vh fall=1 from=139.5000n to=148.5000n
meas tran imbalance13 find sense at=$&open13
let imbalance13 = abs(imbalance13)*1000
if imbalance13 > sense_imbalance_mv
  let sense_imbalance_mv = imbalance13
end
meas tran open14 when v(sns_n)=$&vh fall=1 from=149.5000n to=158.5000n
meas tran imbalance14 find sense at=$&open14
let imbalance14 = abs(imbalance14)*1000
if imbalance14 > sense_imbalance_mv
  let sense_imbalance_mv = imbalance14
end
meas tran open15 when v(sns_n)=$&vh fall=1 from=159.5000n to=168.5000n
meas tran imbalance15 find sense at=$&open15
let imbalance15 = abs(imbalance15)*1000
if imbalance15 > sense_imbalance_mv
  let sense_imbalance_mv = imbalance15
end
echo "sense_imbalance_mv = $&sense_imbalance_mv"
let read_errors = 0
meas tran dout_at4 find v(dout) at=59.0000n
if dout_at4 < high
  let read_errors = read_errors + 1
end
meas tran dout_at6 find v(dout) at=79.0000n
if dout_at6 > low
  let read_errors = read_errors + 1
end
meas tran dout_at7 find v(dout) at=89.0000n
if dout_at7 < high
  let read_errors = read_errors + 1
end
meas tran dout_at8 find v(dout) at=99.0000n
if dout_at8 > low
  let read_errors = read_errors + 1
end
meas tran dout_at11 find v(dout) at=129.0000n
if dout_at11 > low
  let read_errors = read_errors + 1
end
meas tran dout_at13 find v(dout) at=149.0000n
if dout_at13 < high
  let read_errors = read_errors + 1
end
meas tran dout_at14 find v(dout) at=159.0000n
if dout_at14 > low
  let read_errors = read_errors + 1
end
meas tran dout_at15 find v(dout) at=169.0000n
if dout_at15 < high
  let read_errors = read_errors + 1
end
echo "read_errors = $&read_errors"
.endc
.end
