leakage: checkerboard written, clock stopped, idle and then in sleep
* written by benches/gen_decks.py from benches/sequences.py; edit those, not this file
.csparam vdd={vdd}
.include $ROOT/cells/sram16x16.spice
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
XDUT clk rden wren sleep addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd 0 sram16x16
Vclk clk_src 0 pwl( 0 0 2.0000n {vdd} 9.9500n {vdd} 10.0500n 0 14.9500n 0 15.0500n {vdd} 19.9500n
+ {vdd} 20.0500n 0 24.9500n 0 25.0500n {vdd} 29.9500n {vdd} 30.0500n 0 34.9500n 0 35.0500n {vdd}
+ 39.9500n {vdd} 40.0500n 0 44.9500n 0 45.0500n {vdd} 49.9500n {vdd} 50.0500n 0 54.9500n 0 55.0500n
+ {vdd} 59.9500n {vdd} 60.0500n 0 64.9500n 0 65.0500n {vdd} 69.9500n {vdd} 70.0500n 0 74.9500n 0
+ 75.0500n {vdd} 79.9500n {vdd} 80.0500n 0 84.9500n 0 85.0500n {vdd} 89.9500n {vdd} 90.0500n 0
+ 94.9500n 0 95.0500n {vdd} 99.9500n {vdd} 100.0500n 0 104.9500n 0 105.0500n {vdd} 109.9500n {vdd}
+ 110.0500n 0 114.9500n 0 115.0500n {vdd} 119.9500n {vdd} 120.0500n 0 124.9500n 0 125.0500n {vdd}
+ 129.9500n {vdd} 130.0500n 0 134.9500n 0 135.0500n {vdd} 139.9500n {vdd} 140.0500n 0 144.9500n 0
+ 145.0500n {vdd} 149.9500n {vdd} 150.0500n 0 154.9500n 0 155.0500n {vdd} 159.9500n {vdd} 160.0500n
+ 0 164.9500n 0 165.0500n {vdd} 169.9500n {vdd} 170.0500n 0 174.9500n 0 175.0500n {vdd} 179.9500n
+ {vdd} 180.0500n 0 184.9500n 0 185.0500n {vdd} )
XDRV_clk clk clk_src vbench 0 sg13g2_inv_2
Vrden rden_src 0 pwl( 0 0 2.0000n {vdd} )
XDRV_rden rden rden_src vbench 0 sg13g2_inv_2
Vwren wren_src 0 pwl( 0 0 2.0000n {vdd} 25.0000n {vdd} 25.1000n 0 )
XDRV_wren wren wren_src vbench 0 sg13g2_inv_2
Vaddr0 addr0_src 0 pwl( 0 0 2.0000n {vdd} 35.0000n {vdd} 35.1000n 0 45.0000n 0 45.1000n {vdd}
+ 55.0000n {vdd} 55.1000n 0 65.0000n 0 65.1000n {vdd} 75.0000n {vdd} 75.1000n 0 85.0000n 0 85.1000n
+ {vdd} 95.0000n {vdd} 95.1000n 0 105.0000n 0 105.1000n {vdd} 115.0000n {vdd} 115.1000n 0 125.0000n
+ 0 125.1000n {vdd} 135.0000n {vdd} 135.1000n 0 145.0000n 0 145.1000n {vdd} 155.0000n {vdd}
+ 155.1000n 0 165.0000n 0 165.1000n {vdd} 175.0000n {vdd} 175.1000n 0 )
XDRV_addr0 addr0 addr0_src vbench 0 sg13g2_inv_2
Vaddr1 addr1_src 0 pwl( 0 0 2.0000n {vdd} 45.0000n {vdd} 45.1000n 0 65.0000n 0 65.1000n {vdd}
+ 85.0000n {vdd} 85.1000n 0 105.0000n 0 105.1000n {vdd} 125.0000n {vdd} 125.1000n 0 145.0000n 0
+ 145.1000n {vdd} 165.0000n {vdd} 165.1000n 0 )
XDRV_addr1 addr1 addr1_src vbench 0 sg13g2_inv_2
Vaddr2 addr2_src 0 pwl( 0 0 2.0000n {vdd} 65.0000n {vdd} 65.1000n 0 105.0000n 0 105.1000n {vdd}
+ 145.0000n {vdd} 145.1000n 0 )
XDRV_addr2 addr2 addr2_src vbench 0 sg13g2_inv_2
Vaddr3 addr3_src 0 pwl( 0 0 2.0000n {vdd} 105.0000n {vdd} 105.1000n 0 )
XDRV_addr3 addr3 addr3_src vbench 0 sg13g2_inv_2
Vdin0 din0_src 0 pwl( 0 0 2.0000n {vdd} 25.0000n {vdd} 25.1000n 0 35.0000n 0 35.1000n {vdd} 45.0000n
+ {vdd} 45.1000n 0 55.0000n 0 55.1000n {vdd} 65.0000n {vdd} 65.1000n 0 75.0000n 0 75.1000n {vdd}
+ 85.0000n {vdd} 85.1000n 0 95.0000n 0 95.1000n {vdd} 105.0000n {vdd} 105.1000n 0 115.0000n 0
+ 115.1000n {vdd} 125.0000n {vdd} 125.1000n 0 135.0000n 0 135.1000n {vdd} 145.0000n {vdd} 145.1000n
+ 0 155.0000n 0 155.1000n {vdd} 165.0000n {vdd} 165.1000n 0 175.0000n 0 175.1000n {vdd} )
XDRV_din0 din0 din0_src vbench 0 sg13g2_inv_2
Vdin1 din1_src 0 pwl( 0 0 2.0000n {vdd} 35.0000n {vdd} 35.1000n 0 45.0000n 0 45.1000n {vdd} 55.0000n
+ {vdd} 55.1000n 0 65.0000n 0 65.1000n {vdd} 75.0000n {vdd} 75.1000n 0 85.0000n 0 85.1000n {vdd}
+ 95.0000n {vdd} 95.1000n 0 105.0000n 0 105.1000n {vdd} 115.0000n {vdd} 115.1000n 0 125.0000n 0
+ 125.1000n {vdd} 135.0000n {vdd} 135.1000n 0 145.0000n 0 145.1000n {vdd} 155.0000n {vdd} 155.1000n
+ 0 165.0000n 0 165.1000n {vdd} 175.0000n {vdd} 175.1000n 0 )
XDRV_din1 din1 din1_src vbench 0 sg13g2_inv_2
Vdin2 din2_src 0 pwl( 0 0 2.0000n {vdd} 25.0000n {vdd} 25.1000n 0 35.0000n 0 35.1000n {vdd} 45.0000n
+ {vdd} 45.1000n 0 55.0000n 0 55.1000n {vdd} 65.0000n {vdd} 65.1000n 0 75.0000n 0 75.1000n {vdd}
+ 85.0000n {vdd} 85.1000n 0 95.0000n 0 95.1000n {vdd} 105.0000n {vdd} 105.1000n 0 115.0000n 0
+ 115.1000n {vdd} 125.0000n {vdd} 125.1000n 0 135.0000n 0 135.1000n {vdd} 145.0000n {vdd} 145.1000n
+ 0 155.0000n 0 155.1000n {vdd} 165.0000n {vdd} 165.1000n 0 175.0000n 0 175.1000n {vdd} )
XDRV_din2 din2 din2_src vbench 0 sg13g2_inv_2
Vdin3 din3_src 0 pwl( 0 0 2.0000n {vdd} 35.0000n {vdd} 35.1000n 0 45.0000n 0 45.1000n {vdd} 55.0000n
+ {vdd} 55.1000n 0 65.0000n 0 65.1000n {vdd} 75.0000n {vdd} 75.1000n 0 85.0000n 0 85.1000n {vdd}
+ 95.0000n {vdd} 95.1000n 0 105.0000n 0 105.1000n {vdd} 115.0000n {vdd} 115.1000n 0 125.0000n 0
+ 125.1000n {vdd} 135.0000n {vdd} 135.1000n 0 145.0000n 0 145.1000n {vdd} 155.0000n {vdd} 155.1000n
+ 0 165.0000n 0 165.1000n {vdd} 175.0000n {vdd} 175.1000n 0 )
XDRV_din3 din3 din3_src vbench 0 sg13g2_inv_2
Vdin4 din4_src 0 pwl( 0 0 2.0000n {vdd} 25.0000n {vdd} 25.1000n 0 35.0000n 0 35.1000n {vdd} 45.0000n
+ {vdd} 45.1000n 0 55.0000n 0 55.1000n {vdd} 65.0000n {vdd} 65.1000n 0 75.0000n 0 75.1000n {vdd}
+ 85.0000n {vdd} 85.1000n 0 95.0000n 0 95.1000n {vdd} 105.0000n {vdd} 105.1000n 0 115.0000n 0
+ 115.1000n {vdd} 125.0000n {vdd} 125.1000n 0 135.0000n 0 135.1000n {vdd} 145.0000n {vdd} 145.1000n
+ 0 155.0000n 0 155.1000n {vdd} 165.0000n {vdd} 165.1000n 0 175.0000n 0 175.1000n {vdd} )
XDRV_din4 din4 din4_src vbench 0 sg13g2_inv_2
Vdin5 din5_src 0 pwl( 0 0 2.0000n {vdd} 35.0000n {vdd} 35.1000n 0 45.0000n 0 45.1000n {vdd} 55.0000n
+ {vdd} 55.1000n 0 65.0000n 0 65.1000n {vdd} 75.0000n {vdd} 75.1000n 0 85.0000n 0 85.1000n {vdd}
+ 95.0000n {vdd} 95.1000n 0 105.0000n 0 105.1000n {vdd} 115.0000n {vdd} 115.1000n 0 125.0000n 0
+ 125.1000n {vdd} 135.0000n {vdd} 135.1000n 0 145.0000n 0 145.1000n {vdd} 155.0000n {vdd} 155.1000n
+ 0 165.0000n 0 165.1000n {vdd} 175.0000n {vdd} 175.1000n 0 )
XDRV_din5 din5 din5_src vbench 0 sg13g2_inv_2
Vdin6 din6_src 0 pwl( 0 0 2.0000n {vdd} 25.0000n {vdd} 25.1000n 0 35.0000n 0 35.1000n {vdd} 45.0000n
+ {vdd} 45.1000n 0 55.0000n 0 55.1000n {vdd} 65.0000n {vdd} 65.1000n 0 75.0000n 0 75.1000n {vdd}
+ 85.0000n {vdd} 85.1000n 0 95.0000n 0 95.1000n {vdd} 105.0000n {vdd} 105.1000n 0 115.0000n 0
+ 115.1000n {vdd} 125.0000n {vdd} 125.1000n 0 135.0000n 0 135.1000n {vdd} 145.0000n {vdd} 145.1000n
+ 0 155.0000n 0 155.1000n {vdd} 165.0000n {vdd} 165.1000n 0 175.0000n 0 175.1000n {vdd} )
XDRV_din6 din6 din6_src vbench 0 sg13g2_inv_2
Vdin7 din7_src 0 pwl( 0 0 2.0000n {vdd} 35.0000n {vdd} 35.1000n 0 45.0000n 0 45.1000n {vdd} 55.0000n
+ {vdd} 55.1000n 0 65.0000n 0 65.1000n {vdd} 75.0000n {vdd} 75.1000n 0 85.0000n 0 85.1000n {vdd}
+ 95.0000n {vdd} 95.1000n 0 105.0000n 0 105.1000n {vdd} 115.0000n {vdd} 115.1000n 0 125.0000n 0
+ 125.1000n {vdd} 135.0000n {vdd} 135.1000n 0 145.0000n 0 145.1000n {vdd} 155.0000n {vdd} 155.1000n
+ 0 165.0000n 0 165.1000n {vdd} 175.0000n {vdd} 175.1000n 0 )
XDRV_din7 din7 din7_src vbench 0 sg13g2_inv_2
Vdin8 din8_src 0 pwl( 0 0 2.0000n {vdd} 25.0000n {vdd} 25.1000n 0 35.0000n 0 35.1000n {vdd} 45.0000n
+ {vdd} 45.1000n 0 55.0000n 0 55.1000n {vdd} 65.0000n {vdd} 65.1000n 0 75.0000n 0 75.1000n {vdd}
+ 85.0000n {vdd} 85.1000n 0 95.0000n 0 95.1000n {vdd} 105.0000n {vdd} 105.1000n 0 115.0000n 0
+ 115.1000n {vdd} 125.0000n {vdd} 125.1000n 0 135.0000n 0 135.1000n {vdd} 145.0000n {vdd} 145.1000n
+ 0 155.0000n 0 155.1000n {vdd} 165.0000n {vdd} 165.1000n 0 175.0000n 0 175.1000n {vdd} )
XDRV_din8 din8 din8_src vbench 0 sg13g2_inv_2
Vdin9 din9_src 0 pwl( 0 0 2.0000n {vdd} 35.0000n {vdd} 35.1000n 0 45.0000n 0 45.1000n {vdd} 55.0000n
+ {vdd} 55.1000n 0 65.0000n 0 65.1000n {vdd} 75.0000n {vdd} 75.1000n 0 85.0000n 0 85.1000n {vdd}
+ 95.0000n {vdd} 95.1000n 0 105.0000n 0 105.1000n {vdd} 115.0000n {vdd} 115.1000n 0 125.0000n 0
+ 125.1000n {vdd} 135.0000n {vdd} 135.1000n 0 145.0000n 0 145.1000n {vdd} 155.0000n {vdd} 155.1000n
+ 0 165.0000n 0 165.1000n {vdd} 175.0000n {vdd} 175.1000n 0 )
XDRV_din9 din9 din9_src vbench 0 sg13g2_inv_2
Vdin10 din10_src 0 pwl( 0 0 2.0000n {vdd} 25.0000n {vdd} 25.1000n 0 35.0000n 0 35.1000n {vdd}
+ 45.0000n {vdd} 45.1000n 0 55.0000n 0 55.1000n {vdd} 65.0000n {vdd} 65.1000n 0 75.0000n 0 75.1000n
+ {vdd} 85.0000n {vdd} 85.1000n 0 95.0000n 0 95.1000n {vdd} 105.0000n {vdd} 105.1000n 0 115.0000n 0
+ 115.1000n {vdd} 125.0000n {vdd} 125.1000n 0 135.0000n 0 135.1000n {vdd} 145.0000n {vdd} 145.1000n
+ 0 155.0000n 0 155.1000n {vdd} 165.0000n {vdd} 165.1000n 0 175.0000n 0 175.1000n {vdd} )
XDRV_din10 din10 din10_src vbench 0 sg13g2_inv_2
Vdin11 din11_src 0 pwl( 0 0 2.0000n {vdd} 35.0000n {vdd} 35.1000n 0 45.0000n 0 45.1000n {vdd}
+ 55.0000n {vdd} 55.1000n 0 65.0000n 0 65.1000n {vdd} 75.0000n {vdd} 75.1000n 0 85.0000n 0 85.1000n
+ {vdd} 95.0000n {vdd} 95.1000n 0 105.0000n 0 105.1000n {vdd} 115.0000n {vdd} 115.1000n 0 125.0000n
+ 0 125.1000n {vdd} 135.0000n {vdd} 135.1000n 0 145.0000n 0 145.1000n {vdd} 155.0000n {vdd}
+ 155.1000n 0 165.0000n 0 165.1000n {vdd} 175.0000n {vdd} 175.1000n 0 )
XDRV_din11 din11 din11_src vbench 0 sg13g2_inv_2
Vdin12 din12_src 0 pwl( 0 0 2.0000n {vdd} 25.0000n {vdd} 25.1000n 0 35.0000n 0 35.1000n {vdd}
+ 45.0000n {vdd} 45.1000n 0 55.0000n 0 55.1000n {vdd} 65.0000n {vdd} 65.1000n 0 75.0000n 0 75.1000n
+ {vdd} 85.0000n {vdd} 85.1000n 0 95.0000n 0 95.1000n {vdd} 105.0000n {vdd} 105.1000n 0 115.0000n 0
+ 115.1000n {vdd} 125.0000n {vdd} 125.1000n 0 135.0000n 0 135.1000n {vdd} 145.0000n {vdd} 145.1000n
+ 0 155.0000n 0 155.1000n {vdd} 165.0000n {vdd} 165.1000n 0 175.0000n 0 175.1000n {vdd} )
XDRV_din12 din12 din12_src vbench 0 sg13g2_inv_2
Vdin13 din13_src 0 pwl( 0 0 2.0000n {vdd} 35.0000n {vdd} 35.1000n 0 45.0000n 0 45.1000n {vdd}
+ 55.0000n {vdd} 55.1000n 0 65.0000n 0 65.1000n {vdd} 75.0000n {vdd} 75.1000n 0 85.0000n 0 85.1000n
+ {vdd} 95.0000n {vdd} 95.1000n 0 105.0000n 0 105.1000n {vdd} 115.0000n {vdd} 115.1000n 0 125.0000n
+ 0 125.1000n {vdd} 135.0000n {vdd} 135.1000n 0 145.0000n 0 145.1000n {vdd} 155.0000n {vdd}
+ 155.1000n 0 165.0000n 0 165.1000n {vdd} 175.0000n {vdd} 175.1000n 0 )
XDRV_din13 din13 din13_src vbench 0 sg13g2_inv_2
Vdin14 din14_src 0 pwl( 0 0 2.0000n {vdd} 25.0000n {vdd} 25.1000n 0 35.0000n 0 35.1000n {vdd}
+ 45.0000n {vdd} 45.1000n 0 55.0000n 0 55.1000n {vdd} 65.0000n {vdd} 65.1000n 0 75.0000n 0 75.1000n
+ {vdd} 85.0000n {vdd} 85.1000n 0 95.0000n 0 95.1000n {vdd} 105.0000n {vdd} 105.1000n 0 115.0000n 0
+ 115.1000n {vdd} 125.0000n {vdd} 125.1000n 0 135.0000n 0 135.1000n {vdd} 145.0000n {vdd} 145.1000n
+ 0 155.0000n 0 155.1000n {vdd} 165.0000n {vdd} 165.1000n 0 175.0000n 0 175.1000n {vdd} )
XDRV_din14 din14 din14_src vbench 0 sg13g2_inv_2
Vdin15 din15_src 0 pwl( 0 0 2.0000n {vdd} 35.0000n {vdd} 35.1000n 0 45.0000n 0 45.1000n {vdd}
+ 55.0000n {vdd} 55.1000n 0 65.0000n 0 65.1000n {vdd} 75.0000n {vdd} 75.1000n 0 85.0000n 0 85.1000n
+ {vdd} 95.0000n {vdd} 95.1000n 0 105.0000n 0 105.1000n {vdd} 115.0000n {vdd} 115.1000n 0 125.0000n
+ 0 125.1000n {vdd} 135.0000n {vdd} 135.1000n 0 145.0000n 0 145.1000n {vdd} 155.0000n {vdd}
+ 155.1000n 0 165.0000n 0 165.1000n {vdd} 175.0000n {vdd} 175.1000n 0 )
XDRV_din15 din15 din15_src vbench 0 sg13g2_inv_2
Vsleep sleep_src 0 pwl( 0 {vdd} 400.0000n {vdd} 400.1000n 0 )
XDRV_sleep sleep sleep_src vbench 0 sg13g2_inv_2
Vpace400 pace400 0 pwl( 400.0000n 0 400.1000n 1m 400.2000n 0 400.3000n 1m 400.4000n 0 400.5000n 1m
+ 400.6000n 0 400.7000n 1m 400.8000n 0 400.9000n 1m 401.0000n 0 401.1000n 1m 401.2000n 0
+ 401.3000n 1m 401.4000n 0 401.5000n 1m 401.6000n 0 401.7000n 1m 401.8000n 0 401.9000n 1m
+ 402.0000n 0 402.1000n 1m 402.2000n 0 402.3000n 1m 402.4000n 0 402.5000n 1m 402.6000n 0
+ 402.7000n 1m 402.8000n 0 402.9000n 1m 403.0000n 0 403.1000n 1m 403.2000n 0 403.3000n 1m
+ 403.4000n 0 403.5000n 1m 403.6000n 0 403.7000n 1m 403.8000n 0 403.9000n 1m 404.0000n 0
+ 404.1000n 1m 404.2000n 0 404.3000n 1m 404.4000n 0 404.5000n 1m 404.6000n 0 404.7000n 1m
+ 404.8000n 0 404.9000n 1m 405.0000n 0 405.1000n 1m 405.2000n 0 405.3000n 1m 405.4000n 0
+ 405.5000n 1m 405.6000n 0 405.7000n 1m 405.8000n 0 405.9000n 1m 406.0000n 0 406.1000n 1m
+ 406.2000n 0 406.3000n 1m 406.4000n 0 406.5000n 1m 406.6000n 0 406.7000n 1m 406.8000n 0
+ 406.9000n 1m 407.0000n 0 407.1000n 1m 407.2000n 0 407.3000n 1m 407.4000n 0 407.5000n 1m
+ 407.6000n 0 407.7000n 1m 407.8000n 0 407.9000n 1m 408.0000n 0 408.1000n 1m 408.2000n 0
+ 408.3000n 1m 408.4000n 0 408.5000n 1m 408.6000n 0 408.7000n 1m 408.8000n 0 408.9000n 1m
+ 409.0000n 0 409.1000n 1m 409.2000n 0 409.3000n 1m 409.4000n 0 409.5000n 1m 409.6000n 0
+ 409.7000n 1m 409.8000n 0 409.9000n 1m 410.0000n 0 410.1000n 1m 410.2000n 0 410.3000n 1m
+ 410.4000n 0 410.5000n 1m 410.6000n 0 410.7000n 1m 410.8000n 0 410.9000n 1m 411.0000n 0
+ 411.1000n 1m 411.2000n 0 411.3000n 1m 411.4000n 0 411.5000n 1m 411.6000n 0 411.7000n 1m
+ 411.8000n 0 411.9000n 1m 412.0000n 0 412.1000n 1m 412.2000n 0 412.3000n 1m 412.4000n 0
+ 412.5000n 1m 412.6000n 0 412.7000n 1m 412.8000n 0 412.9000n 1m 413.0000n 0 413.1000n 1m
+ 413.2000n 0 413.3000n 1m 413.4000n 0 413.5000n 1m 413.6000n 0 413.7000n 1m 413.8000n 0
+ 413.9000n 1m 414.0000n 0 414.1000n 1m 414.2000n 0 414.3000n 1m 414.4000n 0 414.5000n 1m
+ 414.6000n 0 414.7000n 1m 414.8000n 0 414.9000n 1m 415.0000n 0 415.1000n 1m 415.2000n 0
+ 415.3000n 1m 415.4000n 0 415.5000n 1m 415.6000n 0 415.7000n 1m 415.8000n 0 415.9000n 1m
+ 416.0000n 0 416.1000n 1m 416.2000n 0 416.3000n 1m 416.4000n 0 416.5000n 1m 416.6000n 0
+ 416.7000n 1m 416.8000n 0 416.9000n 1m 417.0000n 0 417.1000n 1m 417.2000n 0 417.3000n 1m
+ 417.4000n 0 417.5000n 1m 417.6000n 0 417.7000n 1m 417.8000n 0 417.9000n 1m 418.0000n 0
+ 418.1000n 1m 418.2000n 0 418.3000n 1m 418.4000n 0 418.5000n 1m 418.6000n 0 418.7000n 1m
+ 418.8000n 0 418.9000n 1m 419.0000n 0 419.1000n 1m 419.2000n 0 419.3000n 1m 419.4000n 0
+ 419.5000n 1m 419.6000n 0 419.7000n 1m 419.8000n 0 419.9000n 1m 420.0000n 0 )
Rpace400 pace400 0 1k
XLOAD_dout0 dout0_load dout0 vbench 0 sg13g2_inv_1
CW_dout0 dout0 0 10f
XLOAD_dout1 dout1_load dout1 vbench 0 sg13g2_inv_1
CW_dout1 dout1 0 10f
XLOAD_dout2 dout2_load dout2 vbench 0 sg13g2_inv_1
CW_dout2 dout2 0 10f
XLOAD_dout3 dout3_load dout3 vbench 0 sg13g2_inv_1
CW_dout3 dout3 0 10f
XLOAD_dout4 dout4_load dout4 vbench 0 sg13g2_inv_1
CW_dout4 dout4 0 10f
XLOAD_dout5 dout5_load dout5 vbench 0 sg13g2_inv_1
CW_dout5 dout5 0 10f
XLOAD_dout6 dout6_load dout6 vbench 0 sg13g2_inv_1
CW_dout6 dout6 0 10f
XLOAD_dout7 dout7_load dout7 vbench 0 sg13g2_inv_1
CW_dout7 dout7 0 10f
XLOAD_dout8 dout8_load dout8 vbench 0 sg13g2_inv_1
CW_dout8 dout8 0 10f
XLOAD_dout9 dout9_load dout9 vbench 0 sg13g2_inv_1
CW_dout9 dout9 0 10f
XLOAD_dout10 dout10_load dout10 vbench 0 sg13g2_inv_1
CW_dout10 dout10 0 10f
XLOAD_dout11 dout11_load dout11 vbench 0 sg13g2_inv_1
CW_dout11 dout11 0 10f
XLOAD_dout12 dout12_load dout12 vbench 0 sg13g2_inv_1
CW_dout12 dout12 0 10f
XLOAD_dout13 dout13_load dout13 vbench 0 sg13g2_inv_1
CW_dout13 dout13 0 10f
XLOAD_dout14 dout14_load dout14 vbench 0 sg13g2_inv_1
CW_dout14 dout14 0 10f
XLOAD_dout15 dout15_load dout15 vbench 0 sg13g2_inv_1
CW_dout15 dout15 0 10f
.option method=gear reltol=1e-3 klu
.tran 10p 24400.0000n 0 100.0000n
.control
save i(vdd) v(xdut.vssa) v(xdut.vddp)
let supply = vdd
let vh = vdd/2
let vlow = vdd/10
let high = 0.8*vdd
let low = 0.2*vdd
run
meas tran idle_avg avg i(vdd) from=300.0000n to=400.0000n
meas tran standby_avg avg i(vdd) from=22400.0000n to=24400.0000n
meas tran vssa_sleep find v(xdut.vssa) at=24399.0000n
meas tran vddp_sleep find v(xdut.vddp) at=24399.0000n
meas tran vssa_before find v(xdut.vssa) at=22400.0000n
meas tran vddp_before find v(xdut.vddp) at=22400.0000n
let vssa_drift_mv = (vssa_sleep - vssa_before)*1000
let vddp_drift_mv = (vddp_sleep - vddp_before)*1000
echo "vssa_drift_mv = $&vssa_drift_mv"
echo "vddp_drift_mv = $&vddp_drift_mv"
let idle_ua = -idle_avg*1e6
let standby_ua = -standby_avg*1e6
echo "idle_ua = $&idle_ua"
echo "standby_ua = $&standby_ua"
echo "vssa_sleep_v = $&vssa_sleep"
echo "vddp_sleep_v = $&vddp_sleep"
.endc
.end
