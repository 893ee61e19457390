* one inverter of the cell and its pass gate
.subckt bitcell_half IN OUT WL BIT VDD VSSA VSS

* junctions from a 3.2 x 1.8 um cell sketch, with the bitline, ground and supply contacts shared with the mirrored neighbour

* pull-up: narrowest device, longer channel to cut leakage and ease the write
XPU OUT IN VDD VDD sg13_lv_pmos w=0.15u l=0.18u as=0.057p ad=0.114p ps=0.68u pd=1.06u

* pull-down at 2.25 times the pass gate for the read margin
* its source is the array rail, which rises in sleep; the bulk stays on the substrate
XPD OUT IN VSSA VSS sg13_lv_nmos w=0.45u l=0.13u as=0.086p ad=0.110p ps=0.83u pd=0.90u

* narrow devices of this kit leak more, and 0.20 um still reads over 25 uA at sf
XPG BIT WL OUT VSS sg13_lv_nmos w=0.20u l=0.13u as=0.060p ad=0.057p ps=0.50u pd=0.68u

.ends bitcell_half
