.subckt dout_latch S SB STB DOUT VDD VSS

* sense-node inverters, skewed low so that the common-mode dip of the sense latch sets nothing
XMPS SI S VDD VDD sg13_lv_pmos w=1u l=0.13u          ; raises the stack gate within Strobe at ss, 1.0 V, -40 C
XMNS SI S VSS VSS sg13_lv_nmos w=3u l=0.13u          ; three times the pull-up puts the threshold near 0.43 VDD
XMPSB SBI SB VDD VDD sg13_lv_pmos w=1u l=0.13u
XMNSB SBI SB VSS VSS sg13_lv_nmos w=3u l=0.13u

* reset and set, enabled only while STB is high
XMNR1 Q SI NR VSS sg13_lv_nmos w=2u l=0.13u          ; four times the storage pull-up, which it must overcome cold at ss
XMNR2 NR STB VSS VSS sg13_lv_nmos w=2u l=0.13u
XMNS1 QB SBI NS VSS sg13_lv_nmos w=2u l=0.13u
XMNS2 NS STB VSS VSS sg13_lv_nmos w=2u l=0.13u

* storage
XMPQ Q QB VDD VDD sg13_lv_pmos w=0.5u l=0.13u        ; sets the DOUT fall time
XMNQ Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMPQB QB Q VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMNQB QB Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* output driver
XMPD DOUT QB VDD VDD sg13_lv_pmos w=1.6u l=0.13u     ; one inv_1 input and 10 fF of wire in about 60 ps at tt
XMND DOUT QB VSS VSS sg13_lv_nmos w=0.8u l=0.13u
.ends
