write: WritePulse against the flip time of the far cell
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
+ 75.0500n {vdd} )
XDRV_clk clk clk_src vbench 0 sg13g2_inv_2
Vrden rden_src 0 pwl( 0 0 2.0000n {vdd} 45.0000n {vdd} 45.1000n 0 55.0000n 0 55.1000n {vdd} 65.0000n
+ {vdd} 65.1000n 0 )
XDRV_rden rden rden_src vbench 0 sg13g2_inv_2
Vwren wren_src 0 pwl( 0 0 2.0000n {vdd} 25.0000n {vdd} 25.1000n 0 45.0000n 0 45.1000n {vdd} 55.0000n
+ {vdd} 55.1000n 0 65.0000n 0 65.1000n {vdd} )
XDRV_wren wren wren_src vbench 0 sg13g2_inv_2
Vaddr0 addr0_src 0 pwl( 0 0 2.0000n {vdd} 25.0000n {vdd} 25.1000n 0 )
XDRV_addr0 addr0 addr0_src vbench 0 sg13g2_inv_2
Vaddr1 addr1_src 0 pwl( 0 0 2.0000n {vdd} 25.0000n {vdd} 25.1000n 0 )
XDRV_addr1 addr1 addr1_src vbench 0 sg13g2_inv_2
Vaddr2 addr2_src 0 pwl( 0 0 2.0000n {vdd} 25.0000n {vdd} 25.1000n 0 )
XDRV_addr2 addr2 addr2_src vbench 0 sg13g2_inv_2
Vaddr3 addr3_src 0 pwl( 0 0 2.0000n {vdd} 25.0000n {vdd} 25.1000n 0 )
XDRV_addr3 addr3 addr3_src vbench 0 sg13g2_inv_2
Vdin0 din0_src 0 pwl( 0 0 2.0000n {vdd} 25.0000n {vdd} 25.1000n 0 35.0000n 0 35.1000n {vdd} 55.0000n
+ {vdd} 55.1000n 0 )
XDRV_din0 din0 din0_src vbench 0 sg13g2_inv_2
Vsleep sleep 0 0
.tran 10p 80.0000n 0 0.5000n
.control
save v(wrp) v(wl15) v(xcol.xc15.q) v(xcol.xc15.qb) v(xcol.bl) v(xcol.blb) v(dout)
let supply = vdd
let vh = vdd/2
let vlow = vdd/10
let high = 0.8*vdd
let low = 0.2*vdd
run
let cell = v(xcol.xc15.q) - v(xcol.xc15.qb)
meas tran wlr3 when v(wl15)=$&vh rise=1 from=39.5000n to=48.5000n
meas tran wlf3 when v(wl15)=$&vh fall=1 from=39.5000n to=48.5000n
meas tran wpr3 when v(wrp)=$&vh rise=1 from=39.5000n to=48.5000n
meas tran wpf3 when v(wrp)=$&vh fall=1 from=39.5000n to=48.5000n
meas tran flip3 when cell=0 fall=1 from=39.5000n to=48.5000n
let open3 = (wlr3 + wpr3 + abs(wlr3 - wpr3))/2
let close3 = (wlf3 + wpf3 - abs(wlf3 - wpf3))/2
let window3 = close3 - open3
let fliptime3 = flip3 - open3
let ratio3 = window3/fliptime3
let width3 = (wpf3 - wpr3)*1e9
let flipns3 = fliptime3*1e9
let wpwl3 = (wlr3 - wpr3)*1e9
meas tran highbl3 min v(xcol.blb) from=$&wlr3 to=$&wlf3
meas tran wlr5 when v(wl15)=$&vh rise=1 from=59.5000n to=68.5000n
meas tran wlf5 when v(wl15)=$&vh fall=1 from=59.5000n to=68.5000n
meas tran wpr5 when v(wrp)=$&vh rise=1 from=59.5000n to=68.5000n
meas tran wpf5 when v(wrp)=$&vh fall=1 from=59.5000n to=68.5000n
meas tran flip5 when cell=0 rise=1 from=59.5000n to=68.5000n
let open5 = (wlr5 + wpr5 + abs(wlr5 - wpr5))/2
let close5 = (wlf5 + wpf5 - abs(wlf5 - wpf5))/2
let window5 = close5 - open5
let fliptime5 = flip5 - open5
let ratio5 = window5/fliptime5
let width5 = (wpf5 - wpr5)*1e9
let flipns5 = fliptime5*1e9
let wpwl5 = (wlr5 - wpr5)*1e9
meas tran highbl5 min v(xcol.bl) from=$&wlr5 to=$&wlf5
let pulse_to_flip = ratio3
let high_bitline_min_v = highbl3
if ratio5 < pulse_to_flip
  let pulse_to_flip = ratio5
end
if highbl5 < high_bitline_min_v
  let high_bitline_min_v = highbl5
end
echo "write3_width_ns = $&width3"
echo "write3_flip_ns = $&flipns3"
echo "write3_wrp_before_wl_ns = $&wpwl3"
echo "write5_width_ns = $&width5"
echo "write5_flip_ns = $&flipns5"
echo "write5_wrp_before_wl_ns = $&wpwl5"
echo "pulse_to_flip = $&pulse_to_flip"
echo "high_bitline_min_v = $&high_bitline_min_v"
let read_errors = 0
meas tran dout_at4 find v(dout) at=59.0000n
if dout_at4 > low
  let read_errors = read_errors + 1
end
meas tran dout_at6 find v(dout) at=79.0000n
if dout_at6 < high
  let read_errors = read_errors + 1
end
echo "read_errors = $&read_errors"
.endc
.end
