retention: the checkerboard's column and its complement kept through sleep at each clock level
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
+ 0 164.9500n 0 165.0500n {vdd} 169.9500n {vdd} 170.0500n 0 174.9500n 0 175.0500n {vdd} 179.9500n
+ {vdd} 180.0500n 0 184.9500n 0 185.0500n {vdd} 2189.9500n {vdd} 2190.0500n 0 2194.9500n 0
+ 2195.0500n {vdd} 2199.9500n {vdd} 2200.0500n 0 2204.9500n 0 2205.0500n {vdd} 2209.9500n {vdd}
+ 2210.0500n 0 2214.9500n 0 2215.0500n {vdd} 2219.9500n {vdd} 2220.0500n 0 2224.9500n 0 2225.0500n
+ {vdd} 2229.9500n {vdd} 2230.0500n 0 2234.9500n 0 2235.0500n {vdd} 2239.9500n {vdd} 2240.0500n 0
+ 2244.9500n 0 2245.0500n {vdd} 2249.9500n {vdd} 2250.0500n 0 2254.9500n 0 2255.0500n {vdd}
+ 2259.9500n {vdd} 2260.0500n 0 2264.9500n 0 2265.0500n {vdd} 2269.9500n {vdd} 2270.0500n 0
+ 2274.9500n 0 2275.0500n {vdd} 2279.9500n {vdd} 2280.0500n 0 2284.9500n 0 2285.0500n {vdd}
+ 2289.9500n {vdd} 2290.0500n 0 2294.9500n 0 2295.0500n {vdd} 2299.9500n {vdd} 2300.0500n 0
+ 2304.9500n 0 2305.0500n {vdd} 2309.9500n {vdd} 2310.0500n 0 2314.9500n 0 2315.0500n {vdd}
+ 2319.9500n {vdd} 2320.0500n 0 2324.9500n 0 2325.0500n {vdd} 2329.9500n {vdd} 2330.0500n 0
+ 2334.9500n 0 2335.0500n {vdd} 2339.9500n {vdd} 2340.0500n 0 2344.9500n 0 2345.0500n {vdd}
+ 2349.9500n {vdd} 2350.0500n 0 2354.9500n 0 2355.0500n {vdd} 2359.9500n {vdd} 2360.0500n 0
+ 2364.9500n 0 2365.0500n {vdd} 2369.9500n {vdd} 2370.0500n 0 2374.9500n 0 2375.0500n {vdd}
+ 2379.9500n {vdd} 2380.0500n 0 2384.9500n 0 2385.0500n {vdd} 2389.9500n {vdd} 2390.0500n 0
+ 2394.9500n 0 2395.0500n {vdd} 2399.9500n {vdd} 2400.0500n 0 2404.9500n 0 2405.0500n {vdd}
+ 2409.9500n {vdd} 2410.0500n 0 2414.9500n 0 2415.0500n {vdd} 2419.9500n {vdd} 2420.0500n 0
+ 2424.9500n 0 2425.0500n {vdd} 2429.9500n {vdd} 2430.0500n 0 2434.9500n 0 2435.0500n {vdd}
+ 2439.9500n {vdd} 2440.0500n 0 2444.9500n 0 2445.0500n {vdd} 2449.9500n {vdd} 2450.0500n 0
+ 2454.9500n 0 2455.0500n {vdd} 2459.9500n {vdd} 2460.0500n 0 2464.9500n 0 2465.0500n {vdd}
+ 2469.9500n {vdd} 2470.0500n 0 2474.9500n 0 2475.0500n {vdd} 2479.9500n {vdd} 2480.0500n 0
+ 2484.9500n 0 2485.0500n {vdd} 2489.9500n {vdd} 2490.0500n 0 2494.9500n 0 2495.0500n {vdd}
+ 2499.9500n {vdd} 2500.0500n 0 2504.9500n 0 2505.0500n {vdd} 2509.9500n {vdd} 2510.0500n 0
+ 4504.9500n 0 4505.0500n {vdd} 4509.9500n {vdd} 4510.0500n 0 4514.9500n 0 4515.0500n {vdd}
+ 4519.9500n {vdd} 4520.0500n 0 4524.9500n 0 4525.0500n {vdd} 4529.9500n {vdd} 4530.0500n 0
+ 4534.9500n 0 4535.0500n {vdd} 4539.9500n {vdd} 4540.0500n 0 4544.9500n 0 4545.0500n {vdd}
+ 4549.9500n {vdd} 4550.0500n 0 4554.9500n 0 4555.0500n {vdd} 4559.9500n {vdd} 4560.0500n 0
+ 4564.9500n 0 4565.0500n {vdd} 4569.9500n {vdd} 4570.0500n 0 4574.9500n 0 4575.0500n {vdd}
+ 4579.9500n {vdd} 4580.0500n 0 4584.9500n 0 4585.0500n {vdd} 4589.9500n {vdd} 4590.0500n 0
+ 4594.9500n 0 4595.0500n {vdd} 4599.9500n {vdd} 4600.0500n 0 4604.9500n 0 4605.0500n {vdd}
+ 4609.9500n {vdd} 4610.0500n 0 4614.9500n 0 4615.0500n {vdd} 4619.9500n {vdd} 4620.0500n 0
+ 4624.9500n 0 4625.0500n {vdd} 4629.9500n {vdd} 4630.0500n 0 4634.9500n 0 4635.0500n {vdd}
+ 4639.9500n {vdd} 4640.0500n 0 4644.9500n 0 4645.0500n {vdd} 4649.9500n {vdd} 4650.0500n 0
+ 4654.9500n 0 4655.0500n {vdd} 4659.9500n {vdd} 4660.0500n 0 4664.9500n 0 4665.0500n {vdd} )
XDRV_clk clk clk_src vbench 0 sg13g2_inv_2
Vrden rden_src 0 pwl( 0 0 2.0000n {vdd} 2185.0000n {vdd} 2185.1000n 0 2345.0000n 0 2345.1000n {vdd}
+ 4505.0000n {vdd} 4505.1000n 0 )
XDRV_rden rden rden_src vbench 0 sg13g2_inv_2
Vwren wren_src 0 pwl( 0 0 2.0000n {vdd} 25.0000n {vdd} 25.1000n 0 185.0000n 0 185.1000n {vdd}
+ 2345.0000n {vdd} 2345.1000n 0 2505.0000n 0 2505.1000n {vdd} )
XDRV_wren wren wren_src vbench 0 sg13g2_inv_2
Vaddr0 addr0_src 0 pwl( 0 0 2.0000n {vdd} 35.0000n {vdd} 35.1000n 0 45.0000n 0 45.1000n {vdd}
+ 55.0000n {vdd} 55.1000n 0 65.0000n 0 65.1000n {vdd} 75.0000n {vdd} 75.1000n 0 85.0000n 0 85.1000n
+ {vdd} 95.0000n {vdd} 95.1000n 0 105.0000n 0 105.1000n {vdd} 115.0000n {vdd} 115.1000n 0 125.0000n
+ 0 125.1000n {vdd} 135.0000n {vdd} 135.1000n 0 145.0000n 0 145.1000n {vdd} 155.0000n {vdd}
+ 155.1000n 0 165.0000n 0 165.1000n {vdd} 175.0000n {vdd} 175.1000n 0 185.0000n 0 185.1000n {vdd}
+ 2195.0000n {vdd} 2195.1000n 0 2205.0000n 0 2205.1000n {vdd} 2215.0000n {vdd} 2215.1000n 0
+ 2225.0000n 0 2225.1000n {vdd} 2235.0000n {vdd} 2235.1000n 0 2245.0000n 0 2245.1000n {vdd}
+ 2255.0000n {vdd} 2255.1000n 0 2265.0000n 0 2265.1000n {vdd} 2275.0000n {vdd} 2275.1000n 0
+ 2285.0000n 0 2285.1000n {vdd} 2295.0000n {vdd} 2295.1000n 0 2305.0000n 0 2305.1000n {vdd}
+ 2315.0000n {vdd} 2315.1000n 0 2325.0000n 0 2325.1000n {vdd} 2335.0000n {vdd} 2335.1000n 0
+ 2345.0000n 0 2345.1000n {vdd} 2355.0000n {vdd} 2355.1000n 0 2365.0000n 0 2365.1000n {vdd}
+ 2375.0000n {vdd} 2375.1000n 0 2385.0000n 0 2385.1000n {vdd} 2395.0000n {vdd} 2395.1000n 0
+ 2405.0000n 0 2405.1000n {vdd} 2415.0000n {vdd} 2415.1000n 0 2425.0000n 0 2425.1000n {vdd}
+ 2435.0000n {vdd} 2435.1000n 0 2445.0000n 0 2445.1000n {vdd} 2455.0000n {vdd} 2455.1000n 0
+ 2465.0000n 0 2465.1000n {vdd} 2475.0000n {vdd} 2475.1000n 0 2485.0000n 0 2485.1000n {vdd}
+ 2495.0000n {vdd} 2495.1000n 0 2505.0000n 0 2505.1000n {vdd} 4515.0000n {vdd} 4515.1000n 0
+ 4525.0000n 0 4525.1000n {vdd} 4535.0000n {vdd} 4535.1000n 0 4545.0000n 0 4545.1000n {vdd}
+ 4555.0000n {vdd} 4555.1000n 0 4565.0000n 0 4565.1000n {vdd} 4575.0000n {vdd} 4575.1000n 0
+ 4585.0000n 0 4585.1000n {vdd} 4595.0000n {vdd} 4595.1000n 0 4605.0000n 0 4605.1000n {vdd}
+ 4615.0000n {vdd} 4615.1000n 0 4625.0000n 0 4625.1000n {vdd} 4635.0000n {vdd} 4635.1000n 0
+ 4645.0000n 0 4645.1000n {vdd} 4655.0000n {vdd} 4655.1000n 0 )
XDRV_addr0 addr0 addr0_src vbench 0 sg13g2_inv_2
Vaddr1 addr1_src 0 pwl( 0 0 2.0000n {vdd} 45.0000n {vdd} 45.1000n 0 65.0000n 0 65.1000n {vdd}
+ 85.0000n {vdd} 85.1000n 0 105.0000n 0 105.1000n {vdd} 125.0000n {vdd} 125.1000n 0 145.0000n 0
+ 145.1000n {vdd} 165.0000n {vdd} 165.1000n 0 185.0000n 0 185.1000n {vdd} 2205.0000n {vdd}
+ 2205.1000n 0 2225.0000n 0 2225.1000n {vdd} 2245.0000n {vdd} 2245.1000n 0 2265.0000n 0 2265.1000n
+ {vdd} 2285.0000n {vdd} 2285.1000n 0 2305.0000n 0 2305.1000n {vdd} 2325.0000n {vdd} 2325.1000n 0
+ 2345.0000n 0 2345.1000n {vdd} 2365.0000n {vdd} 2365.1000n 0 2385.0000n 0 2385.1000n {vdd}
+ 2405.0000n {vdd} 2405.1000n 0 2425.0000n 0 2425.1000n {vdd} 2445.0000n {vdd} 2445.1000n 0
+ 2465.0000n 0 2465.1000n {vdd} 2485.0000n {vdd} 2485.1000n 0 2505.0000n 0 2505.1000n {vdd}
+ 4525.0000n {vdd} 4525.1000n 0 4545.0000n 0 4545.1000n {vdd} 4565.0000n {vdd} 4565.1000n 0
+ 4585.0000n 0 4585.1000n {vdd} 4605.0000n {vdd} 4605.1000n 0 4625.0000n 0 4625.1000n {vdd}
+ 4645.0000n {vdd} 4645.1000n 0 )
XDRV_addr1 addr1 addr1_src vbench 0 sg13g2_inv_2
Vaddr2 addr2_src 0 pwl( 0 0 2.0000n {vdd} 65.0000n {vdd} 65.1000n 0 105.0000n 0 105.1000n {vdd}
+ 145.0000n {vdd} 145.1000n 0 185.0000n 0 185.1000n {vdd} 2225.0000n {vdd} 2225.1000n 0 2265.0000n 0
+ 2265.1000n {vdd} 2305.0000n {vdd} 2305.1000n 0 2345.0000n 0 2345.1000n {vdd} 2385.0000n {vdd}
+ 2385.1000n 0 2425.0000n 0 2425.1000n {vdd} 2465.0000n {vdd} 2465.1000n 0 2505.0000n 0 2505.1000n
+ {vdd} 4545.0000n {vdd} 4545.1000n 0 4585.0000n 0 4585.1000n {vdd} 4625.0000n {vdd} 4625.1000n 0 )
XDRV_addr2 addr2 addr2_src vbench 0 sg13g2_inv_2
Vaddr3 addr3_src 0 pwl( 0 0 2.0000n {vdd} 105.0000n {vdd} 105.1000n 0 185.0000n 0 185.1000n {vdd}
+ 2265.0000n {vdd} 2265.1000n 0 2345.0000n 0 2345.1000n {vdd} 2425.0000n {vdd} 2425.1000n 0
+ 2505.0000n 0 2505.1000n {vdd} 4585.0000n {vdd} 4585.1000n 0 )
XDRV_addr3 addr3 addr3_src vbench 0 sg13g2_inv_2
Vdin0 din0_src 0 pwl( 0 0 2.0000n {vdd} 25.0000n {vdd} 25.1000n 0 35.0000n 0 35.1000n {vdd} 45.0000n
+ {vdd} 45.1000n 0 55.0000n 0 55.1000n {vdd} 65.0000n {vdd} 65.1000n 0 75.0000n 0 75.1000n {vdd}
+ 85.0000n {vdd} 85.1000n 0 95.0000n 0 95.1000n {vdd} 105.0000n {vdd} 105.1000n 0 115.0000n 0
+ 115.1000n {vdd} 125.0000n {vdd} 125.1000n 0 135.0000n 0 135.1000n {vdd} 145.0000n {vdd} 145.1000n
+ 0 155.0000n 0 155.1000n {vdd} 165.0000n {vdd} 165.1000n 0 175.0000n 0 175.1000n {vdd} 2185.0000n
+ {vdd} 2185.1000n 0 2195.0000n 0 2195.1000n {vdd} 2205.0000n {vdd} 2205.1000n 0 2215.0000n 0
+ 2215.1000n {vdd} 2225.0000n {vdd} 2225.1000n 0 2235.0000n 0 2235.1000n {vdd} 2245.0000n {vdd}
+ 2245.1000n 0 2255.0000n 0 2255.1000n {vdd} 2265.0000n {vdd} 2265.1000n 0 2275.0000n 0 2275.1000n
+ {vdd} 2285.0000n {vdd} 2285.1000n 0 2295.0000n 0 2295.1000n {vdd} 2305.0000n {vdd} 2305.1000n 0
+ 2315.0000n 0 2315.1000n {vdd} 2325.0000n {vdd} 2325.1000n 0 2335.0000n 0 2335.1000n {vdd}
+ 2355.0000n {vdd} 2355.1000n 0 2365.0000n 0 2365.1000n {vdd} 2375.0000n {vdd} 2375.1000n 0
+ 2385.0000n 0 2385.1000n {vdd} 2395.0000n {vdd} 2395.1000n 0 2405.0000n 0 2405.1000n {vdd}
+ 2415.0000n {vdd} 2415.1000n 0 2425.0000n 0 2425.1000n {vdd} 2435.0000n {vdd} 2435.1000n 0
+ 2445.0000n 0 2445.1000n {vdd} 2455.0000n {vdd} 2455.1000n 0 2465.0000n 0 2465.1000n {vdd}
+ 2475.0000n {vdd} 2475.1000n 0 2485.0000n 0 2485.1000n {vdd} 2495.0000n {vdd} 2495.1000n 0
+ 2505.0000n 0 2505.1000n {vdd} 4515.0000n {vdd} 4515.1000n 0 4525.0000n 0 4525.1000n {vdd}
+ 4535.0000n {vdd} 4535.1000n 0 4545.0000n 0 4545.1000n {vdd} 4555.0000n {vdd} 4555.1000n 0
+ 4565.0000n 0 4565.1000n {vdd} 4575.0000n {vdd} 4575.1000n 0 4585.0000n 0 4585.1000n {vdd}
+ 4595.0000n {vdd} 4595.1000n 0 4605.0000n 0 4605.1000n {vdd} 4615.0000n {vdd} 4615.1000n 0
+ 4625.0000n 0 4625.1000n {vdd} 4635.0000n {vdd} 4635.1000n 0 4645.0000n 0 4645.1000n {vdd}
+ 4655.0000n {vdd} 4655.1000n 0 )
XDRV_din0 din0 din0_src vbench 0 sg13g2_inv_2
Vsleep sleep_src 0 pwl( 0 {vdd} 192.0000n {vdd} 192.1000n 0 2185.0000n 0 2185.1000n {vdd} 2512.0000n
+ {vdd} 2512.1000n 0 4502.5000n 0 4502.6000n {vdd} )
XDRV_sleep sleep sleep_src vbench 0 sg13g2_inv_2
Vpace192 pace192 0 pwl( 192.0000n 0 192.1000n 1m 192.2000n 0 192.3000n 1m 192.4000n 0 192.5000n 1m
+ 192.6000n 0 192.7000n 1m 192.8000n 0 192.9000n 1m 193.0000n 0 193.1000n 1m 193.2000n 0
+ 193.3000n 1m 193.4000n 0 193.5000n 1m 193.6000n 0 193.7000n 1m 193.8000n 0 193.9000n 1m
+ 194.0000n 0 194.1000n 1m 194.2000n 0 194.3000n 1m 194.4000n 0 194.5000n 1m 194.6000n 0
+ 194.7000n 1m 194.8000n 0 194.9000n 1m 195.0000n 0 195.1000n 1m 195.2000n 0 195.3000n 1m
+ 195.4000n 0 195.5000n 1m 195.6000n 0 195.7000n 1m 195.8000n 0 195.9000n 1m 196.0000n 0
+ 196.1000n 1m 196.2000n 0 196.3000n 1m 196.4000n 0 196.5000n 1m 196.6000n 0 196.7000n 1m
+ 196.8000n 0 196.9000n 1m 197.0000n 0 197.1000n 1m 197.2000n 0 197.3000n 1m 197.4000n 0
+ 197.5000n 1m 197.6000n 0 197.7000n 1m 197.8000n 0 197.9000n 1m 198.0000n 0 198.1000n 1m
+ 198.2000n 0 198.3000n 1m 198.4000n 0 198.5000n 1m 198.6000n 0 198.7000n 1m 198.8000n 0
+ 198.9000n 1m 199.0000n 0 199.1000n 1m 199.2000n 0 199.3000n 1m 199.4000n 0 199.5000n 1m
+ 199.6000n 0 199.7000n 1m 199.8000n 0 199.9000n 1m 200.0000n 0 200.1000n 1m 200.2000n 0
+ 200.3000n 1m 200.4000n 0 200.5000n 1m 200.6000n 0 200.7000n 1m 200.8000n 0 200.9000n 1m
+ 201.0000n 0 201.1000n 1m 201.2000n 0 201.3000n 1m 201.4000n 0 201.5000n 1m 201.6000n 0
+ 201.7000n 1m 201.8000n 0 201.9000n 1m 202.0000n 0 202.1000n 1m 202.2000n 0 202.3000n 1m
+ 202.4000n 0 202.5000n 1m 202.6000n 0 202.7000n 1m 202.8000n 0 202.9000n 1m 203.0000n 0
+ 203.1000n 1m 203.2000n 0 203.3000n 1m 203.4000n 0 203.5000n 1m 203.6000n 0 203.7000n 1m
+ 203.8000n 0 203.9000n 1m 204.0000n 0 204.1000n 1m 204.2000n 0 204.3000n 1m 204.4000n 0
+ 204.5000n 1m 204.6000n 0 204.7000n 1m 204.8000n 0 204.9000n 1m 205.0000n 0 205.1000n 1m
+ 205.2000n 0 205.3000n 1m 205.4000n 0 205.5000n 1m 205.6000n 0 205.7000n 1m 205.8000n 0
+ 205.9000n 1m 206.0000n 0 206.1000n 1m 206.2000n 0 206.3000n 1m 206.4000n 0 206.5000n 1m
+ 206.6000n 0 206.7000n 1m 206.8000n 0 206.9000n 1m 207.0000n 0 207.1000n 1m 207.2000n 0
+ 207.3000n 1m 207.4000n 0 207.5000n 1m 207.6000n 0 207.7000n 1m 207.8000n 0 207.9000n 1m
+ 208.0000n 0 208.1000n 1m 208.2000n 0 208.3000n 1m 208.4000n 0 208.5000n 1m 208.6000n 0
+ 208.7000n 1m 208.8000n 0 208.9000n 1m 209.0000n 0 209.1000n 1m 209.2000n 0 209.3000n 1m
+ 209.4000n 0 209.5000n 1m 209.6000n 0 209.7000n 1m 209.8000n 0 209.9000n 1m 210.0000n 0
+ 210.1000n 1m 210.2000n 0 210.3000n 1m 210.4000n 0 210.5000n 1m 210.6000n 0 210.7000n 1m
+ 210.8000n 0 210.9000n 1m 211.0000n 0 211.1000n 1m 211.2000n 0 211.3000n 1m 211.4000n 0
+ 211.5000n 1m 211.6000n 0 211.7000n 1m 211.8000n 0 211.9000n 1m 212.0000n 0 2185.0000n 0
+ 2185.1000n 1m 2185.2000n 0 2185.3000n 1m 2185.4000n 0 2185.5000n 1m 2185.6000n 0 2185.7000n 1m
+ 2185.8000n 0 2185.9000n 1m 2186.0000n 0 2186.1000n 1m 2186.2000n 0 2186.3000n 1m 2186.4000n 0
+ 2186.5000n 1m 2186.6000n 0 2186.7000n 1m 2186.8000n 0 2186.9000n 1m 2187.0000n 0 2187.1000n 1m
+ 2187.2000n 0 2187.3000n 1m 2187.4000n 0 2187.5000n 1m 2187.6000n 0 2187.7000n 1m 2187.8000n 0
+ 2187.9000n 1m 2188.0000n 0 2188.1000n 1m 2188.2000n 0 2188.3000n 1m 2188.4000n 0 2188.5000n 1m
+ 2188.6000n 0 2188.7000n 1m 2188.8000n 0 2188.9000n 1m 2189.0000n 0 2189.1000n 1m 2189.2000n 0
+ 2189.3000n 1m 2189.4000n 0 2189.5000n 1m 2189.6000n 0 2189.7000n 1m 2189.8000n 0 2189.9000n 1m
+ 2190.0000n 0 2190.1000n 1m 2190.2000n 0 2190.3000n 1m 2190.4000n 0 2190.5000n 1m 2190.6000n 0
+ 2190.7000n 1m 2190.8000n 0 2190.9000n 1m 2191.0000n 0 2191.1000n 1m 2191.2000n 0 2191.3000n 1m
+ 2191.4000n 0 2191.5000n 1m 2191.6000n 0 2191.7000n 1m 2191.8000n 0 2191.9000n 1m 2192.0000n 0
+ 2192.1000n 1m 2192.2000n 0 2192.3000n 1m 2192.4000n 0 2192.5000n 1m 2192.6000n 0 2192.7000n 1m
+ 2192.8000n 0 2192.9000n 1m 2193.0000n 0 2193.1000n 1m 2193.2000n 0 2193.3000n 1m 2193.4000n 0
+ 2193.5000n 1m 2193.6000n 0 2193.7000n 1m 2193.8000n 0 2193.9000n 1m 2194.0000n 0 2194.1000n 1m
+ 2194.2000n 0 2194.3000n 1m 2194.4000n 0 2194.5000n 1m 2194.6000n 0 2194.7000n 1m 2194.8000n 0
+ 2194.9000n 1m 2195.0000n 0 2195.1000n 1m 2195.2000n 0 2195.3000n 1m 2195.4000n 0 2195.5000n 1m
+ 2195.6000n 0 2195.7000n 1m 2195.8000n 0 2195.9000n 1m 2196.0000n 0 2196.1000n 1m 2196.2000n 0
+ 2196.3000n 1m 2196.4000n 0 2196.5000n 1m 2196.6000n 0 2196.7000n 1m 2196.8000n 0 2196.9000n 1m
+ 2197.0000n 0 2197.1000n 1m 2197.2000n 0 2197.3000n 1m 2197.4000n 0 2197.5000n 1m 2197.6000n 0
+ 2197.7000n 1m 2197.8000n 0 2197.9000n 1m 2198.0000n 0 2198.1000n 1m 2198.2000n 0 2198.3000n 1m
+ 2198.4000n 0 2198.5000n 1m 2198.6000n 0 2198.7000n 1m 2198.8000n 0 2198.9000n 1m 2199.0000n 0
+ 2199.1000n 1m 2199.2000n 0 2199.3000n 1m 2199.4000n 0 2199.5000n 1m 2199.6000n 0 2199.7000n 1m
+ 2199.8000n 0 2199.9000n 1m 2200.0000n 0 2200.1000n 1m 2200.2000n 0 2200.3000n 1m 2200.4000n 0
+ 2200.5000n 1m 2200.6000n 0 2200.7000n 1m 2200.8000n 0 2200.9000n 1m 2201.0000n 0 2201.1000n 1m
+ 2201.2000n 0 2201.3000n 1m 2201.4000n 0 2201.5000n 1m 2201.6000n 0 2201.7000n 1m 2201.8000n 0
+ 2201.9000n 1m 2202.0000n 0 2202.1000n 1m 2202.2000n 0 2202.3000n 1m 2202.4000n 0 2202.5000n 1m
+ 2202.6000n 0 2202.7000n 1m 2202.8000n 0 2202.9000n 1m 2203.0000n 0 2203.1000n 1m 2203.2000n 0
+ 2203.3000n 1m 2203.4000n 0 2203.5000n 1m 2203.6000n 0 2203.7000n 1m 2203.8000n 0 2203.9000n 1m
+ 2204.0000n 0 2204.1000n 1m 2204.2000n 0 2204.3000n 1m 2204.4000n 0 2204.5000n 1m 2204.6000n 0
+ 2204.7000n 1m 2204.8000n 0 2204.9000n 1m 2205.0000n 0 2512.0000n 0 2512.1000n 1m 2512.2000n 0
+ 2512.3000n 1m 2512.4000n 0 2512.5000n 1m 2512.6000n 0 2512.7000n 1m 2512.8000n 0 2512.9000n 1m
+ 2513.0000n 0 2513.1000n 1m 2513.2000n 0 2513.3000n 1m 2513.4000n 0 2513.5000n 1m 2513.6000n 0
+ 2513.7000n 1m 2513.8000n 0 2513.9000n 1m 2514.0000n 0 2514.1000n 1m 2514.2000n 0 2514.3000n 1m
+ 2514.4000n 0 2514.5000n 1m 2514.6000n 0 2514.7000n 1m 2514.8000n 0 2514.9000n 1m 2515.0000n 0
+ 2515.1000n 1m 2515.2000n 0 2515.3000n 1m 2515.4000n 0 2515.5000n 1m 2515.6000n 0 2515.7000n 1m
+ 2515.8000n 0 2515.9000n 1m 2516.0000n 0 2516.1000n 1m 2516.2000n 0 2516.3000n 1m 2516.4000n 0
+ 2516.5000n 1m 2516.6000n 0 2516.7000n 1m 2516.8000n 0 2516.9000n 1m 2517.0000n 0 2517.1000n 1m
+ 2517.2000n 0 2517.3000n 1m 2517.4000n 0 2517.5000n 1m 2517.6000n 0 2517.7000n 1m 2517.8000n 0
+ 2517.9000n 1m 2518.0000n 0 2518.1000n 1m 2518.2000n 0 2518.3000n 1m 2518.4000n 0 2518.5000n 1m
+ 2518.6000n 0 2518.7000n 1m 2518.8000n 0 2518.9000n 1m 2519.0000n 0 2519.1000n 1m 2519.2000n 0
+ 2519.3000n 1m 2519.4000n 0 2519.5000n 1m 2519.6000n 0 2519.7000n 1m 2519.8000n 0 2519.9000n 1m
+ 2520.0000n 0 2520.1000n 1m 2520.2000n 0 2520.3000n 1m 2520.4000n 0 2520.5000n 1m 2520.6000n 0
+ 2520.7000n 1m 2520.8000n 0 2520.9000n 1m 2521.0000n 0 2521.1000n 1m 2521.2000n 0 2521.3000n 1m
+ 2521.4000n 0 2521.5000n 1m 2521.6000n 0 2521.7000n 1m 2521.8000n 0 2521.9000n 1m 2522.0000n 0
+ 2522.1000n 1m 2522.2000n 0 2522.3000n 1m 2522.4000n 0 2522.5000n 1m 2522.6000n 0 2522.7000n 1m
+ 2522.8000n 0 2522.9000n 1m 2523.0000n 0 2523.1000n 1m 2523.2000n 0 2523.3000n 1m 2523.4000n 0
+ 2523.5000n 1m 2523.6000n 0 2523.7000n 1m 2523.8000n 0 2523.9000n 1m 2524.0000n 0 2524.1000n 1m
+ 2524.2000n 0 2524.3000n 1m 2524.4000n 0 2524.5000n 1m 2524.6000n 0 2524.7000n 1m 2524.8000n 0
+ 2524.9000n 1m 2525.0000n 0 2525.1000n 1m 2525.2000n 0 2525.3000n 1m 2525.4000n 0 2525.5000n 1m
+ 2525.6000n 0 2525.7000n 1m 2525.8000n 0 2525.9000n 1m 2526.0000n 0 2526.1000n 1m 2526.2000n 0
+ 2526.3000n 1m 2526.4000n 0 2526.5000n 1m 2526.6000n 0 2526.7000n 1m 2526.8000n 0 2526.9000n 1m
+ 2527.0000n 0 2527.1000n 1m 2527.2000n 0 2527.3000n 1m 2527.4000n 0 2527.5000n 1m 2527.6000n 0
+ 2527.7000n 1m 2527.8000n 0 2527.9000n 1m 2528.0000n 0 2528.1000n 1m 2528.2000n 0 2528.3000n 1m
+ 2528.4000n 0 2528.5000n 1m 2528.6000n 0 2528.7000n 1m 2528.8000n 0 2528.9000n 1m 2529.0000n 0
+ 2529.1000n 1m 2529.2000n 0 2529.3000n 1m 2529.4000n 0 2529.5000n 1m 2529.6000n 0 2529.7000n 1m
+ 2529.8000n 0 2529.9000n 1m 2530.0000n 0 2530.1000n 1m 2530.2000n 0 2530.3000n 1m 2530.4000n 0
+ 2530.5000n 1m 2530.6000n 0 2530.7000n 1m 2530.8000n 0 2530.9000n 1m 2531.0000n 0 2531.1000n 1m
+ 2531.2000n 0 2531.3000n 1m 2531.4000n 0 2531.5000n 1m 2531.6000n 0 2531.7000n 1m 2531.8000n 0
+ 2531.9000n 1m 2532.0000n 0 4502.5000n 0 4502.6000n 1m 4502.7000n 0 4502.8000n 1m 4502.9000n 0
+ 4503.0000n 1m 4503.1000n 0 4503.2000n 1m 4503.3000n 0 4503.4000n 1m 4503.5000n 0 4503.6000n 1m
+ 4503.7000n 0 4503.8000n 1m 4503.9000n 0 4504.0000n 1m 4504.1000n 0 4504.2000n 1m 4504.3000n 0
+ 4504.4000n 1m 4504.5000n 0 4504.6000n 1m 4504.7000n 0 4504.8000n 1m 4504.9000n 0 4505.0000n 1m
+ 4505.1000n 0 4505.2000n 1m 4505.3000n 0 4505.4000n 1m 4505.5000n 0 4505.6000n 1m 4505.7000n 0
+ 4505.8000n 1m 4505.9000n 0 4506.0000n 1m 4506.1000n 0 4506.2000n 1m 4506.3000n 0 4506.4000n 1m
+ 4506.5000n 0 4506.6000n 1m 4506.7000n 0 4506.8000n 1m 4506.9000n 0 4507.0000n 1m 4507.1000n 0
+ 4507.2000n 1m 4507.3000n 0 4507.4000n 1m 4507.5000n 0 4507.6000n 1m 4507.7000n 0 4507.8000n 1m
+ 4507.9000n 0 4508.0000n 1m 4508.1000n 0 4508.2000n 1m 4508.3000n 0 4508.4000n 1m 4508.5000n 0
+ 4508.6000n 1m 4508.7000n 0 4508.8000n 1m 4508.9000n 0 4509.0000n 1m 4509.1000n 0 4509.2000n 1m
+ 4509.3000n 0 4509.4000n 1m 4509.5000n 0 4509.6000n 1m 4509.7000n 0 4509.8000n 1m 4509.9000n 0
+ 4510.0000n 1m 4510.1000n 0 4510.2000n 1m 4510.3000n 0 4510.4000n 1m 4510.5000n 0 4510.6000n 1m
+ 4510.7000n 0 4510.8000n 1m 4510.9000n 0 4511.0000n 1m 4511.1000n 0 4511.2000n 1m 4511.3000n 0
+ 4511.4000n 1m 4511.5000n 0 4511.6000n 1m 4511.7000n 0 4511.8000n 1m 4511.9000n 0 4512.0000n 1m
+ 4512.1000n 0 4512.2000n 1m 4512.3000n 0 4512.4000n 1m 4512.5000n 0 4512.6000n 1m 4512.7000n 0
+ 4512.8000n 1m 4512.9000n 0 4513.0000n 1m 4513.1000n 0 4513.2000n 1m 4513.3000n 0 4513.4000n 1m
+ 4513.5000n 0 4513.6000n 1m 4513.7000n 0 4513.8000n 1m 4513.9000n 0 4514.0000n 1m 4514.1000n 0
+ 4514.2000n 1m 4514.3000n 0 4514.4000n 1m 4514.5000n 0 4514.6000n 1m 4514.7000n 0 4514.8000n 1m
+ 4514.9000n 0 4515.0000n 1m 4515.1000n 0 4515.2000n 1m 4515.3000n 0 4515.4000n 1m 4515.5000n 0
+ 4515.6000n 1m 4515.7000n 0 4515.8000n 1m 4515.9000n 0 4516.0000n 1m 4516.1000n 0 4516.2000n 1m
+ 4516.3000n 0 4516.4000n 1m 4516.5000n 0 4516.6000n 1m 4516.7000n 0 4516.8000n 1m 4516.9000n 0
+ 4517.0000n 1m 4517.1000n 0 4517.2000n 1m 4517.3000n 0 4517.4000n 1m 4517.5000n 0 4517.6000n 1m
+ 4517.7000n 0 4517.8000n 1m 4517.9000n 0 4518.0000n 1m 4518.1000n 0 4518.2000n 1m 4518.3000n 0
+ 4518.4000n 1m 4518.5000n 0 4518.6000n 1m 4518.7000n 0 4518.8000n 1m 4518.9000n 0 4519.0000n 1m
+ 4519.1000n 0 4519.2000n 1m 4519.3000n 0 4519.4000n 1m 4519.5000n 0 4519.6000n 1m 4519.7000n 0
+ 4519.8000n 1m 4519.9000n 0 4520.0000n 1m 4520.1000n 0 4520.2000n 1m 4520.3000n 0 4520.4000n 1m
+ 4520.5000n 0 4520.6000n 1m 4520.7000n 0 4520.8000n 1m 4520.9000n 0 4521.0000n 1m 4521.1000n 0
+ 4521.2000n 1m 4521.3000n 0 4521.4000n 1m 4521.5000n 0 4521.6000n 1m 4521.7000n 0 4521.8000n 1m
+ 4521.9000n 0 4522.0000n 1m 4522.1000n 0 4522.2000n 1m 4522.3000n 0 4522.4000n 1m 4522.5000n 0 )
Rpace192 pace192 0 1k
.option method=gear reltol=1e-3 klu
.tran 10p 4670.0000n 0 50.0000n
.control
save v(clk) v(dout) v(vssa) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9)
+ v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
let supply = vdd
let vh = vdd/2
let vlow = vdd/10
let high = 0.8*vdd
let low = 0.2*vdd
run
let read_errors = 0
meas tran dout_at218 find v(dout) at=2199.0000n
if dout_at218 < high
  let read_errors = read_errors + 1
