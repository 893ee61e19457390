* written by cells/gen_arrays.py; edit the script, not this file
.subckt sram16x16 CLK RDEN WREN SLEEP ADDR0 ADDR1 ADDR2 ADDR3 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 VDD VSS
* sleep control on VDD; every block but the cells and this control runs on the switched VDDP
XSC SLEEP CLK SLP SLPB HOLD AWAKE VDD VSS sleep_control
XPS SLP VDD VDDP VSS periphery_switch
XSW0 SLP SLPB VDD VDDP VSSA VSS column_switch
XSW1 SLP SLPB VDD VDDP VSSA VSS column_switch
XSW2 SLP SLPB VDD VDDP VSSA VSS column_switch
XSW3 SLP SLPB VDD VDDP VSSA VSS column_switch
XSW4 SLP SLPB VDD VDDP VSSA VSS column_switch
XSW5 SLP SLPB VDD VDDP VSSA VSS column_switch
XSW6 SLP SLPB VDD VDDP VSSA VSS column_switch
XSW7 SLP SLPB VDD VDDP VSSA VSS column_switch
XSW8 SLP SLPB VDD VDDP VSSA VSS column_switch
XSW9 SLP SLPB VDD VDDP VSSA VSS column_switch
XSW10 SLP SLPB VDD VDDP VSSA VSS column_switch
XSW11 SLP SLPB VDD VDDP VSSA VSS column_switch
XSW12 SLP SLPB VDD VDDP VSSA VSS column_switch
XSW13 SLP SLPB VDD VDDP VSSA VSS column_switch
XSW14 SLP SLPB VDD VDDP VSSA VSS column_switch
XSW15 SLP SLPB VDD VDDP VSSA VSS column_switch

XCK CLK AWAKE CLKT CLKI CLK_N VDDP VSS clock_buffer

* input latches, transparent while CLK is low
XLR RDEN CLKI CLK_N RDEN_L VDDP VSS in_latch
XLW WREN CLKI CLK_N WREN_L VDDP VSS in_latch
XLA0 ADDR0 CLKI CLK_N A0 VDDP VSS in_latch
XLA1 ADDR1 CLKI CLK_N A1 VDDP VSS in_latch
XLA2 ADDR2 CLKI CLK_N A2 VDDP VSS in_latch
XLA3 ADDR3 CLKI CLK_N A3 VDDP VSS in_latch
XLD0 DIN0 CLKI CLK_N D0 VDDP VSS in_latch
XLD1 DIN1 CLKI CLK_N D1 VDDP VSS in_latch
XLD2 DIN2 CLKI CLK_N D2 VDDP VSS in_latch
XLD3 DIN3 CLKI CLK_N D3 VDDP VSS in_latch
XLD4 DIN4 CLKI CLK_N D4 VDDP VSS in_latch
XLD5 DIN5 CLKI CLK_N D5 VDDP VSS in_latch
XLD6 DIN6 CLKI CLK_N D6 VDDP VSS in_latch
XLD7 DIN7 CLKI CLK_N D7 VDDP VSS in_latch
XLD8 DIN8 CLKI CLK_N D8 VDDP VSS in_latch
XLD9 DIN9 CLKI CLK_N D9 VDDP VSS in_latch
XLD10 DIN10 CLKI CLK_N D10 VDDP VSS in_latch
XLD11 DIN11 CLKI CLK_N D11 VDDP VSS in_latch
XLD12 DIN12 CLKI CLK_N D12 VDDP VSS in_latch
XLD13 DIN13 CLKI CLK_N D13 VDDP VSS in_latch
XLD14 DIN14 CLKI CLK_N D14 VDDP VSS in_latch
XLD15 DIN15 CLKI CLK_N D15 VDDP VSS in_latch

XT CLKT RDEN_L WREN_L PRE_N SPRE_N ENWL WRP SNS_N STB VDDP VSS timing
XDEC A0 A1 A2 A3 ENWL HOLD WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VSS row_decoder

* array; the word-line and bitline wire is in the drawn column's extraction
XCOL0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N SPRE_N WRP SNS_N STB D0 DOUT0 VDD VDDP VSSA VSS column
XCOL1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N SPRE_N WRP SNS_N STB D1 DOUT1 VDD VDDP VSSA VSS column
XCOL2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N SPRE_N WRP SNS_N STB D2 DOUT2 VDD VDDP VSSA VSS column
XCOL3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N SPRE_N WRP SNS_N STB D3 DOUT3 VDD VDDP VSSA VSS column
XCOL4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N SPRE_N WRP SNS_N STB D4 DOUT4 VDD VDDP VSSA VSS column
XCOL5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N SPRE_N WRP SNS_N STB D5 DOUT5 VDD VDDP VSSA VSS column
XCOL6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N SPRE_N WRP SNS_N STB D6 DOUT6 VDD VDDP VSSA VSS column
XCOL7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N SPRE_N WRP SNS_N STB D7 DOUT7 VDD VDDP VSSA VSS column
XCOL8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N SPRE_N WRP SNS_N STB D8 DOUT8 VDD VDDP VSSA VSS column
XCOL9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N SPRE_N WRP SNS_N STB D9 DOUT9 VDD VDDP VSSA VSS column
XCOL10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N SPRE_N WRP SNS_N STB D10 DOUT10 VDD VDDP VSSA VSS column
XCOL11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N SPRE_N WRP SNS_N STB D11 DOUT11 VDD VDDP VSSA VSS column
XCOL12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N SPRE_N WRP SNS_N STB D12 DOUT12 VDD VDDP VSSA VSS column
XCOL13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N SPRE_N WRP SNS_N STB D13 DOUT13 VDD VDDP VSSA VSS column
XCOL14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N SPRE_N WRP SNS_N STB D14 DOUT14 VDD VDDP VSSA VSS column
XCOL15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N SPRE_N WRP SNS_N STB D15 DOUT15 VDD VDDP VSSA VSS column
.ends
