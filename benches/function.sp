function: checkerboard and complement written to every word and read back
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
+ {vdd} 180.0500n 0 184.9500n 0 185.0500n {vdd} 189.9500n {vdd} 190.0500n 0 194.9500n 0 195.0500n
+ {vdd} 199.9500n {vdd} 200.0500n 0 204.9500n 0 205.0500n {vdd} 209.9500n {vdd} 210.0500n 0
+ 214.9500n 0 215.0500n {vdd} 219.9500n {vdd} 220.0500n 0 224.9500n 0 225.0500n {vdd} 229.9500n
+ {vdd} 230.0500n 0 234.9500n 0 235.0500n {vdd} 239.9500n {vdd} 240.0500n 0 244.9500n 0 245.0500n
+ {vdd} 249.9500n {vdd} 250.0500n 0 254.9500n 0 255.0500n {vdd} 259.9500n {vdd} 260.0500n 0
+ 264.9500n 0 265.0500n {vdd} 269.9500n {vdd} 270.0500n 0 274.9500n 0 275.0500n {vdd} 279.9500n
+ {vdd} 280.0500n 0 284.9500n 0 285.0500n {vdd} 289.9500n {vdd} 290.0500n 0 294.9500n 0 295.0500n
+ {vdd} 299.9500n {vdd} 300.0500n 0 304.9500n 0 305.0500n {vdd} 309.9500n {vdd} 310.0500n 0
+ 314.9500n 0 315.0500n {vdd} 319.9500n {vdd} 320.0500n 0 324.9500n 0 325.0500n {vdd} 329.9500n
+ {vdd} 330.0500n 0 334.9500n 0 335.0500n {vdd} 339.9500n {vdd} 340.0500n 0 344.9500n 0 345.0500n
+ {vdd} 349.9500n {vdd} 350.0500n 0 354.9500n 0 355.0500n {vdd} 359.9500n {vdd} 360.0500n 0
+ 364.9500n 0 365.0500n {vdd} 369.9500n {vdd} 370.0500n 0 374.9500n 0 375.0500n {vdd} 379.9500n
+ {vdd} 380.0500n 0 384.9500n 0 385.0500n {vdd} 389.9500n {vdd} 390.0500n 0 394.9500n 0 395.0500n
+ {vdd} 399.9500n {vdd} 400.0500n 0 404.9500n 0 405.0500n {vdd} 409.9500n {vdd} 410.0500n 0
+ 414.9500n 0 415.0500n {vdd} 419.9500n {vdd} 420.0500n 0 424.9500n 0 425.0500n {vdd} 429.9500n
+ {vdd} 430.0500n 0 434.9500n 0 435.0500n {vdd} 439.9500n {vdd} 440.0500n 0 444.9500n 0 445.0500n
+ {vdd} 449.9500n {vdd} 450.0500n 0 454.9500n 0 455.0500n {vdd} 459.9500n {vdd} 460.0500n 0
+ 464.9500n 0 465.0500n {vdd} 469.9500n {vdd} 470.0500n 0 474.9500n 0 475.0500n {vdd} 479.9500n
+ {vdd} 480.0500n 0 484.9500n 0 485.0500n {vdd} 489.9500n {vdd} 490.0500n 0 494.9500n 0 495.0500n
+ {vdd} 499.9500n {vdd} 500.0500n 0 504.9500n 0 505.0500n {vdd} 509.9500n {vdd} 510.0500n 0
+ 514.9500n 0 515.0500n {vdd} 519.9500n {vdd} 520.0500n 0 524.9500n 0 525.0500n {vdd} 529.9500n
+ {vdd} 530.0500n 0 534.9500n 0 535.0500n {vdd} 539.9500n {vdd} 540.0500n 0 544.9500n 0 545.0500n
+ {vdd} 549.9500n {vdd} 550.0500n 0 554.9500n 0 555.0500n {vdd} 559.9500n {vdd} 560.0500n 0
+ 564.9500n 0 565.0500n {vdd} 569.9500n {vdd} 570.0500n 0 574.9500n 0 575.0500n {vdd} 579.9500n
+ {vdd} 580.0500n 0 584.9500n 0 585.0500n {vdd} 589.9500n {vdd} 590.0500n 0 594.9500n 0 595.0500n
+ {vdd} 599.9500n {vdd} 600.0500n 0 604.9500n 0 605.0500n {vdd} 609.9500n {vdd} 610.0500n 0
+ 614.9500n 0 615.0500n {vdd} 619.9500n {vdd} 620.0500n 0 624.9500n 0 625.0500n {vdd} 629.9500n
+ {vdd} 630.0500n 0 634.9500n 0 635.0500n {vdd} 639.9500n {vdd} 640.0500n 0 644.9500n 0 645.0500n
+ {vdd} 649.9500n {vdd} 650.0500n 0 654.9500n 0 655.0500n {vdd} 659.9500n {vdd} 660.0500n 0
+ 664.9500n 0 665.0500n {vdd} )
XDRV_clk clk clk_src vbench 0 sg13g2_inv_2
Vrden rden_src 0 pwl( 0 0 2.0000n {vdd} 185.0000n {vdd} 185.1000n 0 345.0000n 0 345.1000n {vdd}
+ 505.0000n {vdd} 505.1000n 0 )
XDRV_rden rden rden_src vbench 0 sg13g2_inv_2
Vwren wren_src 0 pwl( 0 0 2.0000n {vdd} 25.0000n {vdd} 25.1000n 0 185.0000n 0 185.1000n {vdd}
+ 345.0000n {vdd} 345.1000n 0 505.0000n 0 505.1000n {vdd} )
XDRV_wren wren wren_src vbench 0 sg13g2_inv_2
Vaddr0 addr0_src 0 pwl( 0 0 2.0000n {vdd} 35.0000n {vdd} 35.1000n 0 45.0000n 0 45.1000n {vdd}
+ 55.0000n {vdd} 55.1000n 0 65.0000n 0 65.1000n {vdd} 75.0000n {vdd} 75.1000n 0 85.0000n 0 85.1000n
+ {vdd} 95.0000n {vdd} 95.1000n 0 105.0000n 0 105.1000n {vdd} 115.0000n {vdd} 115.1000n 0 125.0000n
+ 0 125.1000n {vdd} 135.0000n {vdd} 135.1000n 0 145.0000n 0 145.1000n {vdd} 155.0000n {vdd}
+ 155.1000n 0 165.0000n 0 165.1000n {vdd} 175.0000n {vdd} 175.1000n 0 185.0000n 0 185.1000n {vdd}
+ 195.0000n {vdd} 195.1000n 0 205.0000n 0 205.1000n {vdd} 215.0000n {vdd} 215.1000n 0 225.0000n 0
+ 225.1000n {vdd} 235.0000n {vdd} 235.1000n 0 245.0000n 0 245.1000n {vdd} 255.0000n {vdd} 255.1000n
+ 0 265.0000n 0 265.1000n {vdd} 275.0000n {vdd} 275.1000n 0 285.0000n 0 285.1000n {vdd} 295.0000n
+ {vdd} 295.1000n 0 305.0000n 0 305.1000n {vdd} 315.0000n {vdd} 315.1000n 0 325.0000n 0 325.1000n
+ {vdd} 335.0000n {vdd} 335.1000n 0 345.0000n 0 345.1000n {vdd} 355.0000n {vdd} 355.1000n 0
+ 365.0000n 0 365.1000n {vdd} 375.0000n {vdd} 375.1000n 0 385.0000n 0 385.1000n {vdd} 395.0000n
+ {vdd} 395.1000n 0 405.0000n 0 405.1000n {vdd} 415.0000n {vdd} 415.1000n 0 425.0000n 0 425.1000n
+ {vdd} 435.0000n {vdd} 435.1000n 0 445.0000n 0 445.1000n {vdd} 455.0000n {vdd} 455.1000n 0
+ 465.0000n 0 465.1000n {vdd} 475.0000n {vdd} 475.1000n 0 485.0000n 0 485.1000n {vdd} 495.0000n
+ {vdd} 495.1000n 0 505.0000n 0 505.1000n {vdd} 515.0000n {vdd} 515.1000n 0 525.0000n 0 525.1000n
+ {vdd} 535.0000n {vdd} 535.1000n 0 545.0000n 0 545.1000n {vdd} 555.0000n {vdd} 555.1000n 0
+ 565.0000n 0 565.1000n {vdd} 575.0000n {vdd} 575.1000n 0 585.0000n 0 585.1000n {vdd} 595.0000n
+ {vdd} 595.1000n 0 605.0000n 0 605.1000n {vdd} 615.0000n {vdd} 615.1000n 0 625.0000n 0 625.1000n
+ {vdd} 635.0000n {vdd} 635.1000n 0 645.0000n 0 645.1000n {vdd} 655.0000n {vdd} 655.1000n 0 )
XDRV_addr0 addr0 addr0_src vbench 0 sg13g2_inv_2
Vaddr1 addr1_src 0 pwl( 0 0 2.0000n {vdd} 45.0000n {vdd} 45.1000n 0 65.0000n 0 65.1000n {vdd}
+ 85.0000n {vdd} 85.1000n 0 105.0000n 0 105.1000n {vdd} 125.0000n {vdd} 125.1000n 0 145.0000n 0
+ 145.1000n {vdd} 165.0000n {vdd} 165.1000n 0 185.0000n 0 185.1000n {vdd} 205.0000n {vdd} 205.1000n
+ 0 225.0000n 0 225.1000n {vdd} 245.0000n {vdd} 245.1000n 0 265.0000n 0 265.1000n {vdd} 285.0000n
+ {vdd} 285.1000n 0 305.0000n 0 305.1000n {vdd} 325.0000n {vdd} 325.1000n 0 345.0000n 0 345.1000n
+ {vdd} 365.0000n {vdd} 365.1000n 0 385.0000n 0 385.1000n {vdd} 405.0000n {vdd} 405.1000n 0
+ 425.0000n 0 425.1000n {vdd} 445.0000n {vdd} 445.1000n 0 465.0000n 0 465.1000n {vdd} 485.0000n
+ {vdd} 485.1000n 0 505.0000n 0 505.1000n {vdd} 525.0000n {vdd} 525.1000n 0 545.0000n 0 545.1000n
+ {vdd} 565.0000n {vdd} 565.1000n 0 585.0000n 0 585.1000n {vdd} 605.0000n {vdd} 605.1000n 0
+ 625.0000n 0 625.1000n {vdd} 645.0000n {vdd} 645.1000n 0 )
XDRV_addr1 addr1 addr1_src vbench 0 sg13g2_inv_2
Vaddr2 addr2_src 0 pwl( 0 0 2.0000n {vdd} 65.0000n {vdd} 65.1000n 0 105.0000n 0 105.1000n {vdd}
+ 145.0000n {vdd} 145.1000n 0 185.0000n 0 185.1000n {vdd} 225.0000n {vdd} 225.1000n 0 265.0000n 0
+ 265.1000n {vdd} 305.0000n {vdd} 305.1000n 0 345.0000n 0 345.1000n {vdd} 385.0000n {vdd} 385.1000n
+ 0 425.0000n 0 425.1000n {vdd} 465.0000n {vdd} 465.1000n 0 505.0000n 0 505.1000n {vdd} 545.0000n
+ {vdd} 545.1000n 0 585.0000n 0 585.1000n {vdd} 625.0000n {vdd} 625.1000n 0 )
XDRV_addr2 addr2 addr2_src vbench 0 sg13g2_inv_2
Vaddr3 addr3_src 0 pwl( 0 0 2.0000n {vdd} 105.0000n {vdd} 105.1000n 0 185.0000n 0 185.1000n {vdd}
+ 265.0000n {vdd} 265.1000n 0 345.0000n 0 345.1000n {vdd} 425.0000n {vdd} 425.1000n 0 505.0000n 0
+ 505.1000n {vdd} 585.0000n {vdd} 585.1000n 0 )
XDRV_addr3 addr3 addr3_src vbench 0 sg13g2_inv_2
Vdin0 din0_src 0 pwl( 0 0 2.0000n {vdd} 25.0000n {vdd} 25.1000n 0 35.0000n 0 35.1000n {vdd} 45.0000n
+ {vdd} 45.1000n 0 55.0000n 0 55.1000n {vdd} 65.0000n {vdd} 65.1000n 0 75.0000n 0 75.1000n {vdd}
+ 85.0000n {vdd} 85.1000n 0 95.0000n 0 95.1000n {vdd} 105.0000n {vdd} 105.1000n 0 115.0000n 0
+ 115.1000n {vdd} 125.0000n {vdd} 125.1000n 0 135.0000n 0 135.1000n {vdd} 145.0000n {vdd} 145.1000n
+ 0 155.0000n 0 155.1000n {vdd} 165.0000n {vdd} 165.1000n 0 175.0000n 0 175.1000n {vdd} 185.0000n
+ {vdd} 185.1000n 0 195.0000n 0 195.1000n {vdd} 205.0000n {vdd} 205.1000n 0 215.0000n 0 215.1000n
+ {vdd} 225.0000n {vdd} 225.1000n 0 235.0000n 0 235.1000n {vdd} 245.0000n {vdd} 245.1000n 0
+ 255.0000n 0 255.1000n {vdd} 265.0000n {vdd} 265.1000n 0 275.0000n 0 275.1000n {vdd} 285.0000n
+ {vdd} 285.1000n 0 295.0000n 0 295.1000n {vdd} 305.0000n {vdd} 305.1000n 0 315.0000n 0 315.1000n
+ {vdd} 325.0000n {vdd} 325.1000n 0 335.0000n 0 335.1000n {vdd} 355.0000n {vdd} 355.1000n 0
+ 365.0000n 0 365.1000n {vdd} 375.0000n {vdd} 375.1000n 0 385.0000n 0 385.1000n {vdd} 395.0000n
+ {vdd} 395.1000n 0 405.0000n 0 405.1000n {vdd} 415.0000n {vdd} 415.1000n 0 425.0000n 0 425.1000n
+ {vdd} 435.0000n {vdd} 435.1000n 0 445.0000n 0 445.1000n {vdd} 455.0000n {vdd} 455.1000n 0
+ 465.0000n 0 465.1000n {vdd} 475.0000n {vdd} 475.1000n 0 485.0000n 0 485.1000n {vdd} 495.0000n
+ {vdd} 495.1000n 0 505.0000n 0 505.1000n {vdd} 515.0000n {vdd} 515.1000n 0 525.0000n 0 525.1000n
+ {vdd} 535.0000n {vdd} 535.1000n 0 545.0000n 0 545.1000n {vdd} 555.0000n {vdd} 555.1000n 0
+ 565.0000n 0 565.1000n {vdd} 575.0000n {vdd} 575.1000n 0 585.0000n 0 585.1000n {vdd} 595.0000n
+ {vdd} 595.1000n 0 605.0000n 0 605.1000n {vdd} 615.0000n {vdd} 615.1000n 0 625.0000n 0 625.1000n
+ {vdd} 635.0000n {vdd} 635.1000n 0 645.0000n 0 645.1000n {vdd} 655.0000n {vdd} 655.1000n 0 )
XDRV_din0 din0 din0_src vbench 0 sg13g2_inv_2
Vdin1 din1_src 0 pwl( 0 0 2.0000n {vdd} 35.0000n {vdd} 35.1000n 0 45.0000n 0 45.1000n {vdd} 55.0000n
+ {vdd} 55.1000n 0 65.0000n 0 65.1000n {vdd} 75.0000n {vdd} 75.1000n 0 85.0000n 0 85.1000n {vdd}
+ 95.0000n {vdd} 95.1000n 0 105.0000n 0 105.1000n {vdd} 115.0000n {vdd} 115.1000n 0 125.0000n 0
+ 125.1000n {vdd} 135.0000n {vdd} 135.1000n 0 145.0000n 0 145.1000n {vdd} 155.0000n {vdd} 155.1000n
+ 0 165.0000n 0 165.1000n {vdd} 175.0000n {vdd} 175.1000n 0 185.0000n 0 185.1000n {vdd} 195.0000n
+ {vdd} 195.1000n 0 205.0000n 0 205.1000n {vdd} 215.0000n {vdd} 215.1000n 0 225.0000n 0 225.1000n
+ {vdd} 235.0000n {vdd} 235.1000n 0 245.0000n 0 245.1000n {vdd} 255.0000n {vdd} 255.1000n 0
+ 265.0000n 0 265.1000n {vdd} 275.0000n {vdd} 275.1000n 0 285.0000n 0 285.1000n {vdd} 295.0000n
+ {vdd} 295.1000n 0 305.0000n 0 305.1000n {vdd} 315.0000n {vdd} 315.1000n 0 325.0000n 0 325.1000n
+ {vdd} 335.0000n {vdd} 335.1000n 0 355.0000n 0 355.1000n {vdd} 365.0000n {vdd} 365.1000n 0
+ 375.0000n 0 375.1000n {vdd} 385.0000n {vdd} 385.1000n 0 395.0000n 0 395.1000n {vdd} 405.0000n
+ {vdd} 405.1000n 0 415.0000n 0 415.1000n {vdd} 425.0000n {vdd} 425.1000n 0 435.0000n 0 435.1000n
+ {vdd} 445.0000n {vdd} 445.1000n 0 455.0000n 0 455.1000n {vdd} 465.0000n {vdd} 465.1000n 0
+ 475.0000n 0 475.1000n {vdd} 485.0000n {vdd} 485.1000n 0 495.0000n 0 495.1000n {vdd} 505.0000n
+ {vdd} 505.1000n 0 515.0000n 0 515.1000n {vdd} 525.0000n {vdd} 525.1000n 0 535.0000n 0 535.1000n
+ {vdd} 545.0000n {vdd} 545.1000n 0 555.0000n 0 555.1000n {vdd} 565.0000n {vdd} 565.1000n 0
+ 575.0000n 0 575.1000n {vdd} 585.0000n {vdd} 585.1000n 0 595.0000n 0 595.1000n {vdd} 605.0000n
+ {vdd} 605.1000n 0 615.0000n 0 615.1000n {vdd} 625.0000n {vdd} 625.1000n 0 635.0000n 0 635.1000n
+ {vdd} 645.0000n {vdd} 645.1000n 0 655.0000n 0 655.1000n {vdd} )
XDRV_din1 din1 din1_src vbench 0 sg13g2_inv_2
Vdin2 din2_src 0 pwl( 0 0 2.0000n {vdd} 25.0000n {vdd} 25.1000n 0 35.0000n 0 35.1000n {vdd} 45.0000n
+ {vdd} 45.1000n 0 55.0000n 0 55.1000n {vdd} 65.0000n {vdd} 65.1000n 0 75.0000n 0 75.1000n {vdd}
+ 85.0000n {vdd} 85.1000n 0 95.0000n 0 95.1000n {vdd} 105.0000n {vdd} 105.1000n 0 115.0000n 0
+ 115.1000n {vdd} 125.0000n {vdd} 125.1000n 0 135.0000n 0 135.1000n {vdd} 145.0000n {vdd} 145.1000n
+ 0 155.0000n 0 155.1000n {vdd} 165.0000n {vdd} 165.1000n 0 175.0000n 0 175.1000n {vdd} 185.0000n
+ {vdd} 185.1000n 0 195.0000n 0 195.1000n {vdd} 205.0000n {vdd} 205.1000n 0 215.0000n 0 215.1000n
+ {vdd} 225.0000n {vdd} 225.1000n 0 235.0000n 0 235.1000n {vdd} 245.0000n {vdd} 245.1000n 0
+ 255.0000n 0 255.1000n {vdd} 265.0000n {vdd} 265.1000n 0 275.0000n 0 275.1000n {vdd} 285.0000n
+ {vdd} 285.1000n 0 295.0000n 0 295.1000n {vdd} 305.0000n {vdd} 305.1000n 0 315.0000n 0 315.1000n
+ {vdd} 325.0000n {vdd} 325.1000n 0 335.0000n 0 335.1000n {vdd} 355.0000n {vdd} 355.1000n 0
+ 365.0000n 0 365.1000n {vdd} 375.0000n {vdd} 375.1000n 0 385.0000n 0 385.1000n {vdd} 395.0000n
+ {vdd} 395.1000n 0 405.0000n 0 405.1000n {vdd} 415.0000n {vdd} 415.1000n 0 425.0000n 0 425.1000n
+ {vdd} 435.0000n {vdd} 435.1000n 0 445.0000n 0 445.1000n {vdd} 455.0000n {vdd} 455.1000n 0
+ 465.0000n 0 465.1000n {vdd} 475.0000n {vdd} 475.1000n 0 485.0000n 0 485.1000n {vdd} 495.0000n
+ {vdd} 495.1000n 0 505.0000n 0 505.1000n {vdd} 515.0000n {vdd} 515.1000n 0 525.0000n 0 525.1000n
+ {vdd} 535.0000n {vdd} 535.1000n 0 545.0000n 0 545.1000n {vdd} 555.0000n {vdd} 555.1000n 0
+ 565.0000n 0 565.1000n {vdd} 575.0000n {vdd} 575.1000n 0 585.0000n 0 585.1000n {vdd} 595.0000n
+ {vdd} 595.1000n 0 605.0000n 0 605.1000n {vdd} 615.0000n {vdd} 615.1000n 0 625.0000n 0 625.1000n
+ {vdd} 635.0000n {vdd} 635.1000n 0 645.0000n 0 645.1000n {vdd} 655.0000n {vdd} 655.1000n 0 )
XDRV_din2 din2 din2_src vbench 0 sg13g2_inv_2
Vdin3 din3_src 0 pwl( 0 0 2.0000n {vdd} 35.0000n {vdd} 35.1000n 0 45.0000n 0 45.1000n {vdd} 55.0000n
+ {vdd} 55.1000n 0 65.0000n 0 65.1000n {vdd} 75.0000n {vdd} 75.1000n 0 85.0000n 0 85.1000n {vdd}
+ 95.0000n {vdd} 95.1000n 0 105.0000n 0 105.1000n {vdd} 115.0000n {vdd} 115.1000n 0 125.0000n 0
+ 125.1000n {vdd} 135.0000n {vdd} 135.1000n 0 145.0000n 0 145.1000n {vdd} 155.0000n {vdd} 155.1000n
+ 0 165.0000n 0 165.1000n {vdd} 175.0000n {vdd} 175.1000n 0 185.0000n 0 185.1000n {vdd} 195.0000n
+ {vdd} 195.1000n 0 205.0000n 0 205.1000n {vdd} 215.0000n {vdd} 215.1000n 0 225.0000n 0 225.1000n
+ {vdd} 235.0000n {vdd} 235.1000n 0 245.0000n 0 245.1000n {vdd} 255.0000n {vdd} 255.1000n 0
+ 265.0000n 0 265.1000n {vdd} 275.0000n {vdd} 275.1000n 0 285.0000n 0 285.1000n {vdd} 295.0000n
+ {vdd} 295.1000n 0 305.0000n 0 305.1000n {vdd} 315.0000n {vdd} 315.1000n 0 325.0000n 0 325.1000n
+ {vdd} 335.0000n {vdd} 335.1000n 0 355.0000n 0 355.1000n {vdd} 365.0000n {vdd} 365.1000n 0
+ 375.0000n 0 375.1000n {vdd} 385.0000n {vdd} 385.1000n 0 395.0000n 0 395.1000n {vdd} 405.0000n
+ {vdd} 405.1000n 0 415.0000n 0 415.1000n {vdd} 425.0000n {vdd} 425.1000n 0 435.0000n 0 435.1000n
+ {vdd} 445.0000n {vdd} 445.1000n 0 455.0000n 0 455.1000n {vdd} 465.0000n {vdd} 465.1000n 0
+ 475.0000n 0 475.1000n {vdd} 485.0000n {vdd} 485.1000n 0 495.0000n 0 495.1000n {vdd} 505.0000n
+ {vdd} 505.1000n 0 515.0000n 0 515.1000n {vdd} 525.0000n {vdd} 525.1000n 0 535.0000n 0 535.1000n
+ {vdd} 545.0000n {vdd} 545.1000n 0 555.0000n 0 555.1000n {vdd} 565.0000n {vdd} 565.1000n 0
+ 575.0000n 0 575.1000n {vdd} 585.0000n {vdd} 585.1000n 0 595.0000n 0 595.1000n {vdd} 605.0000n
+ {vdd} 605.1000n 0 615.0000n 0 615.1000n {vdd} 625.0000n {vdd} 625.1000n 0 635.0000n 0 635.1000n
+ {vdd} 645.0000n {vdd} 645.1000n 0 655.0000n 0 655.1000n {vdd} )
XDRV_din3 din3 din3_src vbench 0 sg13g2_inv_2
Vdin4 din4_src 0 pwl( 0 0 2.0000n {vdd} 25.0000n {vdd} 25.1000n 0 35.0000n 0 35.1000n {vdd} 45.0000n
+ {vdd} 45.1000n 0 55.0000n 0 55.1000n {vdd} 65.0000n {vdd} 65.1000n 0 75.0000n 0 75.1000n {vdd}
+ 85.0000n {vdd} 85.1000n 0 95.0000n 0 95.1000n {vdd} 105.0000n {vdd} 105.1000n 0 115.0000n 0
+ 115.1000n {vdd} 125.0000n {vdd} 125.1000n 0 135.0000n 0 135.1000n {vdd} 145.0000n {vdd} 145.1000n
+ 0 155.0000n 0 155.1000n {vdd} 165.0000n {vdd} 165.1000n 0 175.0000n 0 175.1000n {vdd} 185.0000n
+ {vdd} 185.1000n 0 195.0000n 0 195.1000n {vdd} 205.0000n {vdd} 205.1000n 0 215.0000n 0 215.1000n
+ {vdd} 225.0000n {vdd} 225.1000n 0 235.0000n 0 235.1000n {vdd} 245.0000n {vdd} 245.1000n 0
+ 255.0000n 0 255.1000n {vdd} 265.0000n {vdd} 265.1000n 0 275.0000n 0 275.1000n {vdd} 285.0000n
+ {vdd} 285.1000n 0 295.0000n 0 295.1000n {vdd} 305.0000n {vdd} 305.1000n 0 315.0000n 0 315.1000n
+ {vdd} 325.0000n {vdd} 325.1000n 0 335.0000n 0 335.1000n {vdd} 355.0000n {vdd} 355.1000n 0
+ 365.0000n 0 365.1000n {vdd} 375.0000n {vdd} 375.1000n 0 385.0000n 0 385.1000n {vdd} 395.0000n
+ {vdd} 395.1000n 0 405.0000n 0 405.1000n {vdd} 415.0000n {vdd} 415.1000n 0 425.0000n 0 425.1000n
+ {vdd} 435.0000n {vdd} 435.1000n 0 445.0000n 0 445.1000n {vdd} 455.0000n {vdd} 455.1000n 0
+ 465.0000n 0 465.1000n {vdd} 475.0000n {vdd} 475.1000n 0 485.0000n 0 485.1000n {vdd} 495.0000n
+ {vdd} 495.1000n 0 505.0000n 0 505.1000n {vdd} 515.0000n {vdd} 515.1000n 0 525.0000n 0 525.1000n
+ {vdd} 535.0000n {vdd} 535.1000n 0 545.0000n 0 545.1000n {vdd} 555.0000n {vdd} 555.1000n 0
+ 565.0000n 0 565.1000n {vdd} 575.0000n {vdd} 575.1000n 0 585.0000n 0 585.1000n {vdd} 595.0000n
+ {vdd} 595.1000n 0 605.0000n 0 605.1000n {vdd} 615.0000n {vdd} 615.1000n 0 625.0000n 0 625.1000n
+ {vdd} 635.0000n {vdd} 635.1000n 0 645.0000n 0 645.1000n {vdd} 655.0000n {vdd} 655.1000n 0 )
XDRV_din4 din4 din4_src vbench 0 sg13g2_inv_2
Vdin5 din5_src 0 pwl( 0 0 2.0000n {vdd} 35.0000n {vdd} 35.1000n 0 45.0000n 0 45.1000n {vdd} 55.0000n
+ {vdd} 55.1000n 0 65.0000n 0 65.1000n {vdd} 75.0000n {vdd} 75.1000n 0 85.0000n 0 85.1000n {vdd}
+ 95.0000n {vdd} 95.1000n 0 105.0000n 0 105.1000n {vdd} 115.0000n {vdd} 115.1000n 0 125.0000n 0
+ 125.1000n {vdd} 135.0000n {vdd} 135.1000n 0 145.0000n 0 145.1000n {vdd} 155.0000n {vdd} 155.1000n
+ 0 165.0000n 0 165.1000n {vdd} 175.0000n {vdd} 175.1000n 0 185.0000n 0 185.1000n {vdd} 195.0000n
+ {vdd} 195.1000n 0 205.0000n 0 205.1000n {vdd} 215.0000n {vdd} 215.1000n 0 225.0000n 0 225.1000n
+ {vdd} 235.0000n {vdd} 235.1000n 0 245.0000n 0 245.1000n {vdd} 255.0000n {vdd} 255.1000n 0
+ 265.0000n 0 265.1000n {vdd} 275.0000n {vdd} 275.1000n 0 285.0000n 0 285.1000n {vdd} 295.0000n
+ {vdd} 295.1000n 0 305.0000n 0 305.1000n {vdd} 315.0000n {vdd} 315.1000n 0 325.0000n 0 325.1000n
+ {vdd} 335.0000n {vdd} 335.1000n 0 355.0000n 0 355.1000n {vdd} 365.0000n {vdd} 365.1000n 0
+ 375.0000n 0 375.1000n {vdd} 385.0000n {vdd} 385.1000n 0 395.0000n 0 395.1000n {vdd} 405.0000n
+ {vdd} 405.1000n 0 415.0000n 0 415.1000n {vdd} 425.0000n {vdd} 425.1000n 0 435.0000n 0 435.1000n
+ {vdd} 445.0000n {vdd} 445.1000n 0 455.0000n 0 455.1000n {vdd} 465.0000n {vdd} 465.1000n 0
+ 475.0000n 0 475.1000n {vdd} 485.0000n {vdd} 485.1000n 0 495.0000n 0 495.1000n {vdd} 505.0000n
+ {vdd} 505.1000n 0 515.0000n 0 515.1000n {vdd} 525.0000n {vdd} 525.1000n 0 535.0000n 0 535.1000n
+ {vdd} 545.0000n {vdd} 545.1000n 0 555.0000n 0 555.1000n {vdd} 565.0000n {vdd} 565.1000n 0
+ 575.0000n 0 575.1000n {vdd} 585.0000n {vdd} 585.1000n 0 595.0000n 0 595.1000n {vdd} 605.0000n
+ {vdd} 605.1000n 0 615.0000n 0 615.1000n {vdd} 625.0000n {vdd} 625.1000n 0 635.0000n 0 635.1000n
+ {vdd} 645.0000n {vdd} 645.1000n 0 655.0000n 0 655.1000n {vdd} )
XDRV_din5 din5 din5_src vbench 0 sg13g2_inv_2
Vdin6 din6_src 0 pwl( 0 0 2.0000n {vdd} 25.0000n {vdd} 25.1000n 0 35.0000n 0 35.1000n {vdd} 45.0000n
+ {vdd} 45.1000n 0 55.0000n 0 55.1000n {vdd} 65.0000n {vdd} 65.1000n 0 75.0000n 0 75.1000n {vdd}
+ 85.0000n {vdd} 85.1000n 0 95.0000n 0 95.1000n {vdd} 105.0000n {vdd} 105.1000n 0 115.0000n 0
+ 115.1000n {vdd} 125.0000n {vdd} 125.1000n 0 135.0000n 0 135.1000n {vdd} 145.0000n {vdd} 145.1000n
+ 0 155.0000n 0 155.1000n {vdd} 165.0000n {vdd} 165.1000n 0 175.0000n 0 175.1000n {vdd} 185.0000n
+ {vdd} 185.1000n 0 195.0000n 0 195.1000n {vdd} 205.0000n {vdd} 205.1000n 0 215.0000n 0 215.1000n
+ {vdd} 225.0000n {vdd} 225.1000n 0 235.0000n 0 235.1000n {vdd} 245.0000n {vdd} 245.1000n 0
+ 255.0000n 0 255.1000n {vdd} 265.0000n {vdd} 265.1000n 0 275.0000n 0 275.1000n {vdd} 285.0000n
+ {vdd} 285.1000n 0 295.0000n 0 295.1000n {vdd} 305.0000n {vdd} 305.1000n 0 315.0000n 0 315.1000n
+ {vdd} 325.0000n {vdd} 325.1000n 0 335.0000n 0 335.1000n {vdd} 355.0000n {vdd} 355.1000n 0
+ 365.0000n 0 365.1000n {vdd} 375.0000n {vdd} 375.1000n 0 385.0000n 0 385.1000n {vdd} 395.0000n
+ {vdd} 395.1000n 0 405.0000n 0 405.1000n {vdd} 415.0000n {vdd} 415.1000n 0 425.0000n 0 425.1000n
+ {vdd} 435.0000n {vdd} 435.1000n 0 445.0000n 0 445.1000n {vdd} 455.0000n {vdd} 455.1000n 0
+ 465.0000n 0 465.1000n {vdd} 475.0000n {vdd} 475.1000n 0 485.0000n 0 485.1000n {vdd} 495.0000n
+ {vdd} 495.1000n 0 505.0000n 0 505.1000n {vdd} 515.0000n {vdd} 515.1000n 0 525.0000n 0 525.1000n
+ {vdd} 535.0000n {vdd} 535.1000n 0 545.0000n 0 545.1000n {vdd} 555.0000n {vdd} 555.1000n 0
+ 565.0000n 0 565.1000n {vdd} 575.0000n {vdd} 575.1000n 0 585.0000n 0 585.1000n {vdd} 595.0000n
+ {vdd} 595.1000n 0 605.0000n 0 605.1000n {vdd} 615.0000n {vdd} 615.1000n 0 625.0000n 0 625.1000n
+ {vdd} 635.0000n {vdd} 635.1000n 0 645.0000n 0 645.1000n {vdd} 655.0000n {vdd} 655.1000n 0 )
XDRV_din6 din6 din6_src vbench 0 sg13g2_inv_2
Vdin7 din7_src 0 pwl( 0 0 2.0000n {vdd} 35.0000n {vdd} 35.1000n 0 45.0000n 0 45.1000n {vdd} 55.0000n
+ {vdd} 55.1000n 0 65.0000n 0 65.1000n {vdd} 75.0000n {vdd} 75.1000n 0 85.0000n 0 85.1000n {vdd}
+ 95.0000n {vdd} 95.1000n 0 105.0000n 0 105.1000n {vdd} 115.0000n {vdd} 115.1000n 0 125.0000n 0
+ 125.1000n {vdd} 135.0000n {vdd} 135.1000n 0 145.0000n 0 145.1000n {vdd} 155.0000n {vdd} 155.1000n
+ 0 165.0000n 0 165.1000n {vdd} 175.0000n {vdd} 175.1000n 0 185.0000n 0 185.1000n {vdd} 195.0000n
+ {vdd} 195.1000n 0 205.0000n 0 205.1000n {vdd} 215.0000n {vdd} 215.1000n 0 225.0000n 0 225.1000n
+ {vdd} 235.0000n {vdd} 235.1000n 0 245.0000n 0 245.1000n {vdd} 255.0000n {vdd} 255.1000n 0
+ 265.0000n 0 265.1000n {vdd} 275.0000n {vdd} 275.1000n 0 285.0000n 0 285.1000n {vdd} 295.0000n
+ {vdd} 295.1000n 0 305.0000n 0 305.1000n {vdd} 315.0000n {vdd} 315.1000n 0 325.0000n 0 325.1000n
+ {vdd} 335.0000n {vdd} 335.1000n 0 355.0000n 0 355.1000n {vdd} 365.0000n {vdd} 365.1000n 0
+ 375.0000n 0 375.1000n {vdd} 385.0000n {vdd} 385.1000n 0 395.0000n 0 395.1000n {vdd} 405.0000n
+ {vdd} 405.1000n 0 415.0000n 0 415.1000n {vdd} 425.0000n {vdd} 425.1000n 0 435.0000n 0 435.1000n
+ {vdd} 445.0000n {vdd} 445.1000n 0 455.0000n 0 455.1000n {vdd} 465.0000n {vdd} 465.1000n 0
+ 475.0000n 0 475.1000n {vdd} 485.0000n {vdd} 485.1000n 0 495.0000n 0 495.1000n {vdd} 505.0000n
+ {vdd} 505.1000n 0 515.0000n 0 515.1000n {vdd} 525.0000n {vdd} 525.1000n 0 535.0000n 0 535.1000n
+ {vdd} 545.0000n {vdd} 545.1000n 0 555.0000n 0 555.1000n {vdd} 565.0000n {vdd} 565.1000n 0
+ 575.0000n 0 575.1000n {vdd} 585.0000n {vdd} 585.1000n 0 595.0000n 0 595.1000n {vdd} 605.0000n
+ {vdd} 605.1000n 0 615.0000n 0 615.1000n {vdd} 625.0000n {vdd} 625.1000n 0 635.0000n 0 635.1000n
+ {vdd} 645.0000n {vdd} 645.1000n 0 655.0000n 0 655.1000n {vdd} )
XDRV_din7 din7 din7_src vbench 0 sg13g2_inv_2
Vdin8 din8_src 0 pwl( 0 0 2.0000n {vdd} 25.0000n {vdd} 25.1000n 0 35.0000n 0 35.1000n {vdd} 45.0000n
+ {vdd} 45.1000n 0 55.0000n 0 55.1000n {vdd} 65.0000n {vdd} 65.1000n 0 75.0000n 0 75.1000n {vdd}
+ 85.0000n {vdd} 85.1000n 0 95.0000n 0 95.1000n {vdd} 105.0000n {vdd} 105.1000n 0 115.0000n 0
+ 115.1000n {vdd} 125.0000n {vdd} 125.1000n 0 135.0000n 0 135.1000n {vdd} 145.0000n {vdd} 145.1000n
+ 0 155.0000n 0 155.1000n {vdd} 165.0000n {vdd} 165.1000n 0 175.0000n 0 175.1000n {vdd} 185.0000n
+ {vdd} 185.1000n 0 195.0000n 0 195.1000n {vdd} 205.0000n {vdd} 205.1000n 0 215.0000n 0 215.1000n
+ {vdd} 225.0000n {vdd} 225.1000n 0 235.0000n 0 235.1000n {vdd} 245.0000n {vdd} 245.1000n 0
+ 255.0000n 0 255.1000n {vdd} 265.0000n {vdd} 265.1000n 0 275.0000n 0 275.1000n {vdd} 285.0000n
+ {vdd} 285.1000n 0 295.0000n 0 295.1000n {vdd} 305.0000n {vdd} 305.1000n 0 315.0000n 0 315.1000n
+ {vdd} 325.0000n {vdd} 325.1000n 0 335.0000n 0 335.1000n {vdd} 355.0000n {vdd} 355.1000n 0
+ 365.0000n 0 365.1000n {vdd} 375.0000n {vdd} 375.1000n 0 385.0000n 0 385.1000n {vdd} 395.0000n
+ {vdd} 395.1000n 0 405.0000n 0 405.1000n {vdd} 415.0000n {vdd} 415.1000n 0 425.0000n 0 425.1000n
+ {vdd} 435.0000n {vdd} 435.1000n 0 445.0000n 0 445.1000n {vdd} 455.0000n {vdd} 455.1000n 0
+ 465.0000n 0 465.1000n {vdd} 475.0000n {vdd} 475.1000n 0 485.0000n 0 485.1000n {vdd} 495.0000n
+ {vdd} 495.1000n 0 505.0000n 0 505.1000n {vdd} 515.0000n {vdd} 515.1000n 0 525.0000n 0 525.1000n
+ {vdd} 535.0000n {vdd} 535.1000n 0 545.0000n 0 545.1000n {vdd} 555.0000n {vdd} 555.1000n 0
+ 565.0000n 0 565.1000n {vdd} 575.0000n {vdd} 575.1000n 0 585.0000n 0 585.1000n {vdd} 595.0000n
+ {vdd} 595.1000n 0 605.0000n 0 605.1000n {vdd} 615.0000n {vdd} 615.1000n 0 625.0000n 0 625.1000n
+ {vdd} 635.0000n {vdd} 635.1000n 0 645.0000n 0 645.1000n {vdd} 655.0000n {vdd} 655.1000n 0 )
XDRV_din8 din8 din8_src vbench 0 sg13g2_inv_2
Vdin9 din9_src 0 pwl( 0 0 2.0000n {vdd} 35.0000n {vdd} 35.1000n 0 45.0000n 0 45.1000n {vdd} 55.0000n
+ {vdd} 55.1000n 0 65.0000n 0 65.1000n {vdd} 75.0000n {vdd} 75.1000n 0 85.0000n 0 85.1000n {vdd}
+ 95.0000n {vdd} 95.1000n 0 105.0000n 0 105.1000n {vdd} 115.0000n {vdd} 115.1000n 0 125.0000n 0
+ 125.1000n {vdd} 135.0000n {vdd} 135.1000n 0 145.0000n 0 145.1000n {vdd} 155.0000n {vdd} 155.1000n
+ 0 165.0000n 0 165.1000n {vdd} 175.0000n {vdd} 175.1000n 0 185.0000n 0 185.1000n {vdd} 195.0000n
+ {vdd} 195.1000n 0 205.0000n 0 205.1000n {vdd} 215.0000n {vdd} 215.1000n 0 225.0000n 0 225.1000n
+ {vdd} 235.0000n {vdd} 235.1000n 0 245.0000n 0 245.1000n {vdd} 255.0000n {vdd} 255.1000n 0
+ 265.0000n 0 265.1000n {vdd} 275.0000n {vdd} 275.1000n 0 285.0000n 0 285.1000n {vdd} 295.0000n
+ {vdd} 295.1000n 0 305.0000n 0 305.1000n {vdd} 315.0000n {vdd} 315.1000n 0 325.0000n 0 325.1000n
+ {vdd} 335.0000n {vdd} 335.1000n 0 355.0000n 0 355.1000n {vdd} 365.0000n {vdd} 365.1000n 0
+ 375.0000n 0 375.1000n {vdd} 385.0000n {vdd} 385.1000n 0 395.0000n 0 395.1000n {vdd} 405.0000n
+ {vdd} 405.1000n 0 415.0000n 0 415.1000n {vdd} 425.0000n {vdd} 425.1000n 0 435.0000n 0 435.1000n
+ {vdd} 445.0000n {vdd} 445.1000n 0 455.0000n 0 455.1000n {vdd} 465.0000n {vdd} 465.1000n 0
+ 475.0000n 0 475.1000n {vdd} 485.0000n {vdd} 485.1000n 0 495.0000n 0 495.1000n {vdd} 505.0000n
+ {vdd} 505.1000n 0 515.0000n 0 515.1000n {vdd} 525.0000n {vdd} 525.1000n 0 535.0000n 0 535.1000n
+ {vdd} 545.0000n {vdd} 545.1000n 0 555.0000n 0 555.1000n {vdd} 565.0000n {vdd} 565.1000n 0
+ 575.0000n 0 575.1000n {vdd} 585.0000n {vdd} 585.1000n 0 595.0000n 0 595.1000n {vdd} 605.0000n
+ {vdd} 605.1000n 0 615.0000n 0 615.1000n {vdd} 625.0000n {vdd} 625.1000n 0 635.0000n 0 635.1000n
+ {vdd} 645.0000n {vdd} 645.1000n 0 655.0000n 0 655.1000n {vdd} )
XDRV_din9 din9 din9_src vbench 0 sg13g2_inv_2
Vdin10 din10_src 0 pwl( 0 0 2.0000n {vdd} 25.0000n {vdd} 25.1000n 0 35.0000n 0 35.1000n {vdd}
+ 45.0000n {vdd} 45.1000n 0 55.0000n 0 55.1000n {vdd} 65.0000n {vdd} 65.1000n 0 75.0000n 0 75.1000n
+ {vdd} 85.0000n {vdd} 85.1000n 0 95.0000n 0 95.1000n {vdd} 105.0000n {vdd} 105.1000n 0 115.0000n 0
+ 115.1000n {vdd} 125.0000n {vdd} 125.1000n 0 135.0000n 0 135.1000n {vdd} 145.0000n {vdd} 145.1000n
+ 0 155.0000n 0 155.1000n {vdd} 165.0000n {vdd} 165.1000n 0 175.0000n 0 175.1000n {vdd} 185.0000n
+ {vdd} 185.1000n 0 195.0000n 0 195.1000n {vdd} 205.0000n {vdd} 205.1000n 0 215.0000n 0 215.1000n
+ {vdd} 225.0000n {vdd} 225.1000n 0 235.0000n 0 235.1000n {vdd} 245.0000n {vdd} 245.1000n 0
+ 255.0000n 0 255.1000n {vdd} 265.0000n {vdd} 265.1000n 0 275.0000n 0 275.1000n {vdd} 285.0000n
+ {vdd} 285.1000n 0 295.0000n 0 295.1000n {vdd} 305.0000n {vdd} 305.1000n 0 315.0000n 0 315.1000n
+ {vdd} 325.0000n {vdd} 325.1000n 0 335.0000n 0 335.1000n {vdd} 355.0000n {vdd} 355.1000n 0
+ 365.0000n 0 365.1000n {vdd} 375.0000n {vdd} 375.1000n 0 385.0000n 0 385.1000n {vdd} 395.0000n
+ {vdd} 395.1000n 0 405.0000n 0 405.1000n {vdd} 415.0000n {vdd} 415.1000n 0 425.0000n 0 425.1000n
+ {vdd} 435.0000n {vdd} 435.1000n 0 445.0000n 0 445.1000n {vdd} 455.0000n {vdd} 455.1000n 0
+ 465.0000n 0 465.1000n {vdd} 475.0000n {vdd} 475.1000n 0 485.0000n 0 485.1000n {vdd} 495.0000n
+ {vdd} 495.1000n 0 505.0000n 0 505.1000n {vdd} 515.0000n {vdd} 515.1000n 0 525.0000n 0 525.1000n
+ {vdd} 535.0000n {vdd} 535.1000n 0 545.0000n 0 545.1000n {vdd} 555.0000n {vdd} 555.1000n 0
+ 565.0000n 0 565.1000n {vdd} 575.0000n {vdd} 575.1000n 0 585.0000n 0 585.1000n {vdd} 595.0000n
+ {vdd} 595.1000n 0 605.0000n 0 605.1000n {vdd} 615.0000n {vdd} 615.1000n 0 625.0000n 0 625.1000n
+ {vdd} 635.0000n {vdd} 635.1000n 0 645.0000n 0 645.1000n {vdd} 655.0000n {vdd} 655.1000n 0 )
XDRV_din10 din10 din10_src vbench 0 sg13g2_inv_2
Vdin11 din11_src 0 pwl( 0 0 2.0000n {vdd} 35.0000n {vdd} 35.1000n 0 45.0000n 0 45.1000n {vdd}
+ 55.0000n {vdd} 55.1000n 0 65.0000n 0 65.1000n {vdd} 75.0000n {vdd} 75.1000n 0 85.0000n 0 85.1000n
+ {vdd} 95.0000n {vdd} 95.1000n 0 105.0000n 0 105.1000n {vdd} 115.0000n {vdd} 115.1000n 0 125.0000n
+ 0 125.1000n {vdd} 135.0000n {vdd} 135.1000n 0 145.0000n 0 145.1000n {vdd} 155.0000n {vdd}
+ 155.1000n 0 165.0000n 0 165.1000n {vdd} 175.0000n {vdd} 175.1000n 0 185.0000n 0 185.1000n {vdd}
+ 195.0000n {vdd} 195.1000n 0 205.0000n 0 205.1000n {vdd} 215.0000n {vdd} 215.1000n 0 225.0000n 0
+ 225.1000n {vdd} 235.0000n {vdd} 235.1000n 0 245.0000n 0 245.1000n {vdd} 255.0000n {vdd} 255.1000n
+ 0 265.0000n 0 265.1000n {vdd} 275.0000n {vdd} 275.1000n 0 285.0000n 0 285.1000n {vdd} 295.0000n
+ {vdd} 295.1000n 0 305.0000n 0 305.1000n {vdd} 315.0000n {vdd} 315.1000n 0 325.0000n 0 325.1000n
+ {vdd} 335.0000n {vdd} 335.1000n 0 355.0000n 0 355.1000n {vdd} 365.0000n {vdd} 365.1000n 0
+ 375.0000n 0 375.1000n {vdd} 385.0000n {vdd} 385.1000n 0 395.0000n 0 395.1000n {vdd} 405.0000n
+ {vdd} 405.1000n 0 415.0000n 0 415.1000n {vdd} 425.0000n {vdd} 425.1000n 0 435.0000n 0 435.1000n
+ {vdd} 445.0000n {vdd} 445.1000n 0 455.0000n 0 455.1000n {vdd} 465.0000n {vdd} 465.1000n 0
+ 475.0000n 0 475.1000n {vdd} 485.0000n {vdd} 485.1000n 0 495.0000n 0 495.1000n {vdd} 505.0000n
+ {vdd} 505.1000n 0 515.0000n 0 515.1000n {vdd} 525.0000n {vdd} 525.1000n 0 535.0000n 0 535.1000n
+ {vdd} 545.0000n {vdd} 545.1000n 0 555.0000n 0 555.1000n {vdd} 565.0000n {vdd} 565.1000n 0
+ 575.0000n 0 575.1000n {vdd} 585.0000n {vdd} 585.1000n 0 595.0000n 0 595.1000n {vdd} 605.0000n
+ {vdd} 605.1000n 0 615.0000n 0 615.1000n {vdd} 625.0000n {vdd} 625.1000n 0 635.0000n 0 635.1000n
+ {vdd} 645.0000n {vdd} 645.1000n 0 655.0000n 0 655.1000n {vdd} )
XDRV_din11 din11 din11_src vbench 0 sg13g2_inv_2
Vdin12 din12_src 0 pwl( 0 0 2.0000n {vdd} 25.0000n {vdd} 25.1000n 0 35.0000n 0 35.1000n {vdd}
+ 45.0000n {vdd} 45.1000n 0 55.0000n 0 55.1000n {vdd} 65.0000n {vdd} 65.1000n 0 75.0000n 0 75.1000n
+ {vdd} 85.0000n {vdd} 85.1000n 0 95.0000n 0 95.1000n {vdd} 105.0000n {vdd} 105.1000n 0 115.0000n 0
+ 115.1000n {vdd} 125.0000n {vdd} 125.1000n 0 135.0000n 0 135.1000n {vdd} 145.0000n {vdd} 145.1000n
+ 0 155.0000n 0 155.1000n {vdd} 165.0000n {vdd} 165.1000n 0 175.0000n 0 175.1000n {vdd} 185.0000n
+ {vdd} 185.1000n 0 195.0000n 0 195.1000n {vdd} 205.0000n {vdd} 205.1000n 0 215.0000n 0 215.1000n
+ {vdd} 225.0000n {vdd} 225.1000n 0 235.0000n 0 235.1000n {vdd} 245.0000n {vdd} 245.1000n 0
+ 255.0000n 0 255.1000n {vdd} 265.0000n {vdd} 265.1000n 0 275.0000n 0 275.1000n {vdd} 285.0000n
+ {vdd} 285.1000n 0 295.0000n 0 295.1000n {vdd} 305.0000n {vdd} 305.1000n 0 315.0000n 0 315.1000n
+ {vdd} 325.0000n {vdd} 325.1000n 0 335.0000n 0 335.1000n {vdd} 355.0000n {vdd} 355.1000n 0
+ 365.0000n 0 365.1000n {vdd} 375.0000n {vdd} 375.1000n 0 385.0000n 0 385.1000n {vdd} 395.0000n
+ {vdd} 395.1000n 0 405.0000n 0 405.1000n {vdd} 415.0000n {vdd} 415.1000n 0 425.0000n 0 425.1000n
+ {vdd} 435.0000n {vdd} 435.1000n 0 445.0000n 0 445.1000n {vdd} 455.0000n {vdd} 455.1000n 0
+ 465.0000n 0 465.1000n {vdd} 475.0000n {vdd} 475.1000n 0 485.0000n 0 485.1000n {vdd} 495.0000n
+ {vdd} 495.1000n 0 505.0000n 0 505.1000n {vdd} 515.0000n {vdd} 515.1000n 0 525.0000n 0 525.1000n
+ {vdd} 535.0000n {vdd} 535.1000n 0 545.0000n 0 545.1000n {vdd} 555.0000n {vdd} 555.1000n 0
+ 565.0000n 0 565.1000n {vdd} 575.0000n {vdd} 575.1000n 0 585.0000n 0 585.1000n {vdd} 595.0000n
+ {vdd} 595.1000n 0 605.0000n 0 605.1000n {vdd} 615.0000n {vdd} 615.1000n 0 625.0000n 0 625.1000n
+ {vdd} 635.0000n {vdd} 635.1000n 0 645.0000n 0 645.1000n {vdd} 655.0000n {vdd} 655.1000n 0 )
XDRV_din12 din12 din12_src vbench 0 sg13g2_inv_2
Vdin13 din13_src 0 pwl( 0 0 2.0000n {vdd} 35.0000n {vdd} 35.1000n 0 45.0000n 0 45.1000n {vdd}
+ 55.0000n {vdd} 55.1000n 0 65.0000n 0 65.1000n {vdd} 75.0000n {vdd} 75.1000n 0 85.0000n 0 85.1000n
+ {vdd} 95.0000n {vdd} 95.1000n 0 105.0000n 0 105.1000n {vdd} 115.0000n {vdd} 115.1000n 0 125.0000n
+ 0 125.1000n {vdd} 135.0000n {vdd} 135.1000n 0 145.0000n 0 145.1000n {vdd} 155.0000n {vdd}
+ 155.1000n 0 165.0000n 0 165.1000n {vdd} 175.0000n {vdd} 175.1000n 0 185.0000n 0 185.1000n {vdd}
+ 195.0000n {vdd} 195.1000n 0 205.0000n 0 205.1000n {vdd} 215.0000n {vdd} 215.1000n 0 225.0000n 0
+ 225.1000n {vdd} 235.0000n {vdd} 235.1000n 0 245.0000n 0 245.1000n {vdd} 255.0000n {vdd} 255.1000n
+ 0 265.0000n 0 265.1000n {vdd} 275.0000n {vdd} 275.1000n 0 285.0000n 0 285.1000n {vdd} 295.0000n
+ {vdd} 295.1000n 0 305.0000n 0 305.1000n {vdd} 315.0000n {vdd} 315.1000n 0 325.0000n 0 325.1000n
+ {vdd} 335.0000n {vdd} 335.1000n 0 355.0000n 0 355.1000n {vdd} 365.0000n {vdd} 365.1000n 0
+ 375.0000n 0 375.1000n {vdd} 385.0000n {vdd} 385.1000n 0 395.0000n 0 395.1000n {vdd} 405.0000n
+ {vdd} 405.1000n 0 415.0000n 0 415.1000n {vdd} 425.0000n {vdd} 425.1000n 0 435.0000n 0 435.1000n
+ {vdd} 445.0000n {vdd} 445.1000n 0 455.0000n 0 455.1000n {vdd} 465.0000n {vdd} 465.1000n 0
+ 475.0000n 0 475.1000n {vdd} 485.0000n {vdd} 485.1000n 0 495.0000n 0 495.1000n {vdd} 505.0000n
+ {vdd} 505.1000n 0 515.0000n 0 515.1000n {vdd} 525.0000n {vdd} 525.1000n 0 535.0000n 0 535.1000n
+ {vdd} 545.0000n {vdd} 545.1000n 0 555.0000n 0 555.1000n {vdd} 565.0000n {vdd} 565.1000n 0
+ 575.0000n 0 575.1000n {vdd} 585.0000n {vdd} 585.1000n 0 595.0000n 0 595.1000n {vdd} 605.0000n
+ {vdd} 605.1000n 0 615.0000n 0 615.1000n {vdd} 625.0000n {vdd} 625.1000n 0 635.0000n 0 635.1000n
+ {vdd} 645.0000n {vdd} 645.1000n 0 655.0000n 0 655.1000n {vdd} )
XDRV_din13 din13 din13_src vbench 0 sg13g2_inv_2
Vdin14 din14_src 0 pwl( 0 0 2.0000n {vdd} 25.0000n {vdd} 25.1000n 0 35.0000n 0 35.1000n {vdd}
+ 45.0000n {vdd} 45.1000n 0 55.0000n 0 55.1000n {vdd} 65.0000n {vdd} 65.1000n 0 75.0000n 0 75.1000n
+ {vdd} 85.0000n {vdd} 85.1000n 0 95.0000n 0 95.1000n {vdd} 105.0000n {vdd} 105.1000n 0 115.0000n 0
+ 115.1000n {vdd} 125.0000n {vdd} 125.1000n 0 135.0000n 0 135.1000n {vdd} 145.0000n {vdd} 145.1000n
+ 0 155.0000n 0 155.1000n {vdd} 165.0000n {vdd} 165.1000n 0 175.0000n 0 175.1000n {vdd} 185.0000n
+ {vdd} 185.1000n 0 195.0000n 0 195.1000n {vdd} 205.0000n {vdd} 205.1000n 0 215.0000n 0 215.1000n
+ {vdd} 225.0000n {vdd} 225.1000n 0 235.0000n 0 235.1000n {vdd} 245.0000n {vdd} 245.1000n 0
+ 255.0000n 0 255.1000n {vdd} 265.0000n {vdd} 265.1000n 0 275.0000n 0 275.1000n {vdd} 285.0000n
+ {vdd} 285.1000n 0 295.0000n 0 295.1000n {vdd} 305.0000n {vdd} 305.1000n 0 315.0000n 0 315.1000n
+ {vdd} 325.0000n {vdd} 325.1000n 0 335.0000n 0 335.1000n {vdd} 355.0000n {vdd} 355.1000n 0
+ 365.0000n 0 365.1000n {vdd} 375.0000n {vdd} 375.1000n 0 385.0000n 0 385.1000n {vdd} 395.0000n
+ {vdd} 395.1000n 0 405.0000n 0 405.1000n {vdd} 415.0000n {vdd} 415.1000n 0 425.0000n 0 425.1000n
+ {vdd} 435.0000n {vdd} 435.1000n 0 445.0000n 0 445.1000n {vdd} 455.0000n {vdd} 455.1000n 0
+ 465.0000n 0 465.1000n {vdd} 475.0000n {vdd} 475.1000n 0 485.0000n 0 485.1000n {vdd} 495.0000n
+ {vdd} 495.1000n 0 505.0000n 0 505.1000n {vdd} 515.0000n {vdd} 515.1000n 0 525.0000n 0 525.1000n
+ {vdd} 535.0000n {vdd} 535.1000n 0 545.0000n 0 545.1000n {vdd} 555.0000n {vdd} 555.1000n 0
+ 565.0000n 0 565.1000n {vdd} 575.0000n {vdd} 575.1000n 0 585.0000n 0 585.1000n {vdd} 595.0000n
+ {vdd} 595.1000n 0 605.0000n 0 605.1000n {vdd} 615.0000n {vdd} 615.1000n 0 625.0000n 0 625.1000n
+ {vdd} 635.0000n {vdd} 635.1000n 0 645.0000n 0 645.1000n {vdd} 655.0000n {vdd} 655.1000n 0 )
XDRV_din14 din14 din14_src vbench 0 sg13g2_inv_2
Vdin15 din15_src 0 pwl( 0 0 2.0000n {vdd} 35.0000n {vdd} 35.1000n 0 45.0000n 0 45.1000n {vdd}
+ 55.0000n {vdd} 55.1000n 0 65.0000n 0 65.1000n {vdd} 75.0000n {vdd} 75.1000n 0 85.0000n 0 85.1000n
+ {vdd} 95.0000n {vdd} 95.1000n 0 105.0000n 0 105.1000n {vdd} 115.0000n {vdd} 115.1000n 0 125.0000n
+ 0 125.1000n {vdd} 135.0000n {vdd} 135.1000n 0 145.0000n 0 145.1000n {vdd} 155.0000n {vdd}
+ 155.1000n 0 165.0000n 0 165.1000n {vdd} 175.0000n {vdd} 175.1000n 0 185.0000n 0 185.1000n {vdd}
+ 195.0000n {vdd} 195.1000n 0 205.0000n 0 205.1000n {vdd} 215.0000n {vdd} 215.1000n 0 225.0000n 0
+ 225.1000n {vdd} 235.0000n {vdd} 235.1000n 0 245.0000n 0 245.1000n {vdd} 255.0000n {vdd} 255.1000n
+ 0 265.0000n 0 265.1000n {vdd} 275.0000n {vdd} 275.1000n 0 285.0000n 0 285.1000n {vdd} 295.0000n
+ {vdd} 295.1000n 0 305.0000n 0 305.1000n {vdd} 315.0000n {vdd} 315.1000n 0 325.0000n 0 325.1000n
+ {vdd} 335.0000n {vdd} 335.1000n 0 355.0000n 0 355.1000n {vdd} 365.0000n {vdd} 365.1000n 0
+ 375.0000n 0 375.1000n {vdd} 385.0000n {vdd} 385.1000n 0 395.0000n 0 395.1000n {vdd} 405.0000n
+ {vdd} 405.1000n 0 415.0000n 0 415.1000n {vdd} 425.0000n {vdd} 425.1000n 0 435.0000n 0 435.1000n
+ {vdd} 445.0000n {vdd} 445.1000n 0 455.0000n 0 455.1000n {vdd} 465.0000n {vdd} 465.1000n 0
+ 475.0000n 0 475.1000n {vdd} 485.0000n {vdd} 485.1000n 0 495.0000n 0 495.1000n {vdd} 505.0000n
+ {vdd} 505.1000n 0 515.0000n 0 515.1000n {vdd} 525.0000n {vdd} 525.1000n 0 535.0000n 0 535.1000n
+ {vdd} 545.0000n {vdd} 545.1000n 0 555.0000n 0 555.1000n {vdd} 565.0000n {vdd} 565.1000n 0
+ 575.0000n 0 575.1000n {vdd} 585.0000n {vdd} 585.1000n 0 595.0000n 0 595.1000n {vdd} 605.0000n
+ {vdd} 605.1000n 0 615.0000n 0 615.1000n {vdd} 625.0000n {vdd} 625.1000n 0 635.0000n 0 635.1000n
+ {vdd} 645.0000n {vdd} 645.1000n 0 655.0000n 0 655.1000n {vdd} )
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
.option method=trap reltol=1e-3 klu xmu=0.49
.tran 10p 670.0000n 0 0.5000n
.control
save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8)
+ v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(xdut.wl0) v(xdut.wl1)
+ v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9)
+ v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15) v(xdut.pre_n)
+ v(xdut.enwl) v(xdut.sns_n) v(xdut.stb) v(xdut.wrp)
let supply = vdd
let vh = vdd/2
let vlow = vdd/10
let high = 0.8*vdd
let low = 0.2*vdd
run
set wr_singlescale
set wr_vecnames
option numdgt=5
wrdata function.dat v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(xdut.wl0)
+ v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8)
+ v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
+ v(xdut.pre_n) v(xdut.enwl) v(xdut.sns_n) v(xdut.stb) v(xdut.wrp)
.endc
.end