end
meas tran dout_at219 find v(dout) at=2209.0000n
if dout_at219 > low
  let read_errors = read_errors + 1
end
meas tran dout_at220 find v(dout) at=2219.0000n
if dout_at220 < high
  let read_errors = read_errors + 1
end
meas tran dout_at221 find v(dout) at=2229.0000n
if dout_at221 > low
  let read_errors = read_errors + 1
end
meas tran dout_at222 find v(dout) at=2239.0000n
if dout_at222 < high
  let read_errors = read_errors + 1
end
meas tran dout_at223 find v(dout) at=2249.0000n
if dout_at223 > low
  let read_errors = read_errors + 1
end
meas tran dout_at224 find v(dout) at=2259.0000n
if dout_at224 < high
  let read_errors = read_errors + 1
end
meas tran dout_at225 find v(dout) at=2269.0000n
if dout_at225 > low
  let read_errors = read_errors + 1
end
meas tran dout_at226 find v(dout) at=2279.0000n
if dout_at226 < high
  let read_errors = read_errors + 1
end
meas tran dout_at227 find v(dout) at=2289.0000n
if dout_at227 > low
  let read_errors = read_errors + 1
end
meas tran dout_at228 find v(dout) at=2299.0000n
if dout_at228 < high
  let read_errors = read_errors + 1
