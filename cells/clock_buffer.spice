.subckt clock_buffer CLK AWAKE CLKT CLKI CLK_N VDD VSS

* the internal clock stays low while the macro sleeps and until CLK is low after wake
XG CKB CLK AWAKE VDD VSS sg13g2_nand2_2

* generators, one inverter from the gate so that their pulses start early
XBT CLKT CKB VDD VSS sg13g2_inv_4

* input latches
XB1 CLK1 CKB VDD VSS sg13g2_inv_2
XB2 CLKI CLK1 VDD VSS sg13g2_buf_8
XI1 CLK_N CLK1 VDD VSS sg13g2_inv_8
.ends
