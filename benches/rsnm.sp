read static noise margin: the two halves of the cell with the loop opened, word line high, bitlines at VDD

* half A maps Q to QB and half B maps QB to Q, both driven from the same input
XA VIN OUTA VDD VDD VDD 0 0 bitcell_half
XB VIN OUTB VDD VDD VDD 0 0 bitcell_half
VDD VDD 0 {vdd}

* the sweep runs over a fraction of the supply, so one deck serves every corner
VSWEEP FRACTION 0 0
EIN VIN 0 FRACTION 0 {vdd}

.control
save v(vin) v(outa) v(outb)
dc VSWEEP 0 1 0.001
set wr_singlescale
set wr_vecnames
wrdata butterfly.txt v(vin) v(outa) v(outb)
.endc
.end
