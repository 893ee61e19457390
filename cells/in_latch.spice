.subckt in_latch D CLK CLK_N Q VDD VSS
* input stage, transparent while CLK is low
XMP1 P1 D VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMP2 X CLK P1 VDD sg13_lv_pmos w=0.3u l=0.13u
XMN2 X CLK_N N1 VSS sg13_lv_nmos w=0.15u l=0.13u
XMN1 N1 D VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* output inverter, sized for a predecoder or a write driver input
XMP3 Q X VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN3 Q X VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* keeper, closed while CLK is high; weak so the input stage wins at the falling edge
XMP4 P2 Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMP5 X CLK_N P2 VDD sg13_lv_pmos w=0.15u l=0.13u
XMN5 X CLK N2 VSS sg13_lv_nmos w=0.15u l=0.13u
XMN4 N2 Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends
