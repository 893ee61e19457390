.subckt timing CLK RDEN WREN PRE_N SPRE_N ENWL WRP SNS_N STB VDD VSS

* enable gating, WREN wins
XMaip RDENB RDEN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; enables settle in the low phase, so minimum strength
XMain RDENB RDEN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMbp1 AN1 RDEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.114p pd=0.38u as=0.204p ps=1.88u ; two-stack pull-up of a NOR
XMbp2 ACCESSB WREN AN1 VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.114p ps=0.38u
XMbn1 ACCESSB RDEN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMbn2 ACCESSB WREN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMcp ACCESS ACCESSB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; two latch inputs
XMcn ACCESS ACCESSB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMdp1 RN1 RDENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.114p pd=0.38u as=0.204p ps=1.88u ; as XMbp1
XMdp2 READ WREN RN1 VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.114p ps=0.38u
XMdn1 READ RDENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMdn2 READ WREN VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* generators
* Resistors are rppd 0.5 um wide (260 ohm/sq) and capacitors square cap_cmim
* (1.5 fF/um2). Precharge starts on logic delay alone, so its delay section is
* the smallest that can be drawn.
XPRE CLK ACCESS PRE_OUT PRE_OUTB VDD VSS pulse_gen delay_length=2.0u width_length=16.0u delay_side=2.0u width_side=3.6u
XENWL CLK ACCESS ENWL_OUT ENWL_OUTB VDD VSS pulse_gen delay_length=31.8u width_length=36.6u delay_side=6.3u width_side=6.3u
XWRP CLK WREN WRP_OUT WRP_OUTB VDD VSS pulse_gen delay_length=31.8u width_length=44.1u delay_side=6.3u width_side=5.2u
XSNS CLK READ SNS_OUT SNS_OUTB VDD VSS pulse_gen delay_length=30.4u width_length=22.5u delay_side=6.3u width_side=5.2u
XSTB CLK READ STB_OUT STB_OUTB VDD VSS pulse_gen delay_length=52.8u width_length=40.0u delay_side=7.3u width_side=3.6u

* line drivers
XMpre_p PRE_N PRE_OUT VDD VDD sg13_lv_pmos w=8u l=0.13u ; about 60 fF: 48 PMOS gates and the wire
XMpre_n PRE_N PRE_OUT VSS VSS sg13_lv_nmos w=4u l=0.13u
XMenwl_p ENWL ENWL_OUTB VDD VDD sg13_lv_pmos w=6u l=0.13u ; about 60 fF: 16 row gates and the wire
XMenwl_n ENWL ENWL_OUTB VSS VSS sg13_lv_nmos w=3u l=0.13u
XMwrp_p WRP WRP_OUTB VDD VDD sg13_lv_pmos w=6u l=0.13u ; about 70 fF: 64 write-driver gates and the wire
XMwrp_n WRP WRP_OUTB VSS VSS sg13_lv_nmos w=3u l=0.13u
* sense-node precharge, low while CLK is low or Precharge is on: NAND of CLK and PRE_OUTB, then the line driver
XMspa SPRE CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ; drives the 6 um line driver
XMspb SPRE PRE_OUTB VDD VDD sg13_lv_pmos w=1u l=0.13u
XMspc SPRE CLK SPM VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p pd=2.68u as=0.19p ps=0.38u
XMspd SPM PRE_OUTB VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.19p pd=0.38u as=0.34p ps=2.68u
XMspre_p SPRE_N SPRE VDD VDD sg13_lv_pmos w=4u l=0.13u ; about 40 fF: 48 sense-node PMOS gates and the wire
XMspre_n SPRE_N SPRE VSS VSS sg13_lv_nmos w=2u l=0.13u
XMsns_p SNS_N SNS_OUT VDD VDD sg13_lv_pmos w=6u l=0.13u ; about 45 fF: 32 isolation gates and the wire
XMsns_n SNS_N SNS_OUT VSS VSS sg13_lv_nmos w=3u l=0.13u
* Strobe drives 16 tails and 32 output-latch stacks, about 200 fF with the extracted wire, so it gets two stages
XMstb1p STB_B STB_OUT VDD VDD sg13_lv_pmos w=3u l=0.13u
XMstb1n STB_B STB_OUT VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XMstb_p STB STB_B VDD VDD sg13_lv_pmos w=16u l=0.13u
XMstb_n STB STB_B VSS VSS sg13_lv_nmos w=8u l=0.13u

.ends
