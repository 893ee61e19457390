.subckt sense_amp SNS_N STB SPRE_N BL BLB S SB VDD VSS

* isolation
XMPIL BL SNS_N S VDD sg13_lv_pmos w=0.6u l=0.13u     ; sense node follows the bitline within 0.1 ns, little added load
XMPIR BLB SNS_N SB VDD sg13_lv_pmos w=0.6u l=0.13u

* sense-node precharge and equalise
* SPRE_N is low while CLK is low and during Precharge. Precharge alone is 0.39 ns at ss with fast passives,
* too short to lift a node from 0 V and recharge the floating tail through the input pair.
XMPPL S SPRE_N VDD VDD sg13_lv_pmos w=0.4u l=0.13u    ; restores a full-swing node within the low phase
XMPPR SB SPRE_N VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XMPEQ S SPRE_N SB VDD sg13_lv_pmos w=0.4u l=0.13u

* input pair, about 1 um2 each for a 4 mV threshold sigma; short L keeps regeneration fast for the area
XMNL S SB TAIL VSS sg13_lv_nmos w=3u l=0.34u
XMNR SB S TAIL VSS sg13_lv_nmos w=3u l=0.34u

* restoring pair, strong enough to hold the common-mode dip above the output latch threshold
XMPL S SB VDD VDD sg13_lv_pmos w=2u l=0.15u
XMPR SB S VDD VDD sg13_lv_pmos w=2u l=0.15u

XMNT TAIL STB VSS VSS sg13_lv_nmos w=1.5u l=0.13u    ; tail, resolves 40 mV in 0.3 ns at ss
.ends
