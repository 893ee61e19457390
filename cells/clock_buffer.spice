.subckt clock_buffer CLK CLKT CLKI CLK_N VDD VSS

* generators, one buffer from the pin so that their pulses start early
XBT CLKT CLK VDD VSS sg13g2_buf_4

* input latches
XB1 CLK1 CLK VDD VSS sg13g2_buf_2
XB2 CLKI CLK1 VDD VSS sg13g2_buf_8
XI1 CLK_N CLK1 VDD VSS sg13g2_inv_8
.ends
