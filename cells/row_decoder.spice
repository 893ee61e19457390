* written by cells/row_decoder.py; edit the script, not this file
.subckt row_decoder A0 A1 A2 A3 ENWL HOLD WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* address complements
XMi0p A0B A0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; two predecoder inputs
XMi0n A0B A0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMi1p A1B A1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMi1n A1B A1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMi2p A2B A2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMi2n A2B A2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMi3p A3B A3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMi3n A3B A3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* 2-to-4 predecoders, P from A1:A0 and Q from A3:A2
XMP0a P0B A1B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; drives one inverter
XMP0b P0B A0B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMP0c P0B A1B P0M VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.114p ps=0.38u
XMP0d P0M A0B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.114p pd=0.38u as=0.204p ps=1.88u
XMP0e P0 P0B VDD VDD sg13_lv_pmos w=1.2u l=0.13u ; four row-gate inputs and the wire
XMP0f P0 P0B VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMP1a P1B A1B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMP1b P1B A0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMP1c P1B A1B P1M VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.114p ps=0.38u
XMP1d P1M A0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.114p pd=0.38u as=0.204p ps=1.88u
XMP1e P1 P1B VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMP1f P1 P1B VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMP2a P2B A1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMP2b P2B A0B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMP2c P2B A1 P2M VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.114p ps=0.38u
XMP2d P2M A0B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.114p pd=0.38u as=0.204p ps=1.88u
XMP2e P2 P2B VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMP2f P2 P2B VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMP3a P3B A1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMP3b P3B A0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMP3c P3B A1 P3M VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.114p ps=0.38u
XMP3d P3M A0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.114p pd=0.38u as=0.204p ps=1.88u
XMP3e P3 P3B VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMP3f P3 P3B VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMQ0a Q0B A3B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMQ0b Q0B A2B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMQ0c Q0B A3B Q0M VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.114p ps=0.38u
XMQ0d Q0M A2B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.114p pd=0.38u as=0.204p ps=1.88u
XMQ0e Q0 Q0B VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMQ0f Q0 Q0B VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMQ1a Q1B A3B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMQ1b Q1B A2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMQ1c Q1B A3B Q1M VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.114p ps=0.38u
XMQ1d Q1M A2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.114p pd=0.38u as=0.204p ps=1.88u
XMQ1e Q1 Q1B VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMQ1f Q1 Q1B VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMQ2a Q2B A3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMQ2b Q2B A2B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMQ2c Q2B A3 Q2M VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.114p ps=0.38u
XMQ2d Q2M A2B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.114p pd=0.38u as=0.204p ps=1.88u
XMQ2e Q2 Q2B VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMQ2f Q2 Q2B VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMQ3a Q3B A3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMQ3b Q3B A2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMQ3c Q3B A3 Q3M VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.114p ps=0.38u
XMQ3d Q3M A2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.114p pd=0.38u as=0.204p ps=1.88u
XMQ3e Q3 Q3B VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMQ3f Q3 Q3B VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* row gates and word-line drivers, ENWL nearest the output because it arrives last
XMr0a WLB0 ENWL VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; drives the word-line driver
XMr0b WLB0 P0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMr0c WLB0 Q0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMr0d WLB0 ENWL R0M1 VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p pd=3.68u as=0.285p ps=0.38u ; three-stack, 0.5 um a device after stacking, for the 5.2 um driver gate
XMr0e R0M1 P0 R0M2 VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.285p pd=0.38u as=0.285p ps=0.38u
XMr0f R0M2 Q0 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.285p pd=0.38u as=0.51p ps=3.68u
XMw0p WL0 WLB0 VDD VDD sg13_lv_pmos w=4.0u l=0.13u ; about 40 fF: 32 pass gates and 25 fF of extracted wire
XMw0n WL0 WLB0 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XMc0 WL0 HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; clamp, gated from the always-on supply, holds the line low while VDD of the decoder is off
XMr1a WLB1 ENWL VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMr1b WLB1 P1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMr1c WLB1 Q0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMr1d WLB1 ENWL R1M1 VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p pd=3.68u as=0.285p ps=0.38u
XMr1e R1M1 P1 R1M2 VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.285p pd=0.38u as=0.285p ps=0.38u
XMr1f R1M2 Q0 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.285p pd=0.38u as=0.51p ps=3.68u
XMw1p WL1 WLB1 VDD VDD sg13_lv_pmos w=4.0u l=0.13u
XMw1n WL1 WLB1 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XMc1 WL1 HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMr2a WLB2 ENWL VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMr2b WLB2 P2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMr2c WLB2 Q0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMr2d WLB2 ENWL R2M1 VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p pd=3.68u as=0.285p ps=0.38u
XMr2e R2M1 P2 R2M2 VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.285p pd=0.38u as=0.285p ps=0.38u
XMr2f R2M2 Q0 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.285p pd=0.38u as=0.51p ps=3.68u
XMw2p WL2 WLB2 VDD VDD sg13_lv_pmos w=4.0u l=0.13u
XMw2n WL2 WLB2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XMc2 WL2 HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMr3a WLB3 ENWL VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMr3b WLB3 P3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMr3c WLB3 Q0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMr3d WLB3 ENWL R3M1 VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p pd=3.68u as=0.285p ps=0.38u
XMr3e R3M1 P3 R3M2 VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.285p pd=0.38u as=0.285p ps=0.38u
XMr3f R3M2 Q0 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.285p pd=0.38u as=0.51p ps=3.68u
XMw3p WL3 WLB3 VDD VDD sg13_lv_pmos w=4.0u l=0.13u
XMw3n WL3 WLB3 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XMc3 WL3 HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMr4a WLB4 ENWL VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMr4b WLB4 P0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMr4c WLB4 Q1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMr4d WLB4 ENWL R4M1 VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p pd=3.68u as=0.285p ps=0.38u
XMr4e R4M1 P0 R4M2 VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.285p pd=0.38u as=0.285p ps=0.38u
XMr4f R4M2 Q1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.285p pd=0.38u as=0.51p ps=3.68u
XMw4p WL4 WLB4 VDD VDD sg13_lv_pmos w=4.0u l=0.13u
XMw4n WL4 WLB4 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XMc4 WL4 HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMr5a WLB5 ENWL VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMr5b WLB5 P1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMr5c WLB5 Q1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMr5d WLB5 ENWL R5M1 VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p pd=3.68u as=0.285p ps=0.38u
XMr5e R5M1 P1 R5M2 VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.285p pd=0.38u as=0.285p ps=0.38u
XMr5f R5M2 Q1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.285p pd=0.38u as=0.51p ps=3.68u
XMw5p WL5 WLB5 VDD VDD sg13_lv_pmos w=4.0u l=0.13u
XMw5n WL5 WLB5 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XMc5 WL5 HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMr6a WLB6 ENWL VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMr6b WLB6 P2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMr6c WLB6 Q1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMr6d WLB6 ENWL R6M1 VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p pd=3.68u as=0.285p ps=0.38u
XMr6e R6M1 P2 R6M2 VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.285p pd=0.38u as=0.285p ps=0.38u
XMr6f R6M2 Q1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.285p pd=0.38u as=0.51p ps=3.68u
XMw6p WL6 WLB6 VDD VDD sg13_lv_pmos w=4.0u l=0.13u
XMw6n WL6 WLB6 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XMc6 WL6 HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMr7a WLB7 ENWL VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMr7b WLB7 P3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMr7c WLB7 Q1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMr7d WLB7 ENWL R7M1 VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p pd=3.68u as=0.285p ps=0.38u
XMr7e R7M1 P3 R7M2 VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.285p pd=0.38u as=0.285p ps=0.38u
XMr7f R7M2 Q1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.285p pd=0.38u as=0.51p ps=3.68u
XMw7p WL7 WLB7 VDD VDD sg13_lv_pmos w=4.0u l=0.13u
XMw7n WL7 WLB7 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XMc7 WL7 HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMr8a WLB8 ENWL VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMr8b WLB8 P0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMr8c WLB8 Q2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMr8d WLB8 ENWL R8M1 VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p pd=3.68u as=0.285p ps=0.38u
XMr8e R8M1 P0 R8M2 VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.285p pd=0.38u as=0.285p ps=0.38u
XMr8f R8M2 Q2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.285p pd=0.38u as=0.51p ps=3.68u
XMw8p WL8 WLB8 VDD VDD sg13_lv_pmos w=4.0u l=0.13u
XMw8n WL8 WLB8 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XMc8 WL8 HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMr9a WLB9 ENWL VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMr9b WLB9 P1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMr9c WLB9 Q2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMr9d WLB9 ENWL R9M1 VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p pd=3.68u as=0.285p ps=0.38u
XMr9e R9M1 P1 R9M2 VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.285p pd=0.38u as=0.285p ps=0.38u
XMr9f R9M2 Q2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.285p pd=0.38u as=0.51p ps=3.68u
XMw9p WL9 WLB9 VDD VDD sg13_lv_pmos w=4.0u l=0.13u
XMw9n WL9 WLB9 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XMc9 WL9 HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMr10a WLB10 ENWL VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMr10b WLB10 P2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMr10c WLB10 Q2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMr10d WLB10 ENWL R10M1 VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p pd=3.68u as=0.285p ps=0.38u
XMr10e R10M1 P2 R10M2 VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.285p pd=0.38u as=0.285p ps=0.38u
XMr10f R10M2 Q2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.285p pd=0.38u as=0.51p ps=3.68u
XMw10p WL10 WLB10 VDD VDD sg13_lv_pmos w=4.0u l=0.13u
XMw10n WL10 WLB10 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XMc10 WL10 HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMr11a WLB11 ENWL VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMr11b WLB11 P3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMr11c WLB11 Q2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMr11d WLB11 ENWL R11M1 VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p pd=3.68u as=0.285p ps=0.38u
XMr11e R11M1 P3 R11M2 VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.285p pd=0.38u as=0.285p ps=0.38u
XMr11f R11M2 Q2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.285p pd=0.38u as=0.51p ps=3.68u
XMw11p WL11 WLB11 VDD VDD sg13_lv_pmos w=4.0u l=0.13u
XMw11n WL11 WLB11 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XMc11 WL11 HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMr12a WLB12 ENWL VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMr12b WLB12 P0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMr12c WLB12 Q3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMr12d WLB12 ENWL R12M1 VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p pd=3.68u as=0.285p ps=0.38u
XMr12e R12M1 P0 R12M2 VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.285p pd=0.38u as=0.285p ps=0.38u
XMr12f R12M2 Q3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.285p pd=0.38u as=0.51p ps=3.68u
XMw12p WL12 WLB12 VDD VDD sg13_lv_pmos w=4.0u l=0.13u
XMw12n WL12 WLB12 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XMc12 WL12 HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMr13a WLB13 ENWL VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMr13b WLB13 P1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMr13c WLB13 Q3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMr13d WLB13 ENWL R13M1 VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p pd=3.68u as=0.285p ps=0.38u
XMr13e R13M1 P1 R13M2 VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.285p pd=0.38u as=0.285p ps=0.38u
XMr13f R13M2 Q3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.285p pd=0.38u as=0.51p ps=3.68u
XMw13p WL13 WLB13 VDD VDD sg13_lv_pmos w=4.0u l=0.13u
XMw13n WL13 WLB13 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XMc13 WL13 HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMr14a WLB14 ENWL VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMr14b WLB14 P2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMr14c WLB14 Q3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMr14d WLB14 ENWL R14M1 VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p pd=3.68u as=0.285p ps=0.38u
XMr14e R14M1 P2 R14M2 VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.285p pd=0.38u as=0.285p ps=0.38u
XMr14f R14M2 Q3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.285p pd=0.38u as=0.51p ps=3.68u
XMw14p WL14 WLB14 VDD VDD sg13_lv_pmos w=4.0u l=0.13u
XMw14n WL14 WLB14 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XMc14 WL14 HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMr15a WLB15 ENWL VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMr15b WLB15 P3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMr15c WLB15 Q3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMr15d WLB15 ENWL R15M1 VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p pd=3.68u as=0.285p ps=0.38u
XMr15e R15M1 P3 R15M2 VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.285p pd=0.38u as=0.285p ps=0.38u
XMr15f R15M2 Q3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.285p pd=0.38u as=0.51p ps=3.68u
XMw15p WL15 WLB15 VDD VDD sg13_lv_pmos w=4.0u l=0.13u
XMw15n WL15 WLB15 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XMc15 WL15 HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u

.ends
