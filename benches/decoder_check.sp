row decoder walking all 16 addresses
.csparam vdd={vdd}

* supplies
Vdd vdd 0 pwl(0 0 1n {vdd})
Vbench vb 0 pwl(0 0 1n {vdd})

* address k is applied at 10k ns, where CLK would fall, and ENWL pulses 6.3 ns later
Venwl enwlin 0 pulse({vdd} 0 6.25n 100p 100p 1.1n 10n)
Xenwl enwl enwlin vb 0 sg13g2_inv_8
Va0 ain0 0 pwl(0 {vdd} 9.95n {vdd} 10.05n 0 19.95n 0 20.05n {vdd} 29.95n {vdd} 30.05n 0 39.95n 0 40.05n {vdd} 49.95n {vdd} 50.05n 0 59.95n 0 60.05n {vdd} 69.95n {vdd} 70.05n 0 79.95n 0 80.05n {vdd} 89.95n {vdd} 90.05n 0 99.95n 0 100.05n {vdd} 109.95n {vdd} 110.05n 0 119.95n 0 120.05n {vdd} 129.95n {vdd} 130.05n 0 139.95n 0 140.05n {vdd} 149.95n {vdd} 150.05n 0 159.95n 0 160.05n {vdd})
Xa0 a0 ain0 vb 0 sg13g2_inv_1
Va1 ain1 0 pwl(0 {vdd} 19.95n {vdd} 20.05n 0 39.95n 0 40.05n {vdd} 59.95n {vdd} 60.05n 0 79.95n 0 80.05n {vdd} 99.95n {vdd} 100.05n 0 119.95n 0 120.05n {vdd} 139.95n {vdd} 140.05n 0 159.95n 0 160.05n {vdd})
Xa1 a1 ain1 vb 0 sg13g2_inv_1
Va2 ain2 0 pwl(0 {vdd} 39.95n {vdd} 40.05n 0 79.95n 0 80.05n {vdd} 119.95n {vdd} 120.05n 0 159.95n 0 160.05n {vdd})
Xa2 a2 ain2 vb 0 sg13g2_inv_1
Va3 ain3 0 pwl(0 {vdd} 79.95n {vdd} 80.05n 0 159.95n 0 160.05n {vdd})
Xa3 a3 ain3 vb 0 sg13g2_inv_1

Xdut a0 a1 a2 a3 enwl 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 row_decoder

* ENWL wire over 16 rows of about 3 um
Cwenwl enwl 0 9.6f
* word lines: 32 pass gates of 0.2u and the wire that 16 drawn columns extract
Xlwl0 0 wl0 0 0 sg13_lv_nmos w=6.4u l=0.13u
Cw0 wl0 0 25.4f
Xlwl1 0 wl1 0 0 sg13_lv_nmos w=6.4u l=0.13u
Cw1 wl1 0 25.4f
Xlwl2 0 wl2 0 0 sg13_lv_nmos w=6.4u l=0.13u
Cw2 wl2 0 25.4f
Xlwl3 0 wl3 0 0 sg13_lv_nmos w=6.4u l=0.13u
Cw3 wl3 0 25.4f
Xlwl4 0 wl4 0 0 sg13_lv_nmos w=6.4u l=0.13u
Cw4 wl4 0 25.4f
Xlwl5 0 wl5 0 0 sg13_lv_nmos w=6.4u l=0.13u
Cw5 wl5 0 25.4f
Xlwl6 0 wl6 0 0 sg13_lv_nmos w=6.4u l=0.13u
Cw6 wl6 0 25.4f
Xlwl7 0 wl7 0 0 sg13_lv_nmos w=6.4u l=0.13u
Cw7 wl7 0 25.4f
Xlwl8 0 wl8 0 0 sg13_lv_nmos w=6.4u l=0.13u
Cw8 wl8 0 25.4f
Xlwl9 0 wl9 0 0 sg13_lv_nmos w=6.4u l=0.13u
Cw9 wl9 0 25.4f
Xlwl10 0 wl10 0 0 sg13_lv_nmos w=6.4u l=0.13u
Cw10 wl10 0 25.4f
Xlwl11 0 wl11 0 0 sg13_lv_nmos w=6.4u l=0.13u
Cw11 wl11 0 25.4f
Xlwl12 0 wl12 0 0 sg13_lv_nmos w=6.4u l=0.13u
Cw12 wl12 0 25.4f
Xlwl13 0 wl13 0 0 sg13_lv_nmos w=6.4u l=0.13u
Cw13 wl13 0 25.4f
Xlwl14 0 wl14 0 0 sg13_lv_nmos w=6.4u l=0.13u
Cw14 wl14 0 25.4f
Xlwl15 0 wl15 0 0 sg13_lv_nmos w=6.4u l=0.13u
Cw15 wl15 0 25.4f

.option method=gear reltol=1e-4 num_threads=1
.save v(enwl) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
.tran 50p 162n

.control
let vh = vdd/2
run

* address k is applied from 10k ns on; its ENWL pulse starts near 10k + 6.3 ns
let wrong = 0
let rise_worst = 0
let fall_worst = 0
let k = 0
while k < 16
  let t0 = 10e-9 * k
  let t1 = t0 + 10e-9
  let n = k + 1
  meas tran te when v(enwl)=$&vh rise=$&n
  meas tran tef when v(enwl)=$&vh fall=$&n
  let tmid = (te + tef) / 2
  let j = 0
  while j < 16
    meas tran peak max v(wl$&j) from=$&t0 to=$&t1
    meas tran mid find v(wl$&j) at=$&tmid
    if j eq k
      let wrong = wrong + (mid lt vh)
      meas tran wr when v(wl$&j)=$&vh rise=1 td=$&te
      meas tran wf when v(wl$&j)=$&vh fall=1 td=$&tef
      let x = wr - te
      let rise_worst = (rise_worst + x + abs(rise_worst - x)) / 2
      let x = wf - tef
      let fall_worst = (fall_worst + x + abs(fall_worst - x)) / 2
    else
      let wrong = wrong + (peak gt vh)
    end
    let j = j + 1
  end
  let k = k + 1
end

let enwl_to_wl_ns = rise_worst * 1e9
let enwl_to_wl_fall_ns = fall_worst * 1e9
echo "wrong_word_lines = $&wrong"
echo "enwl_to_wl_ns = $&enwl_to_wl_ns"
echo "enwl_to_wl_fall_ns = $&enwl_to_wl_fall_ns"
.endc
.end
