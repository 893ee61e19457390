bitline check: one column slice with precharge, write driver and the other columns' word-line load

* the cells start from .ic states, so the supplies are steady from t=0
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}

* column slice: 16 cells, 45 um of bitline wire at 0.2 fF/um on each side, no sense amplifier
XC0 WL0 BL BLB VDD 0 0 bitcell
XC1 0 BL BLB VDD 0 0 bitcell
XC2 0 BL BLB VDD 0 0 bitcell
XC3 0 BL BLB VDD 0 0 bitcell
XC4 0 BL BLB VDD 0 0 bitcell
XC5 0 BL BLB VDD 0 0 bitcell
XC6 0 BL BLB VDD 0 0 bitcell
XC7 0 BL BLB VDD 0 0 bitcell
XC8 0 BL BLB VDD 0 0 bitcell
XC9 0 BL BLB VDD 0 0 bitcell
XC10 0 BL BLB VDD 0 0 bitcell
XC11 0 BL BLB VDD 0 0 bitcell
XC12 0 BL BLB VDD 0 0 bitcell
XC13 0 BL BLB VDD 0 0 bitcell
XC14 0 BL BLB VDD 0 0 bitcell
XC15 0 BL BLB VDD 0 0 bitcell
CWIREBL BL 0 9f
CWIREBLB BLB 0 9f
XPRE PRE_N BL BLB VDD precharge
XWRITE WRP D BL BLB 0 VDD write_driver
XROWS WL0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VDD 0 wl_load

* probe cells: bitlines held at VDD through ammeters, own ground for the leakage
XP0 WLP BLP0 BLBP0 VDD VSSP0 VSSP0 bitcell
XP1 WLP BLP1 BLBP1 VDD VSSP1 VSSP1 bitcell
VBLP0 BLP0 0 {vdd}
VBLBP0 BLBP0 0 {vdd}
VBLP1 BLP1 0 {vdd}
VBLBP1 BLBP1 0 {vdd}
VSSP0 VSSP0 0 0
VSSP1 VSSP1 0 0

.ic v(xc0.q)={vdd} v(xc0.qb)=0 v(xp0.q)=0 v(xp0.qb)={vdd} v(xp1.q)={vdd} v(xp1.qb)=0
.ic v(xc1.q)=0 v(xc1.qb)={vdd} v(xc2.q)={vdd} v(xc2.qb)=0 v(xc3.q)=0 v(xc3.qb)={vdd}
.ic v(xc4.q)={vdd} v(xc4.qb)=0 v(xc5.q)=0 v(xc5.qb)={vdd} v(xc6.q)={vdd} v(xc6.qb)=0
.ic v(xc7.q)=0 v(xc7.qb)={vdd} v(xc8.q)={vdd} v(xc8.qb)=0 v(xc9.q)=0 v(xc9.qb)={vdd}
.ic v(xc10.q)={vdd} v(xc10.qb)=0 v(xc11.q)=0 v(xc11.qb)={vdd} v(xc12.q)={vdd} v(xc12.qb)=0
.ic v(xc13.q)=0 v(xc13.qb)={vdd} v(xc14.q)={vdd} v(xc14.qb)=0 v(xc15.q)=0 v(xc15.qb)={vdd}

* drivers on the bench supply; each source is the complement of its signal
XDRIVEWL WL0 WLIN VDDB 0 sg13g2_inv_2
XDRIVEPRE PRE_N PREIN VDDB 0 sg13g2_inv_2
XDRIVEWRP WRP WRPIN VDDB 0 sg13g2_inv_2
XDRIVED D DIN VDDB 0 sg13g2_inv_2
XDRIVEWLP WLP WLPIN VDDB 0 sg13g2_inv_2

