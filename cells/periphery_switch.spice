.subckt periphery_switch SLP VDD VDDP VSS

* header of the clock buffer, latches, generators and decoder, and of most of the column periphery too,
* since VDDP is one net; the generators draw 0.1 to 0.6 mA through the high phase at ss
XMh VDDP SLP VDD VDD sg13_lv_pmos w=160u l=0.3u

* decoupling for the line drivers; it costs nothing in sleep, where VDDP is near 0 V
XMd VSS VDDP VSS VSS sg13_lv_nmos w=600u l=1u
.ends
