.subckt pulse_gen CLK EN OUT OUTB VDD VSS delay_length=20u width_length=20u delay_side=5u width_side=5u

* clock inverter
XMckp CLKB CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; latch clocks and two reset gates
XMckn CLKB CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* enable latch, transparent while CLK is low
XMlp1 LP1 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.057p pd=0.38u as=0.102p ps=1.28u ; EN settles in the low phase, so minimum strength
XMlp2 LB CLK LP1 VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.057p ps=0.38u
XMln2 LB CLKB LN1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p pd=0.98u as=0.0285p ps=0.38u
XMln1 LN1 EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0285p pd=0.38u as=0.051p ps=0.98u
XMlip L LB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; one gate load
XMlin L LB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMfp1 FP1 L VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.0285p pd=0.38u as=0.051p ps=0.98u ; keeper, only holds LB
XMfp2 LB CLKB FP1 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p pd=0.98u as=0.0285p ps=0.38u
XMfn2 LB CLK FN1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p pd=0.98u as=0.0285p ps=0.38u
XMfn1 FN1 L VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.0285p pd=0.38u as=0.051p ps=0.98u

* fire gate
XMgp1 FIREB CLK VDD VDD sg13_lv_pmos w=0.8u l=0.13u ; drives DRIVE1 and FIRE, about 4 um of gate
XMgp2 FIREB L VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XMgn2 FIREB CLK GN1 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p pd=2.68u as=0.19p ps=0.38u ; two-stack, CLK nearest the output
XMgn1 GN1 L VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.19p pd=0.38u as=0.34p ps=2.68u
XMfrp FIRE FIREB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ; drives the 3.6 um FIRE input of the output gate
XMfrn FIRE FIREB VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* delay section
XMdrp DRIVE1 FIREB VDD VDD sg13_lv_pmos w=2u l=0.13u ; about 1 kohm, small against every delay resistor but the Precharge one
XMdrn DRIVE1 FIREB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; the reset device empties the capacitor
XR1 DRIVE1 NODE1 VSS rppd w=0.5u l={delay_length}
XC1 NODE1 VSS cap_cmim w={delay_side} l={delay_side}
XMr1 NODE1 CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; empties 80 fF below 1% of VDD in the low phase at ss
* The RC nodes are sensed by plain inverters at twice minimum length. A smaller
* inverter lags the slow RC edge by more, and that lag grows like the logic at ss;
* a larger one draws more crowbar current (a few tens of fJ an edge at tt).
XMs1p SENSE1 NODE1 VDD VDD sg13_lv_pmos w=1.2u l=0.26u ; lag against crowbar, as above
XMs1n SENSE1 NODE1 VSS VSS sg13_lv_nmos w=1.2u l=0.26u
XMd1p DELAYED SENSE1 VDD VDD sg13_lv_pmos w=1u l=0.13u ; drives one output-gate input
XMd1n DELAYED SENSE1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* width section
XMd2p DRIVE2 SENSE1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ; its resistance is part of the width, kept small to load SENSE1 lightly
XMd2n DRIVE2 SENSE1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XR2 DRIVE2 NODE2 VSS rppd w=0.5u l={width_length}
XC2 NODE2 VSS cap_cmim w={width_side} l={width_side}
XMr2 NODE2 CLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; as XMr1
XMs2p LIVE NODE2 VDD VDD sg13_lv_pmos w=1.2u l=0.26u ; as XMs1p
XMs2n LIVE NODE2 VSS VSS sg13_lv_nmos w=1.2u l=0.26u

* output gate
* FIRE ends the pulse at the falling edge of CLK, before the two capacitors
* discharge in an unknown order.
XMop1 OUTB FIRE VDD VDD sg13_lv_pmos w=1.2u l=0.13u ; pulls OUTB up through about 12 um of driver gate
XMop2 OUTB DELAYED VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMop3 OUTB LIVE VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMon3 OUTB DELAYED ON2 VSS sg13_lv_nmos w=2.4u l=0.13u ad=0.816p pd=5.48u as=0.456p ps=0.38u ; three-stack, wide so that a short pulse keeps full swing at sf
XMon2 ON2 LIVE ON1 VSS sg13_lv_nmos w=2.4u l=0.13u ad=0.456p pd=0.38u as=0.456p ps=0.38u
XMon1 ON1 FIRE VSS VSS sg13_lv_nmos w=2.4u l=0.13u ad=0.456p pd=0.38u as=0.816p ps=5.48u
XMoip OUT OUTB VDD VDD sg13_lv_pmos w=1.6u l=0.13u ; fanout of five into an active-low line driver
XMoin OUT OUTB VSS VSS sg13_lv_nmos w=0.8u l=0.13u

.ends
