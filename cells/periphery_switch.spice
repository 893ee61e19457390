.subckt periphery_switch SLP VDD VDDP VSS

* header of the clock buffer, latches, generators and decoder
XMh VDDP SLP VDD VDD sg13_lv_pmos w=40u l=0.3u

* decoupling for the line drivers
XMd VSS VDDP VSS VSS sg13_lv_nmos w=200u l=1u
.ends