end
meas tran dout_at229 find v(dout) at=2309.0000n
if dout_at229 > low
  let read_errors = read_errors + 1
end
meas tran dout_at230 find v(dout) at=2319.0000n
if dout_at230 < high
  let read_errors = read_errors + 1
end
meas tran dout_at231 find v(dout) at=2329.0000n
if dout_at231 > low
  let read_errors = read_errors + 1
end
meas tran dout_at232 find v(dout) at=2339.0000n
if dout_at232 < high
  let read_errors = read_errors + 1
end
meas tran dout_at233 find v(dout) at=2349.0000n
if dout_at233 > low
  let read_errors = read_errors + 1
end
meas tran dout_at450 find v(dout) at=4519.0000n
if dout_at450 > low
  let read_errors = read_errors + 1
end
meas tran dout_at451 find v(dout) at=4529.0000n
if dout_at451 < high
  let read_errors = read_errors + 1
end
meas tran dout_at452 find v(dout) at=4539.0000n
if dout_at452 > low
  let read_errors = read_errors + 1
end
meas tran dout_at453 find v(dout) at=4549.0000n
if dout_at453 < high
  let read_errors = read_errors + 1
end
meas tran dout_at454 find v(dout) at=4559.0000n
if dout_at454 > low
  let read_errors = read_errors + 1