* write 0 into a cell holding 1, restore, read, write 1, restore, then the probe word line
VWLIN WLIN 0 PWL(0 {vdd} 2.1n {vdd} 2.2n 0 4.1n 0 4.2n {vdd} 6.1n {vdd} 6.2n 0 8.1n 0 8.2n {vdd} 10.1n {vdd} 10.2n 0 12.1n 0 12.2n {vdd})
VPREIN PREIN 0 PWL(0 0 1.0n 0 1.1n {vdd} 1.9n {vdd} 2.0n 0 5.0n 0 5.1n {vdd} 5.9n {vdd} 6.0n 0 9.0n 0 9.1n {vdd} 9.9n {vdd} 10.0n 0 13.0n 0 13.1n {vdd} 13.9n {vdd} 14.0n 0)
VWRPIN WRPIN 0 PWL(0 {vdd} 2.4n {vdd} 2.5n 0 3.6n 0 3.7n {vdd} 10.4n {vdd} 10.5n 0 11.6n 0 11.7n {vdd})
VDIN DIN 0 PWL(0 {vdd} 8.5n {vdd} 8.6n 0)
VWLPIN WLPIN 0 PWL(0 {vdd} 14.5n {vdd} 14.6n 0)

.option method=gear reltol=1e-4
.tran 50p 16.5n

.control
save v(vddb) v(wl0) v(pre_n) v(wrp) v(bl) v(blb) v(xc0.q) v(xc0.qb) i(vssp0) i(vssp1) i(vblp0) i(vblbp1)
run
let half = v(vddb)[0] / 2
let qdiff = v(xc0.q) - v(xc0.qb)
let bldiff = v(bl) - v(blb)

* leakage before any word line rises
meas tran leak0 find i(vssp0) at=0.8n
meas tran leak1 find i(vssp1) at=0.8n

* flip: WRP at half supply to the storage nodes crossing
meas tran tflip0 trig v(wrp) val=$&half rise=1 targ qdiff val=0 fall=1
meas tran tflip1 trig v(wrp) val=$&half rise=2 targ qdiff val=0 rise=1

* restore: PRE_N at half supply to the bitlines within 5 mV of each other
meas tran trestore0 trig v(pre_n) val=$&half fall=2 targ bldiff val=-5m rise=1 td=5n
meas tran trestore1 trig v(pre_n) val=$&half fall=4 targ bldiff val=5m fall=1 td=13n
let floor = v(vddb)[0] - 10m
meas tran tlevel0 trig v(pre_n) val=$&half fall=2 targ v(bl) val=$&floor rise=1 td=5n
meas tran tlevel1 trig v(pre_n) val=$&half fall=4 targ v(blb) val=$&floor rise=1 td=13n

* read of the 0 just written, 0.4 ns after the word line
meas tran twl when v(wl0)=$&half rise=2
let tread = twl + 0.4n
meas tran readdiff find bldiff at=$&tread

* read current, bitlines held at VDD
meas tran iread0 find i(vblp0) at=16.4n
meas tran iread1 find i(vblbp1) at=16.4n

let cell_leak0_na = leak0 * 1e9
let cell_leak1_na = leak1 * 1e9
let flip0_ns = tflip0 * 1e9
let flip1_ns = tflip1 * 1e9
let restore_bl_ns = trestore0 * 1e9
let restore_blb_ns = trestore1 * 1e9
let level_bl_ns = tlevel0 * 1e9
let level_blb_ns = tlevel1 * 1e9
let read_diff_mv = -readdiff * 1e3
let read_current0_ua = -iread0 * 1e6
let read_current1_ua = -iread1 * 1e6
echo "cell_leak0_na = $&cell_leak0_na"
echo "cell_leak1_na = $&cell_leak1_na"
echo "flip0_ns = $&flip0_ns"
echo "flip1_ns = $&flip1_ns"
echo "restore_bl_ns = $&restore_bl_ns"
echo "restore_blb_ns = $&restore_blb_ns"
echo "level_bl_ns = $&level_bl_ns"
echo "level_blb_ns = $&level_blb_ns"
echo "read_diff_mv = $&read_diff_mv"
echo "read_current0_ua = $&read_current0_ua"
echo "read_current1_ua = $&read_current1_ua"
.endc
.end
