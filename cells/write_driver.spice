.subckt write_driver WRP D BL BLB VSS VDD

* data complement
XDBP DB D VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XDBN DB D VSS VSS sg13_lv_nmos w=0.20u l=0.13u

* stacks of 1.0 um flip the cell 0.30 ns after WRP at ss, -40 C
* WRP gates the device at the bitline, so that a read never shares charge with the stack's inner node
XBLW BL WRP BLS VSS sg13_lv_nmos w=1.0u l=0.13u
XBLD BLS DB VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XBLBW BLB WRP BLBS VSS sg13_lv_nmos w=1.0u l=0.13u
XBLBD BLBS D VSS VSS sg13_lv_nmos w=1.0u l=0.13u

.ends write_driver