end
meas tran dout_at455 find v(dout) at=4569.0000n
if dout_at455 < high
  let read_errors = read_errors + 1
end
meas tran dout_at456 find v(dout) at=4579.0000n
if dout_at456 > low
  let read_errors = read_errors + 1
end
meas tran dout_at457 find v(dout) at=4589.0000n
if dout_at457 < high
  let read_errors = read_errors + 1
end
meas tran dout_at458 find v(dout) at=4599.0000n
if dout_at458 > low
  let read_errors = read_errors + 1
end
meas tran dout_at459 find v(dout) at=4609.0000n
if dout_at459 < high
  let read_errors = read_errors + 1
end
meas tran dout_at460 find v(dout) at=4619.0000n
if dout_at460 > low
  let read_errors = read_errors + 1
end
meas tran dout_at461 find v(dout) at=4629.0000n
if dout_at461 < high
  let read_errors = read_errors + 1
end
meas tran dout_at462 find v(dout) at=4639.0000n
if dout_at462 > low
  let read_errors = read_errors + 1
end
meas tran dout_at463 find v(dout) at=4649.0000n
if dout_at463 < high
  let read_errors = read_errors + 1
end
meas tran dout_at464 find v(dout) at=4659.0000n
if dout_at464 > low
  let read_errors = read_errors + 1
