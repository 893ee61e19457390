* written by cells/gen_arrays.py; edit the script, not this file
.subckt column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N SPRE_N WRP SNS_N STB D DOUT VDD VDDP VSSA VSS
* row 0 sits next to the periphery, row 15 is the far cell
* cell pull-ups stay on VDD and pull-down sources on VSSA through sleep
XC0 WL0 BL BLB VDD VSSA VSS bitcell
XC1 WL1 BL BLB VDD VSSA VSS bitcell
XC2 WL2 BL BLB VDD VSSA VSS bitcell
XC3 WL3 BL BLB VDD VSSA VSS bitcell
XC4 WL4 BL BLB VDD VSSA VSS bitcell
XC5 WL5 BL BLB VDD VSSA VSS bitcell
XC6 WL6 BL BLB VDD VSSA VSS bitcell
XC7 WL7 BL BLB VDD VSSA VSS bitcell
XC8 WL8 BL BLB VDD VSSA VSS bitcell
XC9 WL9 BL BLB VDD VSSA VSS bitcell
XC10 WL10 BL BLB VDD VSSA VSS bitcell
XC11 WL11 BL BLB VDD VSSA VSS bitcell
XC12 WL12 BL BLB VDD VSSA VSS bitcell
XC13 WL13 BL BLB VDD VSSA VSS bitcell
XC14 WL14 BL BLB VDD VSSA VSS bitcell
XC15 WL15 BL BLB VDD VSSA VSS bitcell

* periphery on the switched supply
XP PRE_N BL BLB VDDP precharge
XW WRP D BL BLB VSS VDDP write_driver
XS SNS_N STB SPRE_N BL BLB S SB VDDP VSS sense_amp
XL S SB STB DOUT VDDP VSS dout_latch
.ends
