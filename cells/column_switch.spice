.subckt column_switch SLP SLPB VDD VDDP VSSA VSS

* header: one column's share of the periphery supply; 0.3 um gives the least on-resistance for its off-current
XMh VDDP SLP VDD VDD sg13_lv_pmos w=6u l=0.3u

* footer of the array rail, a few mV under a read current
XMf VSSA SLPB VSS VSS sg13_lv_nmos w=4u l=0.13u

* clamp: two diode-connected NMOS hold VSSA near 0.35 V in sleep, where the cells' pull-up leakage balances it
XMc1 VSSA VSSA VSSM VSS sg13_lv_nmos w=0.5u l=0.13u
XMc2 VSSM VSSM VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* decoupling for the precharge of this column's bitlines
XMd VSS VDDP VSS VSS sg13_lv_nmos w=20u l=1u
.ends
