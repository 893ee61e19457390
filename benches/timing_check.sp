timing block and row decoder: read, read, write, write, read
.include $ROOT/cells/timing.spice
.csparam vdd={vdd}

* supplies
Vdd vdd 0 pwl(0 0 1n {vdd})
Vdec vdec 0 pwl(0 0 1n {vdd})
Vbench vb 0 pwl(0 0 1n {vdd})

* bench drivers, inputs change at the falling edge of CLK
Vclk clkin 0 pulse({vdd} 0 4.95n 100p 100p 4.9n 10n)
Xclk clk clkin vb 0 sg13g2_inv_4
Vrd rdin 0 pwl(0 {vdd} 19.95n {vdd} 20.05n 0 49.95n 0 50.05n {vdd} 59.95n {vdd} 60.05n 0 69.95n 0 70.05n {vdd})
Xrd rden rdin vb 0 sg13g2_inv_1
Vwr wrin 0 pwl(0 {vdd} 39.95n {vdd} 40.05n 0 59.95n 0 60.05n {vdd})
Xwr wren wrin vb 0 sg13g2_inv_1

* address 5, settled
Xa0 a0 0 vb 0 sg13g2_inv_1
Xa1 a1 vb vb 0 sg13g2_inv_1
Xa2 a2 0 vb 0 sg13g2_inv_1
Xa3 a3 vb vb 0 sg13g2_inv_1

Xdut clk rden wren pre_n spre_n enwl wrp sns_n stb vdd 0 timing
Xdec a0 a1 a2 a3 enwl 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdec 0 row_decoder

* estimated loads of 16 columns: gates plus 0.2 fF/um of wire
* PRE_N: 16 x (2 x 0.8u + 0.5u) precharge PMOS, 32 um of wire
Xlpre vdd pre_n vdd vdd sg13_lv_pmos w=33.6u l=0.13u
Cwpre pre_n 0 6.4f
* SPRE_N: 16 x 3 x 0.4u sense-node precharge PMOS
Xlspre vdd spre_n vdd vdd sg13_lv_pmos w=19.2u l=0.13u
Cwspre spre_n 0 6.4f
* SNS_N: 32 x 0.8u isolation PMOS
Xlsns vdd sns_n vdd vdd sg13_lv_pmos w=25.6u l=0.13u
Cwsns sns_n 0 6.4f
* STB: 16 x 1u latch tails and 16 x 0.8u output-latch gates
Xlstb 0 stb 0 0 sg13_lv_nmos w=28.8u l=0.13u
Cwstb stb 0 6.4f
* WRP: 16 write drivers x 4 x 0.6u NMOS
Xlwrp 0 wrp 0 0 sg13_lv_nmos w=38.4u l=0.13u
Cwwrp wrp 0 6.4f
* ENWL: the decoder above, 16 rows of about 3 um
Cwenwl enwl 0 9.6f
* word lines: 32 pass gates of 0.2u and the wire that 16 drawn columns extract
Xlwl0 0 wl0 0 0 sg13_lv_nmos w=6.4u l=0.13u
Xlwl1 0 wl1 0 0 sg13_lv_nmos w=6.4u l=0.13u
Xlwl2 0 wl2 0 0 sg13_lv_nmos w=6.4u l=0.13u
Xlwl3 0 wl3 0 0 sg13_lv_nmos w=6.4u l=0.13u
Xlwl4 0 wl4 0 0 sg13_lv_nmos w=6.4u l=0.13u
Xlwl5 0 wl5 0 0 sg13_lv_nmos w=6.4u l=0.13u
Xlwl6 0 wl6 0 0 sg13_lv_nmos w=6.4u l=0.13u
Xlwl7 0 wl7 0 0 sg13_lv_nmos w=6.4u l=0.13u
Xlwl8 0 wl8 0 0 sg13_lv_nmos w=6.4u l=0.13u
Xlwl9 0 wl9 0 0 sg13_lv_nmos w=6.4u l=0.13u
Xlwl10 0 wl10 0 0 sg13_lv_nmos w=6.4u l=0.13u
Xlwl11 0 wl11 0 0 sg13_lv_nmos w=6.4u l=0.13u
Xlwl12 0 wl12 0 0 sg13_lv_nmos w=6.4u l=0.13u
Xlwl13 0 wl13 0 0 sg13_lv_nmos w=6.4u l=0.13u
Xlwl14 0 wl14 0 0 sg13_lv_nmos w=6.4u l=0.13u
Xlwl15 0 wl15 0 0 sg13_lv_nmos w=6.4u l=0.13u
Cw0 wl0 0 25.4f
Cw1 wl1 0 25.4f
Cw2 wl2 0 25.4f
Cw3 wl3 0 25.4f
Cw4 wl4 0 25.4f
Cw5 wl5 0 25.4f
Cw6 wl6 0 25.4f
Cw7 wl7 0 25.4f
Cw8 wl8 0 25.4f
Cw9 wl9 0 25.4f
Cw10 wl10 0 25.4f
Cw11 wl11 0 25.4f
Cw12 wl12 0 25.4f
Cw13 wl13 0 25.4f
Cw14 wl14 0 25.4f
Cw15 wl15 0 25.4f

