hold margin of the bit cell at the sleep voltages: loop opened, word line low, bitlines at the switched supply

* one column's share of the array in sleep sets the array rail: 16 cells holding alternate data, the column's
* precharge on the collapsed supply, and the column's switches turned off
.include $ROOT/cells/column_switch.spice
VDD VDD 0 {vdd}
XSW VDD 0 VDD VDDP VSSA 0 column_switch
XPRE 0 BLS BLSB VDDP precharge
XC0 0 BLS BLSB VDD VSSA 0 bitcell
XC1 0 BLS BLSB VDD VSSA 0 bitcell
XC2 0 BLS BLSB VDD VSSA 0 bitcell
XC3 0 BLS BLSB VDD VSSA 0 bitcell
XC4 0 BLS BLSB VDD VSSA 0 bitcell
XC5 0 BLS BLSB VDD VSSA 0 bitcell
XC6 0 BLS BLSB VDD VSSA 0 bitcell
XC7 0 BLS BLSB VDD VSSA 0 bitcell
XC8 0 BLS BLSB VDD VSSA 0 bitcell
XC9 0 BLS BLSB VDD VSSA 0 bitcell
XC10 0 BLS BLSB VDD VSSA 0 bitcell
XC11 0 BLS BLSB VDD VSSA 0 bitcell
XC12 0 BLS BLSB VDD VSSA 0 bitcell
XC13 0 BLS BLSB VDD VSSA 0 bitcell
XC14 0 BLS BLSB VDD VSSA 0 bitcell
XC15 0 BLS BLSB VDD VSSA 0 bitcell

* a cell left at its metastable point would draw a crowbar current and pull the rail down, so the operating
* point starts from the stored data
.nodeset v(xc0.q)={vdd} v(xc0.qb)=0.2 v(xc1.q)=0.2 v(xc1.qb)={vdd}
.nodeset v(xc2.q)={vdd} v(xc2.qb)=0.2 v(xc3.q)=0.2 v(xc3.qb)={vdd}
.nodeset v(xc4.q)={vdd} v(xc4.qb)=0.2 v(xc5.q)=0.2 v(xc5.qb)={vdd}
.nodeset v(xc6.q)={vdd} v(xc6.qb)=0.2 v(xc7.q)=0.2 v(xc7.qb)={vdd}
.nodeset v(xc8.q)={vdd} v(xc8.qb)=0.2 v(xc9.q)=0.2 v(xc9.qb)={vdd}
.nodeset v(xc10.q)={vdd} v(xc10.qb)=0.2 v(xc11.q)=0.2 v(xc11.qb)={vdd}
.nodeset v(xc12.q)={vdd} v(xc12.qb)=0.2 v(xc13.q)=0.2 v(xc13.qb)={vdd}
.nodeset v(xc14.q)={vdd} v(xc14.qb)=0.2 v(xc15.q)=0.2 v(xc15.qb)={vdd}

* the cell under test: half A maps Q to QB and half B maps QB to Q, both driven from the same input, on a copy
* of the rail so that the sweep's crowbar current leaves the rail where the array holds it
XA VIN OUTA 0 BLS VDD VSSAT 0 bitcell_half
XB VIN OUTB 0 BLSB VDD VSSAT 0 bitcell_half
ERAIL VSSAT 0 VSSA 0 1

* the sweep runs over a fraction of the supply, so one deck serves every corner
VSWEEP FRACTION 0 0
EIN VIN 0 FRACTION 0 {vdd}

.control
save v(vin) v(outa) v(outb) v(vssa) v(bls)
op
let rail = v(vssa)
let bitline = v(bls)
echo "vssa_sleep_v = $&rail"
echo "bitline_sleep_v = $&bitline"
dc VSWEEP 0 1 0.001
set wr_singlescale
set wr_vecnames
wrdata butterfly.txt v(vin) v(outa) v(outb)
.endc
.end
