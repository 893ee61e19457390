.subckt control_load PRE_N SPRE_N WRP SNS_N STB VDD VSS

* gates of 15 columns on each pulse line, for benches that hold one column;
* each device is as wide as the 15 columns' gates together and sits at their source and drain voltage
XPRE VDD PRE_N VDD VDD sg13_lv_pmos w=31.5u l=0.13u    ; 15 x (2 x 0.8 + 0.5) precharge
XSPRE VDD SPRE_N VDD VDD sg13_lv_pmos w=18u l=0.13u    ; 15 x 3 x 0.4 sense-node precharge
XWRP VSS WRP VSS VSS sg13_lv_nmos w=30u l=0.13u        ; 15 x 2 x 1.0 write stack, drain low: on VDDP it would be a DC path
XSNS VDD SNS_N VDD VDD sg13_lv_pmos w=18u l=0.13u      ; 15 x 2 x 0.6 isolation, on bitlines near VDD
XSTB VSS STB VSS VSS sg13_lv_nmos w=82.5u l=0.13u      ; 15 x (1.5 tail, 2 x 2 output latch)

* wire: 15 times what the drawn column's extraction puts on each line
CWPRE PRE_N VSS 13.7f
CWSPRE SPRE_N VSS 19.4f
CWWRP WRP VSS 22.2f
CWSNS SNS_N VSS 14.3f
CWSTB STB VSS 100.4f
.ends
