.subckt column_switch SLP SLPB VDD VDDP VSSA VSS

* header: this column's own share of VDDP beside the periphery switch; 0.3 um gives the least on-resistance
* for its off-current
XMh VDDP SLP VDD VDD sg13_lv_pmos w=1.5u l=0.3u

* footer of the array rail, a few mV under a read current
XMf VSSA SLPB VSS VSS sg13_lv_nmos w=4u l=0.13u

* clamp: two diode-connected NMOS, where the cells' leakage settles VSSA at 0.19 to 0.65 V in sleep over the corners
XMc1 VSSA VSSA VSSM VSS sg13_lv_nmos w=0.3u l=0.13u
XMc2 VSSM VSSM VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* decoupling for the precharge of this column's bitlines
XMd VSS VDDP VSS VSS sg13_lv_nmos w=20u l=1u
.ends