end
meas tran dout_at465 find v(dout) at=4669.0000n
if dout_at465 < high
  let read_errors = read_errors + 1
end
echo "read_errors = $&read_errors"
let wl_max = 0
meas tran wl0_218 max v(wl0) from=191.9000n to=2190.0000n
if wl0_218 > wl_max
  let wl_max = wl0_218
end
meas tran wl1_218 max v(wl1) from=191.9000n to=2190.0000n
if wl1_218 > wl_max
  let wl_max = wl1_218
end
meas tran wl2_218 max v(wl2) from=191.9000n to=2190.0000n
if wl2_218 > wl_max
  let wl_max = wl2_218
end
meas tran wl3_218 max v(wl3) from=191.9000n to=2190.0000n
if wl3_218 > wl_max
  let wl_max = wl3_218
end
meas tran wl4_218 max v(wl4) from=191.9000n to=2190.0000n
if wl4_218 > wl_max
  let wl_max = wl4_218
end
meas tran wl5_218 max v(wl5) from=191.9000n to=2190.0000n
if wl5_218 > wl_max
  let wl_max = wl5_218
end
meas tran wl6_218 max v(wl6) from=191.9000n to=2190.0000n
if wl6_218 > wl_max
  let wl_max = wl6_218
end
meas tran wl7_218 max v(wl7) from=191.9000n to=2190.0000n
if wl7_218 > wl_max
  let wl_max = wl7_218
