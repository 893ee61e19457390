.subckt precharge PRE_N BL BLB VDD

* pull-ups restore a bitline from 0 V within 0.33 ns at ss, about a third of the pulse
XBL BL PRE_N VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XBLB BLB PRE_N VDD VDD sg13_lv_pmos w=0.8u l=0.13u

* equaliser
XEQ BL PRE_N BLB VDD sg13_lv_pmos w=0.5u l=0.13u

.ends precharge
