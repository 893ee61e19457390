hold: DOUT through a long idle after a write of the opposite data
* written by benches/gen_decks.py from benches/sequences.py; edit those, not this file
.csparam vdd={vdd}
.csparam hold_value={hold_value}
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
+ 664.9500n 0 665.0500n {vdd} 669.9500n {vdd} 670.0500n 0 674.9500n 0 675.0500n {vdd} 679.9500n
+ {vdd} 680.0500n 0 684.9500n 0 685.0500n {vdd} 689.9500n {vdd} 690.0500n 0 694.9500n 0 695.0500n
+ {vdd} 699.9500n {vdd} 700.0500n 0 704.9500n 0 705.0500n {vdd} 709.9500n {vdd} 710.0500n 0
+ 714.9500n 0 715.0500n {vdd} 719.9500n {vdd} 720.0500n 0 724.9500n 0 725.0500n {vdd} 729.9500n
+ {vdd} 730.0500n 0 734.9500n 0 735.0500n {vdd} 739.9500n {vdd} 740.0500n 0 744.9500n 0 745.0500n
+ {vdd} 749.9500n {vdd} 750.0500n 0 754.9500n 0 755.0500n {vdd} 759.9500n {vdd} 760.0500n 0
+ 764.9500n 0 765.0500n {vdd} 769.9500n {vdd} 770.0500n 0 774.9500n 0 775.0500n {vdd} 779.9500n
+ {vdd} 780.0500n 0 784.9500n 0 785.0500n {vdd} 789.9500n {vdd} 790.0500n 0 794.9500n 0 795.0500n
+ {vdd} 799.9500n {vdd} 800.0500n 0 804.9500n 0 805.0500n {vdd} 809.9500n {vdd} 810.0500n 0
+ 814.9500n 0 815.0500n {vdd} 819.9500n {vdd} 820.0500n 0 824.9500n 0 825.0500n {vdd} 829.9500n
+ {vdd} 830.0500n 0 834.9500n 0 835.0500n {vdd} 839.9500n {vdd} 840.0500n 0 844.9500n 0 845.0500n
+ {vdd} 849.9500n {vdd} 850.0500n 0 854.9500n 0 855.0500n {vdd} 859.9500n {vdd} 860.0500n 0
+ 864.9500n 0 865.0500n {vdd} 869.9500n {vdd} 870.0500n 0 874.9500n 0 875.0500n {vdd} 879.9500n
+ {vdd} 880.0500n 0 884.9500n 0 885.0500n {vdd} 889.9500n {vdd} 890.0500n 0 894.9500n 0 895.0500n
+ {vdd} 899.9500n {vdd} 900.0500n 0 904.9500n 0 905.0500n {vdd} 909.9500n {vdd} 910.0500n 0
+ 914.9500n 0 915.0500n {vdd} 919.9500n {vdd} 920.0500n 0 924.9500n 0 925.0500n {vdd} 929.9500n
+ {vdd} 930.0500n 0 934.9500n 0 935.0500n {vdd} 939.9500n {vdd} 940.0500n 0 944.9500n 0 945.0500n
+ {vdd} 949.9500n {vdd} 950.0500n 0 954.9500n 0 955.0500n {vdd} 959.9500n {vdd} 960.0500n 0
+ 964.9500n 0 965.0500n {vdd} 969.9500n {vdd} 970.0500n 0 974.9500n 0 975.0500n {vdd} 979.9500n
+ {vdd} 980.0500n 0 984.9500n 0 985.0500n {vdd} 989.9500n {vdd} 990.0500n 0 994.9500n 0 995.0500n
+ {vdd} 999.9500n {vdd} 1000.0500n 0 1004.9500n 0 1005.0500n {vdd} 1009.9500n {vdd} 1010.0500n 0
+ 1014.9500n 0 1015.0500n {vdd} 1019.9500n {vdd} 1020.0500n 0 1024.9500n 0 1025.0500n {vdd}
+ 1029.9500n {vdd} 1030.0500n 0 1034.9500n 0 1035.0500n {vdd} 1039.9500n {vdd} 1040.0500n 0
+ 1044.9500n 0 1045.0500n {vdd} 1049.9500n {vdd} 1050.0500n 0 1054.9500n 0 1055.0500n {vdd}
+ 1059.9500n {vdd} 1060.0500n 0 1064.9500n 0 1065.0500n {vdd} 1069.9500n {vdd} 1070.0500n 0
+ 1074.9500n 0 1075.0500n {vdd} 1079.9500n {vdd} 1080.0500n 0 1084.9500n 0 1085.0500n {vdd}
+ 1089.9500n {vdd} 1090.0500n 0 1094.9500n 0 1095.0500n {vdd} 1099.9500n {vdd} 1100.0500n 0
+ 1104.9500n 0 1105.0500n {vdd} 1109.9500n {vdd} 1110.0500n 0 1114.9500n 0 1115.0500n {vdd}
+ 1119.9500n {vdd} 1120.0500n 0 1124.9500n 0 1125.0500n {vdd} 1129.9500n {vdd} 1130.0500n 0
+ 1134.9500n 0 1135.0500n {vdd} 1139.9500n {vdd} 1140.0500n 0 1144.9500n 0 1145.0500n {vdd}
+ 1149.9500n {vdd} 1150.0500n 0 1154.9500n 0 1155.0500n {vdd} 1159.9500n {vdd} 1160.0500n 0
+ 1164.9500n 0 1165.0500n {vdd} 1169.9500n {vdd} 1170.0500n 0 1174.9500n 0 1175.0500n {vdd}
+ 1179.9500n {vdd} 1180.0500n 0 1184.9500n 0 1185.0500n {vdd} 1189.9500n {vdd} 1190.0500n 0
+ 1194.9500n 0 1195.0500n {vdd} 1199.9500n {vdd} 1200.0500n 0 1204.9500n 0 1205.0500n {vdd}
+ 1209.9500n {vdd} 1210.0500n 0 1214.9500n 0 1215.0500n {vdd} 1219.9500n {vdd} 1220.0500n 0
+ 1224.9500n 0 1225.0500n {vdd} 1229.9500n {vdd} 1230.0500n 0 1234.9500n 0 1235.0500n {vdd}
+ 1239.9500n {vdd} 1240.0500n 0 1244.9500n 0 1245.0500n {vdd} 1249.9500n {vdd} 1250.0500n 0
+ 1254.9500n 0 1255.0500n {vdd} 1259.9500n {vdd} 1260.0500n 0 1264.9500n 0 1265.0500n {vdd}
+ 1269.9500n {vdd} 1270.0500n 0 1274.9500n 0 1275.0500n {vdd} 1279.9500n {vdd} 1280.0500n 0
+ 1284.9500n 0 1285.0500n {vdd} 1289.9500n {vdd} 1290.0500n 0 1294.9500n 0 1295.0500n {vdd}
+ 1299.9500n {vdd} 1300.0500n 0 1304.9500n 0 1305.0500n {vdd} 1309.9500n {vdd} 1310.0500n 0
+ 1314.9500n 0 1315.0500n {vdd} 1319.9500n {vdd} 1320.0500n 0 1324.9500n 0 1325.0500n {vdd}
+ 1329.9500n {vdd} 1330.0500n 0 1334.9500n 0 1335.0500n {vdd} 1339.9500n {vdd} 1340.0500n 0
+ 1344.9500n 0 1345.0500n {vdd} 1349.9500n {vdd} 1350.0500n 0 1354.9500n 0 1355.0500n {vdd}
+ 1359.9500n {vdd} 1360.0500n 0 1364.9500n 0 1365.0500n {vdd} 1369.9500n {vdd} 1370.0500n 0
+ 1374.9500n 0 1375.0500n {vdd} 1379.9500n {vdd} 1380.0500n 0 1384.9500n 0 1385.0500n {vdd}
+ 1389.9500n {vdd} 1390.0500n 0 1394.9500n 0 1395.0500n {vdd} 1399.9500n {vdd} 1400.0500n 0
+ 1404.9500n 0 1405.0500n {vdd} 1409.9500n {vdd} 1410.0500n 0 1414.9500n 0 1415.0500n {vdd}
+ 1419.9500n {vdd} 1420.0500n 0 1424.9500n 0 1425.0500n {vdd} 1429.9500n {vdd} 1430.0500n 0
+ 1434.9500n 0 1435.0500n {vdd} 1439.9500n {vdd} 1440.0500n 0 1444.9500n 0 1445.0500n {vdd}
+ 1449.9500n {vdd} 1450.0500n 0 1454.9500n 0 1455.0500n {vdd} 1459.9500n {vdd} 1460.0500n 0
+ 1464.9500n 0 1465.0500n {vdd} 1469.9500n {vdd} 1470.0500n 0 1474.9500n 0 1475.0500n {vdd}
+ 1479.9500n {vdd} 1480.0500n 0 1484.9500n 0 1485.0500n {vdd} 1489.9500n {vdd} 1490.0500n 0
+ 1494.9500n 0 1495.0500n {vdd} 1499.9500n {vdd} 1500.0500n 0 1504.9500n 0 1505.0500n {vdd}
+ 1509.9500n {vdd} 1510.0500n 0 1514.9500n 0 1515.0500n {vdd} 1519.9500n {vdd} 1520.0500n 0
+ 1524.9500n 0 1525.0500n {vdd} 1529.9500n {vdd} 1530.0500n 0 1534.9500n 0 1535.0500n {vdd}
+ 1539.9500n {vdd} 1540.0500n 0 1544.9500n 0 1545.0500n {vdd} 1549.9500n {vdd} 1550.0500n 0
+ 1554.9500n 0 1555.0500n {vdd} 1559.9500n {vdd} 1560.0500n 0 1564.9500n 0 1565.0500n {vdd}
+ 1569.9500n {vdd} 1570.0500n 0 1574.9500n 0 1575.0500n {vdd} 1579.9500n {vdd} 1580.0500n 0
+ 1584.9500n 0 1585.0500n {vdd} 1589.9500n {vdd} 1590.0500n 0 1594.9500n 0 1595.0500n {vdd}
+ 1599.9500n {vdd} 1600.0500n 0 1604.9500n 0 1605.0500n {vdd} 1609.9500n {vdd} 1610.0500n 0
+ 1614.9500n 0 1615.0500n {vdd} 1619.9500n {vdd} 1620.0500n 0 1624.9500n 0 1625.0500n {vdd}
+ 1629.9500n {vdd} 1630.0500n 0 1634.9500n 0 1635.0500n {vdd} 1639.9500n {vdd} 1640.0500n 0
+ 1644.9500n 0 1645.0500n {vdd} 1649.9500n {vdd} 1650.0500n 0 1654.9500n 0 1655.0500n {vdd}
+ 1659.9500n {vdd} 1660.0500n 0 1664.9500n 0 1665.0500n {vdd} 1669.9500n {vdd} 1670.0500n 0
+ 1674.9500n 0 1675.0500n {vdd} 1679.9500n {vdd} 1680.0500n 0 1684.9500n 0 1685.0500n {vdd}
+ 1689.9500n {vdd} 1690.0500n 0 1694.9500n 0 1695.0500n {vdd} 1699.9500n {vdd} 1700.0500n 0
+ 1704.9500n 0 1705.0500n {vdd} 1709.9500n {vdd} 1710.0500n 0 1714.9500n 0 1715.0500n {vdd}
+ 1719.9500n {vdd} 1720.0500n 0 1724.9500n 0 1725.0500n {vdd} 1729.9500n {vdd} 1730.0500n 0
+ 1734.9500n 0 1735.0500n {vdd} 1739.9500n {vdd} 1740.0500n 0 1744.9500n 0 1745.0500n {vdd}
+ 1749.9500n {vdd} 1750.0500n 0 1754.9500n 0 1755.0500n {vdd} 1759.9500n {vdd} 1760.0500n 0
+ 1764.9500n 0 1765.0500n {vdd} 1769.9500n {vdd} 1770.0500n 0 1774.9500n 0 1775.0500n {vdd}
+ 1779.9500n {vdd} 1780.0500n 0 1784.9500n 0 1785.0500n {vdd} 1789.9500n {vdd} 1790.0500n 0
+ 1794.9500n 0 1795.0500n {vdd} 1799.9500n {vdd} 1800.0500n 0 1804.9500n 0 1805.0500n {vdd}
+ 1809.9500n {vdd} 1810.0500n 0 1814.9500n 0 1815.0500n {vdd} 1819.9500n {vdd} 1820.0500n 0
+ 1824.9500n 0 1825.0500n {vdd} 1829.9500n {vdd} 1830.0500n 0 1834.9500n 0 1835.0500n {vdd}
+ 1839.9500n {vdd} 1840.0500n 0 1844.9500n 0 1845.0500n {vdd} 1849.9500n {vdd} 1850.0500n 0
+ 1854.9500n 0 1855.0500n {vdd} 1859.9500n {vdd} 1860.0500n 0 1864.9500n 0 1865.0500n {vdd}
+ 1869.9500n {vdd} 1870.0500n 0 1874.9500n 0 1875.0500n {vdd} 1879.9500n {vdd} 1880.0500n 0
+ 1884.9500n 0 1885.0500n {vdd} 1889.9500n {vdd} 1890.0500n 0 1894.9500n 0 1895.0500n {vdd}
+ 1899.9500n {vdd} 1900.0500n 0 1904.9500n 0 1905.0500n {vdd} 1909.9500n {vdd} 1910.0500n 0
+ 1914.9500n 0 1915.0500n {vdd} 1919.9500n {vdd} 1920.0500n 0 1924.9500n 0 1925.0500n {vdd}
+ 1929.9500n {vdd} 1930.0500n 0 1934.9500n 0 1935.0500n {vdd} 1939.9500n {vdd} 1940.0500n 0
+ 1944.9500n 0 1945.0500n {vdd} 1949.9500n {vdd} 1950.0500n 0 1954.9500n 0 1955.0500n {vdd}
+ 1959.9500n {vdd} 1960.0500n 0 1964.9500n 0 1965.0500n {vdd} 1969.9500n {vdd} 1970.0500n 0
+ 1974.9500n 0 1975.0500n {vdd} 1979.9500n {vdd} 1980.0500n 0 1984.9500n 0 1985.0500n {vdd}
+ 1989.9500n {vdd} 1990.0500n 0 1994.9500n 0 1995.0500n {vdd} 1999.9500n {vdd} 2000.0500n 0
+ 2004.9500n 0 2005.0500n {vdd} 2009.9500n {vdd} 2010.0500n 0 2014.9500n 0 2015.0500n {vdd}
+ 2019.9500n {vdd} 2020.0500n 0 2024.9500n 0 2025.0500n {vdd} 2029.9500n {vdd} 2030.0500n 0
+ 2034.9500n 0 2035.0500n {vdd} 2039.9500n {vdd} 2040.0500n 0 2044.9500n 0 2045.0500n {vdd}
+ 2049.9500n {vdd} 2050.0500n 0 2054.9500n 0 2055.0500n {vdd} 2059.9500n {vdd} 2060.0500n 0
+ 2064.9500n 0 2065.0500n {vdd} 2069.9500n {vdd} 2070.0500n 0 2074.9500n 0 2075.0500n {vdd}
+ 2079.9500n {vdd} 2080.0500n 0 2084.9500n 0 2085.0500n {vdd} 2089.9500n {vdd} 2090.0500n 0
+ 2094.9500n 0 2095.0500n {vdd} 2099.9500n {vdd} 2100.0500n 0 2104.9500n 0 2105.0500n {vdd}
+ 2109.9500n {vdd} 2110.0500n 0 2114.9500n 0 2115.0500n {vdd} 2119.9500n {vdd} 2120.0500n 0
+ 2124.9500n 0 2125.0500n {vdd} 2129.9500n {vdd} 2130.0500n 0 2134.9500n 0 2135.0500n {vdd}
+ 2139.9500n {vdd} 2140.0500n 0 2144.9500n 0 2145.0500n {vdd} 2149.9500n {vdd} 2150.0500n 0
+ 2154.9500n 0 2155.0500n {vdd} 2159.9500n {vdd} 2160.0500n 0 2164.9500n 0 2165.0500n {vdd}
+ 2169.9500n {vdd} 2170.0500n 0 2174.9500n 0 2175.0500n {vdd} 2179.9500n {vdd} 2180.0500n 0
+ 2184.9500n 0 2185.0500n {vdd} 2189.9500n {vdd} 2190.0500n 0 2194.9500n 0 2195.0500n {vdd}
+ 2199.9500n {vdd} 2200.0500n 0 2204.9500n 0 2205.0500n {vdd} 2209.9500n {vdd} 2210.0500n 0
+ 2214.9500n 0 2215.0500n {vdd} 2219.9500n {vdd} 2220.0500n 0 2224.9500n 0 2225.0500n {vdd}
+ 2229.9500n {vdd} 2230.0500n 0 2234.9500n 0 2235.0500n {vdd} 2239.9500n {vdd} 2240.0500n 0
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
+ 2514.9500n 0 2515.0500n {vdd} 2519.9500n {vdd} 2520.0500n 0 2524.9500n 0 2525.0500n {vdd}
+ 2529.9500n {vdd} 2530.0500n 0 2534.9500n 0 2535.0500n {vdd} 2539.9500n {vdd} 2540.0500n 0
+ 2544.9500n 0 2545.0500n {vdd} 2549.9500n {vdd} 2550.0500n 0 2554.9500n 0 2555.0500n {vdd}
+ 2559.9500n {vdd} 2560.0500n 0 2564.9500n 0 2565.0500n {vdd} 2569.9500n {vdd} 2570.0500n 0
+ 2574.9500n 0 2575.0500n {vdd} 2579.9500n {vdd} 2580.0500n 0 2584.9500n 0 2585.0500n {vdd}
+ 2589.9500n {vdd} 2590.0500n 0 2594.9500n 0 2595.0500n {vdd} 2599.9500n {vdd} 2600.0500n 0
+ 2604.9500n 0 2605.0500n {vdd} 2609.9500n {vdd} 2610.0500n 0 2614.9500n 0 2615.0500n {vdd}
+ 2619.9500n {vdd} 2620.0500n 0 2624.9500n 0 2625.0500n {vdd} 2629.9500n {vdd} 2630.0500n 0
+ 2634.9500n 0 2635.0500n {vdd} 2639.9500n {vdd} 2640.0500n 0 2644.9500n 0 2645.0500n {vdd}
+ 2649.9500n {vdd} 2650.0500n 0 2654.9500n 0 2655.0500n {vdd} 2659.9500n {vdd} 2660.0500n 0
+ 2664.9500n 0 2665.0500n {vdd} 2669.9500n {vdd} 2670.0500n 0 2674.9500n 0 2675.0500n {vdd}
+ 2679.9500n {vdd} 2680.0500n 0 2684.9500n 0 2685.0500n {vdd} 2689.9500n {vdd} 2690.0500n 0
+ 2694.9500n 0 2695.0500n {vdd} 2699.9500n {vdd} 2700.0500n 0 2704.9500n 0 2705.0500n {vdd}
+ 2709.9500n {vdd} 2710.0500n 0 2714.9500n 0 2715.0500n {vdd} 2719.9500n {vdd} 2720.0500n 0
+ 2724.9500n 0 2725.0500n {vdd} 2729.9500n {vdd} 2730.0500n 0 2734.9500n 0 2735.0500n {vdd}
+ 2739.9500n {vdd} 2740.0500n 0 2744.9500n 0 2745.0500n {vdd} 2749.9500n {vdd} 2750.0500n 0
+ 2754.9500n 0 2755.0500n {vdd} 2759.9500n {vdd} 2760.0500n 0 2764.9500n 0 2765.0500n {vdd}
+ 2769.9500n {vdd} 2770.0500n 0 2774.9500n 0 2775.0500n {vdd} 2779.9500n {vdd} 2780.0500n 0
+ 2784.9500n 0 2785.0500n {vdd} 2789.9500n {vdd} 2790.0500n 0 2794.9500n 0 2795.0500n {vdd}
+ 2799.9500n {vdd} 2800.0500n 0 2804.9500n 0 2805.0500n {vdd} 2809.9500n {vdd} 2810.0500n 0
+ 2814.9500n 0 2815.0500n {vdd} 2819.9500n {vdd} 2820.0500n 0 2824.9500n 0 2825.0500n {vdd}
+ 2829.9500n {vdd} 2830.0500n 0 2834.9500n 0 2835.0500n {vdd} 2839.9500n {vdd} 2840.0500n 0
+ 2844.9500n 0 2845.0500n {vdd} 2849.9500n {vdd} 2850.0500n 0 2854.9500n 0 2855.0500n {vdd}
+ 2859.9500n {vdd} 2860.0500n 0 2864.9500n 0 2865.0500n {vdd} 2869.9500n {vdd} 2870.0500n 0
+ 2874.9500n 0 2875.0500n {vdd} 2879.9500n {vdd} 2880.0500n 0 2884.9500n 0 2885.0500n {vdd}
+ 2889.9500n {vdd} 2890.0500n 0 2894.9500n 0 2895.0500n {vdd} 2899.9500n {vdd} 2900.0500n 0
+ 2904.9500n 0 2905.0500n {vdd} 2909.9500n {vdd} 2910.0500n 0 2914.9500n 0 2915.0500n {vdd}
+ 2919.9500n {vdd} 2920.0500n 0 2924.9500n 0 2925.0500n {vdd} 2929.9500n {vdd} 2930.0500n 0
+ 2934.9500n 0 2935.0500n {vdd} 2939.9500n {vdd} 2940.0500n 0 2944.9500n 0 2945.0500n {vdd}
+ 2949.9500n {vdd} 2950.0500n 0 2954.9500n 0 2955.0500n {vdd} 2959.9500n {vdd} 2960.0500n 0
+ 2964.9500n 0 2965.0500n {vdd} 2969.9500n {vdd} 2970.0500n 0 2974.9500n 0 2975.0500n {vdd}
+ 2979.9500n {vdd} 2980.0500n 0 2984.9500n 0 2985.0500n {vdd} 2989.9500n {vdd} 2990.0500n 0
+ 2994.9500n 0 2995.0500n {vdd} 2999.9500n {vdd} 3000.0500n 0 3004.9500n 0 3005.0500n {vdd}
+ 3009.9500n {vdd} 3010.0500n 0 3014.9500n 0 3015.0500n {vdd} 3019.9500n {vdd} 3020.0500n 0
+ 3024.9500n 0 3025.0500n {vdd} 3029.9500n {vdd} 3030.0500n 0 3034.9500n 0 3035.0500n {vdd}
+ 3039.9500n {vdd} 3040.0500n 0 3044.9500n 0 3045.0500n {vdd} 3049.9500n {vdd} 3050.0500n 0
+ 3054.9500n 0 3055.0500n {vdd} 3059.9500n {vdd} 3060.0500n 0 3064.9500n 0 3065.0500n {vdd}
+ 3069.9500n {vdd} 3070.0500n 0 3074.9500n 0 3075.0500n {vdd} 3079.9500n {vdd} 3080.0500n 0
+ 3084.9500n 0 3085.0500n {vdd} 3089.9500n {vdd} 3090.0500n 0 3094.9500n 0 3095.0500n {vdd}
+ 3099.9500n {vdd} 3100.0500n 0 3104.9500n 0 3105.0500n {vdd} 3109.9500n {vdd} 3110.0500n 0
+ 3114.9500n 0 3115.0500n {vdd} 3119.9500n {vdd} 3120.0500n 0 3124.9500n 0 3125.0500n {vdd}
+ 3129.9500n {vdd} 3130.0500n 0 3134.9500n 0 3135.0500n {vdd} 3139.9500n {vdd} 3140.0500n 0
+ 3144.9500n 0 3145.0500n {vdd} 3149.9500n {vdd} 3150.0500n 0 3154.9500n 0 3155.0500n {vdd}
+ 3159.9500n {vdd} 3160.0500n 0 3164.9500n 0 3165.0500n {vdd} 3169.9500n {vdd} 3170.0500n 0
+ 3174.9500n 0 3175.0500n {vdd} 3179.9500n {vdd} 3180.0500n 0 3184.9500n 0 3185.0500n {vdd}
+ 3189.9500n {vdd} 3190.0500n 0 3194.9500n 0 3195.0500n {vdd} 3199.9500n {vdd} 3200.0500n 0
+ 3204.9500n 0 3205.0500n {vdd} 3209.9500n {vdd} 3210.0500n 0 3214.9500n 0 3215.0500n {vdd}
+ 3219.9500n {vdd} 3220.0500n 0 3224.9500n 0 3225.0500n {vdd} 3229.9500n {vdd} 3230.0500n 0
+ 3234.9500n 0 3235.0500n {vdd} 3239.9500n {vdd} 3240.0500n 0 3244.9500n 0 3245.0500n {vdd}
+ 3249.9500n {vdd} 3250.0500n 0 3254.9500n 0 3255.0500n {vdd} 3259.9500n {vdd} 3260.0500n 0
+ 3264.9500n 0 3265.0500n {vdd} 3269.9500n {vdd} 3270.0500n 0 3274.9500n 0 3275.0500n {vdd}
+ 3279.9500n {vdd} 3280.0500n 0 3284.9500n 0 3285.0500n {vdd} 3289.9500n {vdd} 3290.0500n 0
+ 3294.9500n 0 3295.0500n {vdd} 3299.9500n {vdd} 3300.0500n 0 3304.9500n 0 3305.0500n {vdd}
+ 3309.9500n {vdd} 3310.0500n 0 3314.9500n 0 3315.0500n {vdd} 3319.9500n {vdd} 3320.0500n 0
+ 3324.9500n 0 3325.0500n {vdd} 3329.9500n {vdd} 3330.0500n 0 3334.9500n 0 3335.0500n {vdd}
+ 3339.9500n {vdd} 3340.0500n 0 3344.9500n 0 3345.0500n {vdd} 3349.9500n {vdd} 3350.0500n 0
+ 3354.9500n 0 3355.0500n {vdd} 3359.9500n {vdd} 3360.0500n 0 3364.9500n 0 3365.0500n {vdd}
+ 3369.9500n {vdd} 3370.0500n 0 3374.9500n 0 3375.0500n {vdd} 3379.9500n {vdd} 3380.0500n 0
+ 3384.9500n 0 3385.0500n {vdd} 3389.9500n {vdd} 3390.0500n 0 3394.9500n 0 3395.0500n {vdd}
+ 3399.9500n {vdd} 3400.0500n 0 3404.9500n 0 3405.0500n {vdd} 3409.9500n {vdd} 3410.0500n 0
+ 3414.9500n 0 3415.0500n {vdd} 3419.9500n {vdd} 3420.0500n 0 3424.9500n 0 3425.0500n {vdd}
+ 3429.9500n {vdd} 3430.0500n 0 3434.9500n 0 3435.0500n {vdd} 3439.9500n {vdd} 3440.0500n 0
+ 3444.9500n 0 3445.0500n {vdd} 3449.9500n {vdd} 3450.0500n 0 3454.9500n 0 3455.0500n {vdd}
+ 3459.9500n {vdd} 3460.0500n 0 3464.9500n 0 3465.0500n {vdd} 3469.9500n {vdd} 3470.0500n 0
+ 3474.9500n 0 3475.0500n {vdd} 3479.9500n {vdd} 3480.0500n 0 3484.9500n 0 3485.0500n {vdd}
+ 3489.9500n {vdd} 3490.0500n 0 3494.9500n 0 3495.0500n {vdd} 3499.9500n {vdd} 3500.0500n 0
+ 3504.9500n 0 3505.0500n {vdd} 3509.9500n {vdd} 3510.0500n 0 3514.9500n 0 3515.0500n {vdd}
+ 3519.9500n {vdd} 3520.0500n 0 3524.9500n 0 3525.0500n {vdd} 3529.9500n {vdd} 3530.0500n 0
+ 3534.9500n 0 3535.0500n {vdd} 3539.9500n {vdd} 3540.0500n 0 3544.9500n 0 3545.0500n {vdd}
+ 3549.9500n {vdd} 3550.0500n 0 3554.9500n 0 3555.0500n {vdd} 3559.9500n {vdd} 3560.0500n 0
+ 3564.9500n 0 3565.0500n {vdd} 3569.9500n {vdd} 3570.0500n 0 3574.9500n 0 3575.0500n {vdd}
+ 3579.9500n {vdd} 3580.0500n 0 3584.9500n 0 3585.0500n {vdd} 3589.9500n {vdd} 3590.0500n 0
+ 3594.9500n 0 3595.0500n {vdd} 3599.9500n {vdd} 3600.0500n 0 3604.9500n 0 3605.0500n {vdd}
+ 3609.9500n {vdd} 3610.0500n 0 3614.9500n 0 3615.0500n {vdd} 3619.9500n {vdd} 3620.0500n 0
+ 3624.9500n 0 3625.0500n {vdd} 3629.9500n {vdd} 3630.0500n 0 3634.9500n 0 3635.0500n {vdd}
+ 3639.9500n {vdd} 3640.0500n 0 3644.9500n 0 3645.0500n {vdd} 3649.9500n {vdd} 3650.0500n 0
+ 3654.9500n 0 3655.0500n {vdd} 3659.9500n {vdd} 3660.0500n 0 3664.9500n 0 3665.0500n {vdd}
+ 3669.9500n {vdd} 3670.0500n 0 3674.9500n 0 3675.0500n {vdd} 3679.9500n {vdd} 3680.0500n 0
+ 3684.9500n 0 3685.0500n {vdd} 3689.9500n {vdd} 3690.0500n 0 3694.9500n 0 3695.0500n {vdd}
+ 3699.9500n {vdd} 3700.0500n 0 3704.9500n 0 3705.0500n {vdd} 3709.9500n {vdd} 3710.0500n 0
+ 3714.9500n 0 3715.0500n {vdd} 3719.9500n {vdd} 3720.0500n 0 3724.9500n 0 3725.0500n {vdd}
+ 3729.9500n {vdd} 3730.0500n 0 3734.9500n 0 3735.0500n {vdd} 3739.9500n {vdd} 3740.0500n 0
+ 3744.9500n 0 3745.0500n {vdd} 3749.9500n {vdd} 3750.0500n 0 3754.9500n 0 3755.0500n {vdd}
+ 3759.9500n {vdd} 3760.0500n 0 3764.9500n 0 3765.0500n {vdd} 3769.9500n {vdd} 3770.0500n 0
+ 3774.9500n 0 3775.0500n {vdd} 3779.9500n {vdd} 3780.0500n 0 3784.9500n 0 3785.0500n {vdd}
+ 3789.9500n {vdd} 3790.0500n 0 3794.9500n 0 3795.0500n {vdd} 3799.9500n {vdd} 3800.0500n 0
+ 3804.9500n 0 3805.0500n {vdd} 3809.9500n {vdd} 3810.0500n 0 3814.9500n 0 3815.0500n {vdd}
+ 3819.9500n {vdd} 3820.0500n 0 3824.9500n 0 3825.0500n {vdd} 3829.9500n {vdd} 3830.0500n 0
+ 3834.9500n 0 3835.0500n {vdd} 3839.9500n {vdd} 3840.0500n 0 3844.9500n 0 3845.0500n {vdd}
+ 3849.9500n {vdd} 3850.0500n 0 3854.9500n 0 3855.0500n {vdd} 3859.9500n {vdd} 3860.0500n 0
+ 3864.9500n 0 3865.0500n {vdd} 3869.9500n {vdd} 3870.0500n 0 3874.9500n 0 3875.0500n {vdd}
+ 3879.9500n {vdd} 3880.0500n 0 3884.9500n 0 3885.0500n {vdd} 3889.9500n {vdd} 3890.0500n 0
+ 3894.9500n 0 3895.0500n {vdd} 3899.9500n {vdd} 3900.0500n 0 3904.9500n 0 3905.0500n {vdd}
+ 3909.9500n {vdd} 3910.0500n 0 3914.9500n 0 3915.0500n {vdd} 3919.9500n {vdd} 3920.0500n 0
+ 3924.9500n 0 3925.0500n {vdd} 3929.9500n {vdd} 3930.0500n 0 3934.9500n 0 3935.0500n {vdd}
+ 3939.9500n {vdd} 3940.0500n 0 3944.9500n 0 3945.0500n {vdd} 3949.9500n {vdd} 3950.0500n 0
+ 3954.9500n 0 3955.0500n {vdd} 3959.9500n {vdd} 3960.0500n 0 3964.9500n 0 3965.0500n {vdd}
+ 3969.9500n {vdd} 3970.0500n 0 3974.9500n 0 3975.0500n {vdd} 3979.9500n {vdd} 3980.0500n 0
+ 3984.9500n 0 3985.0500n {vdd} 3989.9500n {vdd} 3990.0500n 0 3994.9500n 0 3995.0500n {vdd}
+ 3999.9500n {vdd} 4000.0500n 0 4004.9500n 0 4005.0500n {vdd} 4009.9500n {vdd} 4010.0500n 0
+ 4014.9500n 0 4015.0500n {vdd} 4019.9500n {vdd} 4020.0500n 0 4024.9500n 0 4025.0500n {vdd}
+ 4029.9500n {vdd} 4030.0500n 0 4034.9500n 0 4035.0500n {vdd} 4039.9500n {vdd} 4040.0500n 0
+ 4044.9500n 0 4045.0500n {vdd} 4049.9500n {vdd} 4050.0500n 0 4054.9500n 0 4055.0500n {vdd}
+ 4059.9500n {vdd} 4060.0500n 0 4064.9500n 0 4065.0500n {vdd} 4069.9500n {vdd} 4070.0500n 0
+ 4074.9500n 0 4075.0500n {vdd} 4079.9500n {vdd} 4080.0500n 0 4084.9500n 0 4085.0500n {vdd}
+ 4089.9500n {vdd} 4090.0500n 0 4094.9500n 0 4095.0500n {vdd} 4099.9500n {vdd} 4100.0500n 0
+ 4104.9500n 0 4105.0500n {vdd} 4109.9500n {vdd} 4110.0500n 0 4114.9500n 0 4115.0500n {vdd}
+ 4119.9500n {vdd} 4120.0500n 0 4124.9500n 0 4125.0500n {vdd} 4129.9500n {vdd} 4130.0500n 0
+ 4134.9500n 0 4135.0500n {vdd} 4139.9500n {vdd} 4140.0500n 0 4144.9500n 0 4145.0500n {vdd}
+ 4149.9500n {vdd} 4150.0500n 0 4154.9500n 0 4155.0500n {vdd} 4159.9500n {vdd} 4160.0500n 0
+ 4164.9500n 0 4165.0500n {vdd} 4169.9500n {vdd} 4170.0500n 0 4174.9500n 0 4175.0500n {vdd}
+ 4179.9500n {vdd} 4180.0500n 0 4184.9500n 0 4185.0500n {vdd} 4189.9500n {vdd} 4190.0500n 0
+ 4194.9500n 0 4195.0500n {vdd} 4199.9500n {vdd} 4200.0500n 0 4204.9500n 0 4205.0500n {vdd}
+ 4209.9500n {vdd} 4210.0500n 0 4214.9500n 0 4215.0500n {vdd} 4219.9500n {vdd} 4220.0500n 0
+ 4224.9500n 0 4225.0500n {vdd} 4229.9500n {vdd} 4230.0500n 0 4234.9500n 0 4235.0500n {vdd}
+ 4239.9500n {vdd} 4240.0500n 0 4244.9500n 0 4245.0500n {vdd} 4249.9500n {vdd} 4250.0500n 0
+ 4254.9500n 0 4255.0500n {vdd} 4259.9500n {vdd} 4260.0500n 0 4264.9500n 0 4265.0500n {vdd}
+ 4269.9500n {vdd} 4270.0500n 0 4274.9500n 0 4275.0500n {vdd} 4279.9500n {vdd} 4280.0500n 0
+ 4284.9500n 0 4285.0500n {vdd} 4289.9500n {vdd} 4290.0500n 0 4294.9500n 0 4295.0500n {vdd}
+ 4299.9500n {vdd} 4300.0500n 0 4304.9500n 0 4305.0500n {vdd} 4309.9500n {vdd} 4310.0500n 0
+ 4314.9500n 0 4315.0500n {vdd} 4319.9500n {vdd} 4320.0500n 0 4324.9500n 0 4325.0500n {vdd}
+ 4329.9500n {vdd} 4330.0500n 0 4334.9500n 0 4335.0500n {vdd} 4339.9500n {vdd} 4340.0500n 0
+ 4344.9500n 0 4345.0500n {vdd} 4349.9500n {vdd} 4350.0500n 0 4354.9500n 0 4355.0500n {vdd}
+ 4359.9500n {vdd} 4360.0500n 0 4364.9500n 0 4365.0500n {vdd} 4369.9500n {vdd} 4370.0500n 0
+ 4374.9500n 0 4375.0500n {vdd} 4379.9500n {vdd} 4380.0500n 0 4384.9500n 0 4385.0500n {vdd}
+ 4389.9500n {vdd} 4390.0500n 0 4394.9500n 0 4395.0500n {vdd} 4399.9500n {vdd} 4400.0500n 0
+ 4404.9500n 0 4405.0500n {vdd} 4409.9500n {vdd} 4410.0500n 0 4414.9500n 0 4415.0500n {vdd}
+ 4419.9500n {vdd} 4420.0500n 0 4424.9500n 0 4425.0500n {vdd} 4429.9500n {vdd} 4430.0500n 0
+ 4434.9500n 0 4435.0500n {vdd} 4439.9500n {vdd} 4440.0500n 0 4444.9500n 0 4445.0500n {vdd}
+ 4449.9500n {vdd} 4450.0500n 0 4454.9500n 0 4455.0500n {vdd} 4459.9500n {vdd} 4460.0500n 0
+ 4464.9500n 0 4465.0500n {vdd} 4469.9500n {vdd} 4470.0500n 0 4474.9500n 0 4475.0500n {vdd}
+ 4479.9500n {vdd} 4480.0500n 0 4484.9500n 0 4485.0500n {vdd} 4489.9500n {vdd} 4490.0500n 0
+ 4494.9500n 0 4495.0500n {vdd} 4499.9500n {vdd} 4500.0500n 0 4504.9500n 0 4505.0500n {vdd}
+ 4509.9500n {vdd} 4510.0500n 0 4514.9500n 0 4515.0500n {vdd} 4519.9500n {vdd} 4520.0500n 0
+ 4524.9500n 0 4525.0500n {vdd} 4529.9500n {vdd} 4530.0500n 0 4534.9500n 0 4535.0500n {vdd}
+ 4539.9500n {vdd} 4540.0500n 0 4544.9500n 0 4545.0500n {vdd} 4549.9500n {vdd} 4550.0500n 0
+ 4554.9500n 0 4555.0500n {vdd} 4559.9500n {vdd} 4560.0500n 0 4564.9500n 0 4565.0500n {vdd}
+ 4569.9500n {vdd} 4570.0500n 0 4574.9500n 0 4575.0500n {vdd} 4579.9500n {vdd} 4580.0500n 0
+ 4584.9500n 0 4585.0500n {vdd} 4589.9500n {vdd} 4590.0500n 0 4594.9500n 0 4595.0500n {vdd}
+ 4599.9500n {vdd} 4600.0500n 0 4604.9500n 0 4605.0500n {vdd} 4609.9500n {vdd} 4610.0500n 0
+ 4614.9500n 0 4615.0500n {vdd} 4619.9500n {vdd} 4620.0500n 0 4624.9500n 0 4625.0500n {vdd}
+ 4629.9500n {vdd} 4630.0500n 0 4634.9500n 0 4635.0500n {vdd} 4639.9500n {vdd} 4640.0500n 0
+ 4644.9500n 0 4645.0500n {vdd} 4649.9500n {vdd} 4650.0500n 0 4654.9500n 0 4655.0500n {vdd}
+ 4659.9500n {vdd} 4660.0500n 0 4664.9500n 0 4665.0500n {vdd} 4669.9500n {vdd} 4670.0500n 0
+ 4674.9500n 0 4675.0500n {vdd} 4679.9500n {vdd} 4680.0500n 0 4684.9500n 0 4685.0500n {vdd}
+ 4689.9500n {vdd} 4690.0500n 0 4694.9500n 0 4695.0500n {vdd} 4699.9500n {vdd} 4700.0500n 0
+ 4704.9500n 0 4705.0500n {vdd} 4709.9500n {vdd} 4710.0500n 0 4714.9500n 0 4715.0500n {vdd}
+ 4719.9500n {vdd} 4720.0500n 0 4724.9500n 0 4725.0500n {vdd} 4729.9500n {vdd} 4730.0500n 0
+ 4734.9500n 0 4735.0500n {vdd} 4739.9500n {vdd} 4740.0500n 0 4744.9500n 0 4745.0500n {vdd}
+ 4749.9500n {vdd} 4750.0500n 0 4754.9500n 0 4755.0500n {vdd} 4759.9500n {vdd} 4760.0500n 0
+ 4764.9500n 0 4765.0500n {vdd} 4769.9500n {vdd} 4770.0500n 0 4774.9500n 0 4775.0500n {vdd}
+ 4779.9500n {vdd} 4780.0500n 0 4784.9500n 0 4785.0500n {vdd} 4789.9500n {vdd} 4790.0500n 0
+ 4794.9500n 0 4795.0500n {vdd} 4799.9500n {vdd} 4800.0500n 0 4804.9500n 0 4805.0500n {vdd}
+ 4809.9500n {vdd} 4810.0500n 0 4814.9500n 0 4815.0500n {vdd} 4819.9500n {vdd} 4820.0500n 0
+ 4824.9500n 0 4825.0500n {vdd} 4829.9500n {vdd} 4830.0500n 0 4834.9500n 0 4835.0500n {vdd}
+ 4839.9500n {vdd} 4840.0500n 0 4844.9500n 0 4845.0500n {vdd} 4849.9500n {vdd} 4850.0500n 0
+ 4854.9500n 0 4855.0500n {vdd} 4859.9500n {vdd} 4860.0500n 0 4864.9500n 0 4865.0500n {vdd}
+ 4869.9500n {vdd} 4870.0500n 0 4874.9500n 0 4875.0500n {vdd} 4879.9500n {vdd} 4880.0500n 0
+ 4884.9500n 0 4885.0500n {vdd} 4889.9500n {vdd} 4890.0500n 0 4894.9500n 0 4895.0500n {vdd}
+ 4899.9500n {vdd} 4900.0500n 0 4904.9500n 0 4905.0500n {vdd} 4909.9500n {vdd} 4910.0500n 0
+ 4914.9500n 0 4915.0500n {vdd} 4919.9500n {vdd} 4920.0500n 0 4924.9500n 0 4925.0500n {vdd}
+ 4929.9500n {vdd} 4930.0500n 0 4934.9500n 0 4935.0500n {vdd} 4939.9500n {vdd} 4940.0500n 0
+ 4944.9500n 0 4945.0500n {vdd} 4949.9500n {vdd} 4950.0500n 0 4954.9500n 0 4955.0500n {vdd}
+ 4959.9500n {vdd} 4960.0500n 0 4964.9500n 0 4965.0500n {vdd} 4969.9500n {vdd} 4970.0500n 0
+ 4974.9500n 0 4975.0500n {vdd} 4979.9500n {vdd} 4980.0500n 0 4984.9500n 0 4985.0500n {vdd}
+ 4989.9500n {vdd} 4990.0500n 0 4994.9500n 0 4995.0500n {vdd} 4999.9500n {vdd} 5000.0500n 0
+ 5004.9500n 0 5005.0500n {vdd} 5009.9500n {vdd} 5010.0500n 0 5014.9500n 0 5015.0500n {vdd}
+ 5019.9500n {vdd} 5020.0500n 0 5024.9500n 0 5025.0500n {vdd} 5029.9500n {vdd} 5030.0500n 0
+ 5034.9500n 0 5035.0500n {vdd} 5039.9500n {vdd} 5040.0500n 0 5044.9500n 0 5045.0500n {vdd}
+ 5049.9500n {vdd} 5050.0500n 0 5054.9500n 0 5055.0500n {vdd} )
XDRV_clk clk clk_src vbench 0 sg13g2_inv_2
Vrden rden_src 0 pwl( 0 0 2.0000n {vdd} 35.0000n {vdd} 35.1000n 0 45.0000n 0 45.1000n {vdd} )
XDRV_rden rden rden_src vbench 0 sg13g2_inv_2
Vwren wren_src 0 pwl( 0 0 2.0000n {vdd} 25.0000n {vdd} 25.1000n 0 35.0000n 0 35.1000n {vdd} 45.0000n
+ {vdd} 45.1000n 0 55.0000n 0 55.1000n {vdd} )
XDRV_wren wren wren_src vbench 0 sg13g2_inv_2
Vaddr0 addr0_src 0 pwl( 0 0 2.0000n {vdd} 25.0000n {vdd} 25.1000n 0 55.0000n 0 55.1000n {vdd} )
XDRV_addr0 addr0 addr0_src vbench 0 sg13g2_inv_2
Vaddr1 addr1_src 0 pwl( 0 0 2.0000n {vdd} 25.0000n {vdd} 25.1000n 0 55.0000n 0 55.1000n {vdd} )
XDRV_addr1 addr1 addr1_src vbench 0 sg13g2_inv_2
Vaddr2 addr2_src 0 pwl( 0 0 2.0000n {vdd} )
XDRV_addr2 addr2 addr2_src vbench 0 sg13g2_inv_2
Vaddr3 addr3_src 0 pwl( 0 0 2.0000n {vdd} )
XDRV_addr3 addr3 addr3_src vbench 0 sg13g2_inv_2
Vdin0 din0_src 0 pwl( 0 0 2.0000n {vdd*hold_value} 25.0000n {vdd*hold_value} 25.1000n
+ {vdd*(1-hold_value)} 45.0000n {vdd*(1-hold_value)} 45.1000n {vdd*hold_value} )
XDRV_din0 din0 din0_src vbench 0 sg13g2_inv_2
Vsleep sleep 0 0
.option method=trap reltol=1e-3 klu
.tran 10p 20060.0000n 0 100.0000n
.control
save v(dout)
let supply = vdd
let vh = vdd/2
let vlow = vdd/10
let high = 0.8*vdd
let low = 0.2*vdd
run
let target = hold_value*supply
let shift = abs(v(dout) - target)
meas tran dout_read find v(dout) at=49.0000n
let read_errors = abs(dout_read - target) gt low
meas tran worst max shift from=60.0000n to=20060.0000n
let dout_flips = worst gt low
echo "dout_worst_shift_v = $&worst"
echo "dout_flips = $&dout_flips"
echo "read_errors = $&read_errors"
.endc
.end