end
meas tran wl8_218 max v(wl8) from=191.9000n to=2190.0000n
if wl8_218 > wl_max
  let wl_max = wl8_218
end
meas tran wl9_218 max v(wl9) from=191.9000n to=2190.0000n
if wl9_218 > wl_max
  let wl_max = wl9_218
end
meas tran wl10_218 max v(wl10) from=191.9000n to=2190.0000n
if wl10_218 > wl_max
  let wl_max = wl10_218
end
meas tran wl11_218 max v(wl11) from=191.9000n to=2190.0000n
if wl11_218 > wl_max
  let wl_max = wl11_218
end
meas tran wl12_218 max v(wl12) from=191.9000n to=2190.0000n
if wl12_218 > wl_max
  let wl_max = wl12_218
end
meas tran wl13_218 max v(wl13) from=191.9000n to=2190.0000n
if wl13_218 > wl_max
  let wl_max = wl13_218
end
meas tran wl14_218 max v(wl14) from=191.9000n to=2190.0000n
if wl14_218 > wl_max
  let wl_max = wl14_218
end
meas tran wl15_218 max v(wl15) from=191.9000n to=2190.0000n
if wl15_218 > wl_max
  let wl_max = wl15_218
end
meas tran wl0_450 max v(wl0) from=2511.9000n to=4510.0000n
if wl0_450 > wl_max
  let wl_max = wl0_450
