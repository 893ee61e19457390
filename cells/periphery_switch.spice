.subckt periphery_switch SLP VDD VDDP VSS

* header of the clock buffer, latches, generators and decoder, and of most of the column periphery too,
* since VDDP is one net; the generators draw 0.1 to 0.6 mA through the high phase at ss
* a stack of two at 0.2 um carries 1.8 times the current of one 0.3 um device for the same off-current
XMh1 VDDPM SLP VDD VDD sg13_lv_pmos w=415u l=0.2u
XMh2 VDDP SLP VDDPM VDD sg13_lv_pmos w=415u l=0.2u

* decoupling for the line drivers and the precharge; it costs nothing in sleep, where VDDP falls to about 20 mV;
* at 600 um the precharge after a write of all 16 columns pulled VDDP down far enough that the next read of the
* far word lost its DOUT flips at ss with fast passives, and 1200 um still lost one read
* VDDP is left to fall by the periphery's own leakage (about 20 us at ff, 125 C); a device that pulled it to
* 0 V raised the standby current to 1.00 uA, since the bitlines follow VDDP and the pass gates then leak more
XMd VSS VDDP VSS VSS sg13_lv_nmos w=1800u l=1u
.ends