.option method=gear reltol=1e-4 num_threads=1
.save v(clk) v(pre_n) v(enwl) v(wrp) v(sns_n) v(stb) v(wl5) i(vdd) i(vdec)
.tran 50p 82n

.control
let vh = vdd/2
let supply = vdd
run

* cycle k rises at about 5 + 10 k ns; 0 and 1 are idle, 2 and 3 read,
* 4 writes with both enables high, 5 writes, 6 reads, 7 is idle
* extremes start at 1 s and count their samples, so that a figure that was
* never measured prints as -1 and fails
let wrong = 0
let gap = 1
let gaps = 0
let separation = 1
let separations = 0
let wl_margin = 1
let wl_margins = 0
let latest = 0
let late_end_prev = 0
let k = 2
while k < 8
  let n = k + 1
  unlet pre_start pre_end enwl_start enwl_end sns_start sns_end stb_start stb_end wrp_start wrp_end wl_start wl_end
  meas tran tc when v(clk)=$&vh rise=$&n
  let tstop = tc + 5e-9
  meas tran pre_min min v(pre_n) from=$&tc to=$&tstop
  meas tran enwl_max max v(enwl) from=$&tc to=$&tstop
  meas tran wrp_max max v(wrp) from=$&tc to=$&tstop
  meas tran sns_min min v(sns_n) from=$&tc to=$&tstop
  meas tran stb_max max v(stb) from=$&tc to=$&tstop
  let access = (k ge 2) and (k le 6)
  let writing = (k eq 4) or (k eq 5)
  let reading = (k eq 2) or (k eq 3) or (k eq 6)
  let pre_on = pre_min lt vh
  let enwl_on = enwl_max gt vh
  let wrp_on = wrp_max gt vh
  let sns_on = sns_min lt vh
  let stb_on = stb_max gt vh
  let wrong = wrong + (pre_on ne access) + (enwl_on ne access) + (wrp_on ne writing)
  let wrong = wrong + (sns_on ne reading) + (stb_on ne reading)
  if access and pre_on and enwl_on
    meas tran pre_start when v(pre_n)=$&vh fall=1 td=$&tc
    meas tran pre_end when v(pre_n)=$&vh rise=1 td=$&tc
    meas tran enwl_start when v(enwl)=$&vh rise=1 td=$&tc
    meas tran enwl_end when v(enwl)=$&vh fall=1 td=$&tc
    let x = enwl_start - pre_end
    let gap = (gap + x - abs(gap - x)) / 2
    let gaps = gaps + 1
    let x = enwl_end - tc
    let latest = (latest + x + abs(latest - x)) / 2
    if late_end_prev > 0
      let x = pre_start - late_end_prev
      let gap = (gap + x - abs(gap - x)) / 2
    end
    let late_end_prev = enwl_end
    if reading and sns_on and stb_on
      meas tran sns_start when v(sns_n)=$&vh fall=1 td=$&tc
      meas tran sns_end when v(sns_n)=$&vh rise=1 td=$&tc
      meas tran stb_start when v(stb)=$&vh rise=1 td=$&tc
      meas tran stb_end when v(stb)=$&vh fall=1 td=$&tc
      let x = sns_start - pre_end
      let gap = (gap + x - abs(gap - x)) / 2
      let x = stb_end - tc
      let latest = (latest + x + abs(latest - x)) / 2
      let late_end_prev = (late_end_prev + sns_end + abs(late_end_prev - sns_end)) / 2
      let x = stb_start - sns_end
      let separation = (separation + x - abs(separation - x)) / 2
      let separations = separations + 1
    end
    if writing and wrp_on
      meas tran wrp_start when v(wrp)=$&vh rise=1 td=$&tc
      meas tran wrp_end when v(wrp)=$&vh fall=1 td=$&tc
      meas tran wl_start when v(wl5)=$&vh rise=1 td=$&tc
      meas tran wl_end when v(wl5)=$&vh fall=1 td=$&tc
      * WritePulse starts with or before the word line and ends before it
      let x = wl_start - wrp_start
      let wl_margin = (wl_margin + x - abs(wl_margin - x)) / 2
      let x = wl_end - wrp_end
      let wl_margin = (wl_margin + x - abs(wl_margin - x)) / 2
      let wl_margins = wl_margins + 1
      let x = wrp_end - tc
      let latest = (latest + x + abs(latest - x)) / 2
    end
    if k eq 3
      let read_pre_start_ns = (pre_start - tc) * 1e9
      let read_pre_end_ns = (pre_end - tc) * 1e9
      let read_enwl_start_ns = (enwl_start - tc) * 1e9
      let read_enwl_end_ns = (enwl_end - tc) * 1e9
      let read_sns_start_ns = (sns_start - tc) * 1e9
      let read_sns_end_ns = (sns_end - tc) * 1e9
      let read_stb_start_ns = (stb_start - tc) * 1e9
      let read_stb_end_ns = (stb_end - tc) * 1e9
    end
    if k eq 5
      let write_pre_start_ns = (pre_start - tc) * 1e9
      let write_pre_end_ns = (pre_end - tc) * 1e9
      let write_enwl_start_ns = (enwl_start - tc) * 1e9
      let write_enwl_end_ns = (enwl_end - tc) * 1e9
      let write_wrp_start_ns = (wrp_start - tc) * 1e9
      let write_wrp_end_ns = (wrp_end - tc) * 1e9
      let write_wl_start_ns = (wl_start - tc) * 1e9
      let write_wl_end_ns = (wl_end - tc) * 1e9
    end
  end
  let k = k + 1