end
meas tran wl1_450 max v(wl1) from=2511.9000n to=4510.0000n
if wl1_450 > wl_max
  let wl_max = wl1_450
end
meas tran wl2_450 max v(wl2) from=2511.9000n to=4510.0000n
if wl2_450 > wl_max
  let wl_max = wl2_450
end
meas tran wl3_450 max v(wl3) from=2511.9000n to=4510.0000n
if wl3_450 > wl_max
  let wl_max = wl3_450
end
meas tran wl4_450 max v(wl4) from=2511.9000n to=4510.0000n
if wl4_450 > wl_max
  let wl_max = wl4_450
end
meas tran wl5_450 max v(wl5) from=2511.9000n to=4510.0000n
if wl5_450 > wl_max
  let wl_max = wl5_450
end
meas tran wl6_450 max v(wl6) from=2511.9000n to=4510.0000n
if wl6_450 > wl_max
  let wl_max = wl6_450
end
meas tran wl7_450 max v(wl7) from=2511.9000n to=4510.0000n
if wl7_450 > wl_max
  let wl_max = wl7_450
end
meas tran wl8_450 max v(wl8) from=2511.9000n to=4510.0000n
if wl8_450 > wl_max
  let wl_max = wl8_450
end
meas tran wl9_450 max v(wl9) from=2511.9000n to=4510.0000n
if wl9_450 > wl_max
  let wl_max = wl9_450
