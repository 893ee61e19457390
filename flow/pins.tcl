# core side at the bottom, user pins at the top, clock, test and results at the sides
set_io_pin_constraint -region bottom:* -pin_names {CORE_RDEN CORE_WREN CORE_ADDR[*] CORE_DIN[*] CORE_DOUT[*]}
set_io_pin_constraint -region top:* -pin_names {RDEN WREN ADDR[*] DIN[*]}
set_io_pin_constraint -region left:* -pin_names {CLK TEST}
set_io_pin_constraint -region right:* -pin_names {BIST_DONE BIST_PASS BIST_ADDR[*]}
