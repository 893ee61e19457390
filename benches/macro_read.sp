macro_read: far and near word, each value after a write and after a read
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
+ 110.0500n 0 114.9500n 0 115.0500n {vdd} 119.9500n {vdd} 120.0500n 0 124.9500n 0 125.0500n {vdd} )
XDRV_clk clk clk_src vbench 0 sg13g2_inv_2
Vrden rden_src 0 pwl( 0 0 2.0000n {vdd} 45.0000n {vdd} 45.1000n 0 65.0000n 0 65.1000n {vdd} 85.0000n
+ {vdd} 85.1000n 0 105.0000n 0 105.1000n {vdd} 115.0000n {vdd} 115.1000n 0 )
XDRV_rden rden rden_src vbench 0 sg13g2_inv_2
Vwren wren_src 0 pwl( 0 0 2.0000n {vdd} 25.0000n {vdd} 25.1000n 0 45.0000n 0 45.1000n {vdd} 65.0000n
+ {vdd} 65.1000n 0 85.0000n 0 85.1000n {vdd} 105.0000n {vdd} 105.1000n 0 115.0000n 0 115.1000n {vdd} )
XDRV_wren wren wren_src vbench 0 sg13g2_inv_2
Vaddr0 addr0_src 0 pwl( 0 0 2.0000n {vdd} 25.0000n {vdd} 25.1000n 0 35.0000n 0 35.1000n {vdd}
+ 45.0000n {vdd} 45.1000n 0 55.0000n 0 55.1000n {vdd} 65.0000n {vdd} 65.1000n 0 75.0000n 0 75.1000n
+ {vdd} 95.0000n {vdd} 95.1000n 0 )
XDRV_addr0 addr0 addr0_src vbench 0 sg13g2_inv_2
Vaddr1 addr1_src 0 pwl( 0 0 2.0000n {vdd} 25.0000n {vdd} 25.1000n 0 35.0000n 0 35.1000n {vdd}
+ 45.0000n {vdd} 45.1000n 0 55.0000n 0 55.1000n {vdd} 65.0000n {vdd} 65.1000n 0 75.0000n 0 75.1000n
+ {vdd} 95.0000n {vdd} 95.1000n 0 )
XDRV_addr1 addr1 addr1_src vbench 0 sg13g2_inv_2
Vaddr2 addr2_src 0 pwl( 0 0 2.0000n {vdd} 25.0000n {vdd} 25.1000n 0 35.0000n 0 35.1000n {vdd}
+ 45.0000n {vdd} 45.1000n 0 55.0000n 0 55.1000n {vdd} 65.0000n {vdd} 65.1000n 0 75.0000n 0 75.1000n
+ {vdd} 95.0000n {vdd} 95.1000n 0 )
XDRV_addr2 addr2 addr2_src vbench 0 sg13g2_inv_2
Vaddr3 addr3_src 0 pwl( 0 0 2.0000n {vdd} 25.0000n {vdd} 25.1000n 0 35.0000n 0 35.1000n {vdd}
+ 45.0000n {vdd} 45.1000n 0 55.0000n 0 55.1000n {vdd} 65.0000n {vdd} 65.1000n 0 75.0000n 0 75.1000n
+ {vdd} 95.0000n {vdd} 95.1000n 0 )
XDRV_addr3 addr3 addr3_src vbench 0 sg13g2_inv_2
Vdin0 din0_src 0 pwl( 0 0 2.0000n {vdd} 25.0000n {vdd} 25.1000n 0 35.0000n 0 35.1000n {vdd} 45.0000n
+ {vdd} 45.1000n 0 55.0000n 0 55.1000n {vdd} 75.0000n {vdd} 75.1000n 0 95.0000n 0 95.1000n {vdd}
+ 105.0000n {vdd} 105.1000n 0 )
XDRV_din0 din0 din0_src vbench 0 sg13g2_inv_2
Vdin1 din1_src 0 pwl( 0 0 2.0000n {vdd} 35.0000n {vdd} 35.1000n 0 45.0000n 0 45.1000n {vdd} 55.0000n
+ {vdd} 55.1000n 0 75.0000n 0 75.1000n {vdd} 95.0000n {vdd} 95.1000n 0 105.0000n 0 105.1000n {vdd} )
XDRV_din1 din1 din1_src vbench 0 sg13g2_inv_2
Vdin2 din2_src 0 pwl( 0 0 2.0000n {vdd} 25.0000n {vdd} 25.1000n 0 35.0000n 0 35.1000n {vdd} 45.0000n
+ {vdd} 45.1000n 0 55.0000n 0 55.1000n {vdd} 75.0000n {vdd} 75.1000n 0 95.0000n 0 95.1000n {vdd}
+ 105.0000n {vdd} 105.1000n 0 )
XDRV_din2 din2 din2_src vbench 0 sg13g2_inv_2
Vdin3 din3_src 0 pwl( 0 0 2.0000n {vdd} 35.0000n {vdd} 35.1000n 0 45.0000n 0 45.1000n {vdd} 55.0000n
+ {vdd} 55.1000n 0 75.0000n 0 75.1000n {vdd} 95.0000n {vdd} 95.1000n 0 105.0000n 0 105.1000n {vdd} )
XDRV_din3 din3 din3_src vbench 0 sg13g2_inv_2
Vdin4 din4_src 0 pwl( 0 0 2.0000n {vdd} 25.0000n {vdd} 25.1000n 0 35.0000n 0 35.1000n {vdd} 45.0000n
+ {vdd} 45.1000n 0 55.0000n 0 55.1000n {vdd} 75.0000n {vdd} 75.1000n 0 95.0000n 0 95.1000n {vdd}
+ 105.0000n {vdd} 105.1000n 0 )
XDRV_din4 din4 din4_src vbench 0 sg13g2_inv_2
Vdin5 din5_src 0 pwl( 0 0 2.0000n {vdd} 35.0000n {vdd} 35.1000n 0 45.0000n 0 45.1000n {vdd} 55.0000n
+ {vdd} 55.1000n 0 75.0000n 0 75.1000n {vdd} 95.0000n {vdd} 95.1000n 0 105.0000n 0 105.1000n {vdd} )
XDRV_din5 din5 din5_src vbench 0 sg13g2_inv_2
Vdin6 din6_src 0 pwl( 0 0 2.0000n {vdd} 25.0000n {vdd} 25.1000n 0 35.0000n 0 35.1000n {vdd} 45.0000n
+ {vdd} 45.1000n 0 55.0000n 0 55.1000n {vdd} 75.0000n {vdd} 75.1000n 0 95.0000n 0 95.1000n {vdd}
+ 105.0000n {vdd} 105.1000n 0 )
XDRV_din6 din6 din6_src vbench 0 sg13g2_inv_2
Vdin7 din7_src 0 pwl( 0 0 2.0000n {vdd} 35.0000n {vdd} 35.1000n 0 45.0000n 0 45.1000n {vdd} 55.0000n
+ {vdd} 55.1000n 0 75.0000n 0 75.1000n {vdd} 95.0000n {vdd} 95.1000n 0 105.0000n 0 105.1000n {vdd} )
XDRV_din7 din7 din7_src vbench 0 sg13g2_inv_2
Vdin8 din8_src 0 pwl( 0 0 2.0000n {vdd} 25.0000n {vdd} 25.1000n 0 35.0000n 0 35.1000n {vdd} 45.0000n
+ {vdd} 45.1000n 0 55.0000n 0 55.1000n {vdd} 75.0000n {vdd} 75.1000n 0 95.0000n 0 95.1000n {vdd}
+ 105.0000n {vdd} 105.1000n 0 )
XDRV_din8 din8 din8_src vbench 0 sg13g2_inv_2
Vdin9 din9_src 0 pwl( 0 0 2.0000n {vdd} 35.0000n {vdd} 35.1000n 0 45.0000n 0 45.1000n {vdd} 55.0000n
+ {vdd} 55.1000n 0 75.0000n 0 75.1000n {vdd} 95.0000n {vdd} 95.1000n 0 105.0000n 0 105.1000n {vdd} )
XDRV_din9 din9 din9_src vbench 0 sg13g2_inv_2
Vdin10 din10_src 0 pwl( 0 0 2.0000n {vdd} 25.0000n {vdd} 25.1000n 0 35.0000n 0 35.1000n {vdd}
+ 45.0000n {vdd} 45.1000n 0 55.0000n 0 55.1000n {vdd} 75.0000n {vdd} 75.1000n 0 95.0000n 0 95.1000n
+ {vdd} 105.0000n {vdd} 105.1000n 0 )
XDRV_din10 din10 din10_src vbench 0 sg13g2_inv_2
Vdin11 din11_src 0 pwl( 0 0 2.0000n {vdd} 35.0000n {vdd} 35.1000n 0 45.0000n 0 45.1000n {vdd}
+ 55.0000n {vdd} 55.1000n 0 75.0000n 0 75.1000n {vdd} 95.0000n {vdd} 95.1000n 0 105.0000n 0
+ 105.1000n {vdd} )
XDRV_din11 din11 din11_src vbench 0 sg13g2_inv_2
Vdin12 din12_src 0 pwl( 0 0 2.0000n {vdd} 25.0000n {vdd} 25.1000n 0 35.0000n 0 35.1000n {vdd}
+ 45.0000n {vdd} 45.1000n 0 55.0000n 0 55.1000n {vdd} 75.0000n {vdd} 75.1000n 0 95.0000n 0 95.1000n
+ {vdd} 105.0000n {vdd} 105.1000n 0 )
XDRV_din12 din12 din12_src vbench 0 sg13g2_inv_2
Vdin13 din13_src 0 pwl( 0 0 2.0000n {vdd} 35.0000n {vdd} 35.1000n 0 45.0000n 0 45.1000n {vdd}
+ 55.0000n {vdd} 55.1000n 0 75.0000n 0 75.1000n {vdd} 95.0000n {vdd} 95.1000n 0 105.0000n 0
+ 105.1000n {vdd} )
XDRV_din13 din13 din13_src vbench 0 sg13g2_inv_2
Vdin14 din14_src 0 pwl( 0 0 2.0000n {vdd} 25.0000n {vdd} 25.1000n 0 35.0000n 0 35.1000n {vdd}
+ 45.0000n {vdd} 45.1000n 0 55.0000n 0 55.1000n {vdd} 75.0000n {vdd} 75.1000n 0 95.0000n 0 95.1000n
+ {vdd} 105.0000n {vdd} 105.1000n 0 )
XDRV_din14 din14 din14_src vbench 0 sg13g2_inv_2
Vdin15 din15_src 0 pwl( 0 0 2.0000n {vdd} 35.0000n {vdd} 35.1000n 0 45.0000n 0 45.1000n {vdd}
+ 55.0000n {vdd} 55.1000n 0 75.0000n 0 75.1000n {vdd} 95.0000n {vdd} 95.1000n 0 105.0000n 0
+ 105.1000n {vdd} )
XDRV_din15 din15 din15_src vbench 0 sg13g2_inv_2
Vsleep sleep 0 0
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
.tran 10p 130.0000n 0 0.5000n
.control
save v(clk) v(xdut.stb) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(xdut.xcol0.xl_q)
+ v(xdut.xcol0.xl_qb) v(xdut.xcol1.xl_q) v(xdut.xcol1.xl_qb) v(xdut.xcol2.xl_q) v(xdut.xcol2.xl_qb)
+ v(xdut.xcol3.xl_q) v(xdut.xcol3.xl_qb) v(xdut.xcol4.xl_q) v(xdut.xcol4.xl_qb) v(xdut.xcol5.xl_q)
+ v(xdut.xcol5.xl_qb) v(xdut.xcol6.xl_q) v(xdut.xcol6.xl_qb) v(xdut.xcol7.xl_q) v(xdut.xcol7.xl_qb)
+ v(xdut.xcol8.xl_q) v(xdut.xcol8.xl_qb) v(xdut.xcol9.xl_q) v(xdut.xcol9.xl_qb) v(xdut.xcol10.xl_q)
+ v(xdut.xcol10.xl_qb) v(xdut.xcol11.xl_q) v(xdut.xcol11.xl_qb) v(xdut.xcol12.xl_q)
+ v(xdut.xcol12.xl_qb) v(xdut.xcol13.xl_q) v(xdut.xcol13.xl_qb) v(xdut.xcol14.xl_q)
+ v(xdut.xcol14.xl_qb) v(xdut.xcol15.xl_q) v(xdut.xcol15.xl_qb)
let supply = vdd
let vh = vdd/2
let vlow = vdd/10
let high = 0.8*vdd
let low = 0.2*vdd
run
let latch0 = v(xdut.xcol0.xl_q) - v(xdut.xcol0.xl_qb)
let latch1 = v(xdut.xcol1.xl_q) - v(xdut.xcol1.xl_qb)
let latch2 = v(xdut.xcol2.xl_q) - v(xdut.xcol2.xl_qb)
let latch3 = v(xdut.xcol3.xl_q) - v(xdut.xcol3.xl_qb)
let latch4 = v(xdut.xcol4.xl_q) - v(xdut.xcol4.xl_qb)
let latch5 = v(xdut.xcol5.xl_q) - v(xdut.xcol5.xl_qb)
let latch6 = v(xdut.xcol6.xl_q) - v(xdut.xcol6.xl_qb)
let latch7 = v(xdut.xcol7.xl_q) - v(xdut.xcol7.xl_qb)
let latch8 = v(xdut.xcol8.xl_q) - v(xdut.xcol8.xl_qb)
let latch9 = v(xdut.xcol9.xl_q) - v(xdut.xcol9.xl_qb)
let latch10 = v(xdut.xcol10.xl_q) - v(xdut.xcol10.xl_qb)
let latch11 = v(xdut.xcol11.xl_q) - v(xdut.xcol11.xl_qb)
let latch12 = v(xdut.xcol12.xl_q) - v(xdut.xcol12.xl_qb)
let latch13 = v(xdut.xcol13.xl_q) - v(xdut.xcol13.xl_qb)
let latch14 = v(xdut.xcol14.xl_q) - v(xdut.xcol14.xl_qb)
let latch15 = v(xdut.xcol15.xl_q) - v(xdut.xcol15.xl_qb)
set wr_singlescale
set wr_vecnames
option numdgt=5
wrdata macro_read.dat v(clk) v(xdut.stb) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5)
+ v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ latch0 latch1 latch2 latch3 latch4 latch5 latch6 latch7 latch8 latch9 latch10 latch11 latch12
+ latch13 latch14 latch15
.endc
.end