end
meas tran wl10_450 max v(wl10) from=2511.9000n to=4510.0000n
if wl10_450 > wl_max
  let wl_max = wl10_450
end
meas tran wl11_450 max v(wl11) from=2511.9000n to=4510.0000n
if wl11_450 > wl_max
  let wl_max = wl11_450
end
meas tran wl12_450 max v(wl12) from=2511.9000n to=4510.0000n
if wl12_450 > wl_max
  let wl_max = wl12_450
end
meas tran wl13_450 max v(wl13) from=2511.9000n to=4510.0000n
if wl13_450 > wl_max
  let wl_max = wl13_450
end
meas tran wl14_450 max v(wl14) from=2511.9000n to=4510.0000n
if wl14_450 > wl_max
  let wl_max = wl14_450
end
meas tran wl15_450 max v(wl15) from=2511.9000n to=4510.0000n
if wl15_450 > wl_max
  let wl_max = wl15_450
end
let sleep_wl_fraction = wl_max/supply
echo "sleep_wl_fraction = $&sleep_wl_fraction"
let wake_cycles = 0
let wake218 = 3
meas tran wake_dout219 find v(dout) at=2206.0000n
if wake_dout219 < low
  let wake218 = 2
end
meas tran wake_dout218 find v(dout) at=2196.0000n
if wake_dout218 > high
  let wake218 = 1
end
if wake218 > wake_cycles
  let wake_cycles = wake218
end
meas tran vssa218 find v(vssa) at=2165.0000n
echo "vssa_sleep218_v = $&vssa218"
let wake450 = 3
meas tran wake_dout451 find v(dout) at=4526.0000n
if wake_dout451 > high
  let wake450 = 2
end
meas tran wake_dout450 find v(dout) at=4516.0000n
if wake_dout450 < low
  let wake450 = 1
end
if wake450 > wake_cycles
  let wake_cycles = wake450
end
meas tran vssa450 find v(vssa) at=4485.0000n
echo "vssa_sleep450_v = $&vssa450"
echo "wake_cycles = $&wake_cycles"
.endc
.end