end

let precharge_gap_ns = (gaps gt 0) * gap * 1e9 - (gaps eq 0)
let sns_to_stb_ns = (separations gt 0) * separation * 1e9 - (separations eq 0)
let wrp_order_ns = (wl_margins gt 0) * wl_margin * 1e9 - (wl_margins eq 0)
let latest_end_ns = latest * 1e9

* energy of the second read and the second write
let t0 = 35e-9
let t1 = 45e-9
meas tran read_charge integ i(vdd) from=$&t0 to=$&t1
meas tran read_dec_charge integ i(vdec) from=$&t0 to=$&t1
let t0 = 55e-9
let t1 = 65e-9
meas tran write_charge integ i(vdd) from=$&t0 to=$&t1
meas tran write_dec_charge integ i(vdec) from=$&t0 to=$&t1
let timing_uw = -(read_charge + write_charge) / 2 * supply / 10e-9 * 1e6
let decoder_uw = -(read_dec_charge + write_dec_charge) / 2 * supply / 10e-9 * 1e6
let read_pj = -read_charge * supply * 1e12
let write_pj = -write_charge * supply * 1e12

echo "wrong_pulses = $&wrong"
echo "read_pre_start_ns = $&read_pre_start_ns"
echo "read_pre_end_ns = $&read_pre_end_ns"
echo "read_enwl_start_ns = $&read_enwl_start_ns"
echo "read_enwl_end_ns = $&read_enwl_end_ns"
echo "read_sns_start_ns = $&read_sns_start_ns"
echo "read_sns_end_ns = $&read_sns_end_ns"
echo "read_stb_start_ns = $&read_stb_start_ns"
echo "read_stb_end_ns = $&read_stb_end_ns"
echo "write_pre_start_ns = $&write_pre_start_ns"
echo "write_pre_end_ns = $&write_pre_end_ns"
echo "write_enwl_start_ns = $&write_enwl_start_ns"
echo "write_enwl_end_ns = $&write_enwl_end_ns"
echo "write_wrp_start_ns = $&write_wrp_start_ns"
echo "write_wrp_end_ns = $&write_wrp_end_ns"
echo "write_wl_start_ns = $&write_wl_start_ns"
echo "write_wl_end_ns = $&write_wl_end_ns"
echo "precharge_gap_ns = $&precharge_gap_ns"
echo "sns_to_stb_ns = $&sns_to_stb_ns"
echo "wrp_order_ns = $&wrp_order_ns"
echo "latest_end_ns = $&latest_end_ns"
echo "timing_uw = $&timing_uw"
echo "decoder_uw = $&decoder_uw"
echo "read_pj = $&read_pj"
echo "write_pj = $&write_pj"
.endc
.end
