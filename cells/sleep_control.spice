.subckt sleep_control SLEEP CLK SLP SLPB HOLD AWAKE VDD VSS

* always on, so every device here is small and every off path long or stacked

* footer drive, about 0.1 pF of footer gates; 0.3 um cuts the off-current of the pull-up to a third in sleep
XMsbp SLPB SLEEP VDD VDD sg13_lv_pmos w=2u l=0.3u
XMsbn SLPB SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* header drive, about 1.7 pF of header gates; SLP follows VDD through those gates while the supply ramps,
* so the pull-down stack has an inverter of its own, which comes up with the supply where SLPB, behind the
* footer gates, lags by a nanosecond; the stack is two high because it leaks through sleep
XMsip SLPS SLEEP VDD VDD sg13_lv_pmos w=1u l=0.3u
XMsin SLPS SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMsp SLP SLPS VDD VDD sg13_lv_pmos w=0.6u l=0.3u
XMsn1 SLP SLPS SM VSS sg13_lv_nmos w=6u l=0.13u
XMsn2 SM SLPS VSS VSS sg13_lv_nmos w=6u l=0.13u

* HOLD = SLEEP + HOLD.CLK: set at once by SLEEP, cleared only while CLK is low,
* so the internal clock never starts in the middle of a high phase
XMh1 HP SLEEP VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMh2 AWAKE HOLD HP VDD sg13_lv_pmos w=0.6u l=0.13u
XMh3 AWAKE CLK HP VDD sg13_lv_pmos w=0.6u l=0.13u
XMh4 AWAKE SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* CLK on top of the stack: HOLD, low all through the awake state, sits at the bottom, so the node between the
* two is charged from AWAKE while CLK is high and never pulled below ground when CLK falls
XMh5 AWAKE CLK HN VSS sg13_lv_nmos w=0.3u l=0.13u
XMh6 HN HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* HOLD gates 16 word-line clamps
XMhp HOLD AWAKE VDD VDD sg13_lv_pmos w=1u l=0.13u
XMhn HOLD AWAKE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
