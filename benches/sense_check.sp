sense path read and hold check

.csparam vdd={vdd}
.option method=gear reltol=1e-4

Vdd vdd 0 PWL(0 0 1n {vdd})
Vbench vbench 0 PWL(0 0 1n {vdd})

* reads start at 2, 12, 22, 32, 42, 2512 and 4982 ns (the first only sets DOUT)
* hold with DOUT low from 52 ns, with DOUT high from 2522 ns
Vpre pre_in 0 PWL(0 0
+ 2.15n 0 2.25n {vdd} 2.85n {vdd} 2.95n 0
+ 12.15n 0 12.25n {vdd} 12.85n {vdd} 12.95n 0
+ 22.15n 0 22.25n {vdd} 22.85n {vdd} 22.95n 0
+ 32.15n 0 32.25n {vdd} 32.85n {vdd} 32.95n 0
+ 42.15n 0 42.25n {vdd} 42.85n {vdd} 42.95n 0
+ 52.15n 0 52.25n {vdd} 52.85n {vdd} 52.95n 0
+ 2502.15n 0 2502.25n {vdd} 2502.85n {vdd} 2502.95n 0
+ 2512.15n 0 2512.25n {vdd} 2512.85n {vdd} 2512.95n 0
+ 2522.15n 0 2522.25n {vdd} 2522.85n {vdd} 2522.95n 0
+ 4972.15n 0 4972.25n {vdd} 4972.85n {vdd} 4972.95n 0
+ 4982.15n 0 4982.25n {vdd} 4982.85n {vdd} 4982.95n 0)

* isolation also opens for 2 us in each hold, so that the sense nodes drift with the bitlines
Vsns sns_in 0 PWL(0 0
+ 3.15n 0 3.25n {vdd} 4.2n {vdd} 4.3n 0
+ 13.15n 0 13.25n {vdd} 14.2n {vdd} 14.3n 0
+ 23.15n 0 23.25n {vdd} 24.2n {vdd} 24.3n 0
+ 33.15n 0 33.25n {vdd} 34.2n {vdd} 34.3n 0
+ 43.15n 0 43.25n {vdd} 44.2n {vdd} 44.3n 0
+ 499.95n 0 500.05n {vdd} 2500n {vdd} 2500.1n 0
+ 2513.15n 0 2513.25n {vdd} 2514.2n {vdd} 2514.3n 0
+ 2969.95n 0 2970.05n {vdd} 4970n {vdd} 4970.1n 0
+ 4983.15n 0 4983.25n {vdd} 4984.2n {vdd} 4984.3n 0)

Vstb stb_in 0 PWL(0 {vdd}
+ 4.35n {vdd} 4.45n 0 6.45n 0 6.55n {vdd}
+ 14.35n {vdd} 14.45n 0 16.45n 0 16.55n {vdd}
+ 24.35n {vdd} 24.45n 0 26.45n 0 26.55n {vdd}
+ 34.35n {vdd} 34.45n 0 36.45n 0 36.55n {vdd}
+ 44.35n {vdd} 44.45n 0 46.45n 0 46.55n {vdd}
+ 2514.35n {vdd} 2514.45n 0 2516.45n 0 2516.55n {vdd}
+ 4984.35n {vdd} 4984.45n 0 4986.45n 0 4986.55n {vdd})

Xpre pre_n pre_in vbench 0 sg13g2_inv_2
Xsns sns_n sns_in vbench 0 sg13g2_inv_2
Xstb stb stb_in vbench 0 sg13g2_inv_2

* bitlines: data -150, +150, -150, +80, -80, hold, +80, hold, -80 mV
Vbl bl_src 0 PWL(0 0 1n {vdd}
+ 3.2n {vdd} 3.9n {vdd-0.15} 7n {vdd-0.15} 7.3n {vdd}
+ 23.2n {vdd} 23.9n {vdd-0.15} 27n {vdd-0.15} 27.3n {vdd}
+ 43.2n {vdd} 43.9n {vdd-0.08} 47n {vdd-0.08} 47.3n {vdd}
+ 1500n {vdd} 2500n 0 2501n 0 2502n {vdd}
+ 2970n {vdd} 3970n 0 4971n 0 4972n {vdd}
+ 4983.2n {vdd} 4983.9n {vdd-0.08} 4987n {vdd-0.08} 4987.3n {vdd})
Vblb blb_src 0 PWL(0 0 1n {vdd}
+ 13.2n {vdd} 13.9n {vdd-0.15} 17n {vdd-0.15} 17.3n {vdd}
+ 33.2n {vdd} 33.9n {vdd-0.08} 37n {vdd-0.08} 37.3n {vdd}
+ 500n {vdd} 1500n 0 2501n 0 2502n {vdd}
+ 2513.2n {vdd} 2513.9n {vdd-0.08} 2517n {vdd-0.08} 2517.3n {vdd}
+ 3970n {vdd} 4970n 0 4971n 0 4972n {vdd})
Rbl bl_src bl 2k
Rblb blb_src blb 2k
Cbl bl 0 25f
Cblb blb 0 25f

* the sense-node precharge line follows Precharge here
Xsa sns_n stb pre_n bl blb s sb vdd 0 sense_amp
Xlatch s sb stb dout vdd 0 dout_latch
Xload load dout vbench 0 sg13g2_inv_1
Cwire dout 0 10f

.save v(s) v(sb) v(bl) v(blb) v(sns_n) v(stb) v(dout)

.control
set num_threads=1
tran 100p 4992n 0 1n
let vh = vdd / 2
let bldiff = v(bl) - v(blb)

* reads
compose starts values 12n 22n 32n 42n 2512n 4982n
compose want values 1 0 1 0 1 0
let delays = vector(6)
let inputs = vector(6)
let read_errors = 0
let i = 0
while i < 6
  let t0 = starts[i]
  let tsense = t0 + 4.3n
  let tend = t0 + 9.5n
  let tafter = t0 + 2.3n
  meas tran vs find v(s) at=$&tsense
  meas tran vsb find v(sb) at=$&tsense
  meas tran vout find v(dout) at=$&tend
  meas tran dvclose find bldiff when v(sns_n)=$&vh rise=1 td=$&t0
  meas tran tstb when v(stb)=$&vh rise=1 td=$&t0
  meas tran tdout when v(dout)=$&vh cross=1 td=$&tafter
  let delays[i] = (tdout - tstb) * 1e12
  let inputs[i] = dvclose * 1000
  if want[i] = 1
    if (vs - vsb) lt 0.8 * vdd
      let read_errors = read_errors + 1
    end
    if vout lt 0.9 * vdd
      let read_errors = read_errors + 1
    end
  else
    if (vsb - vs) lt 0.8 * vdd
      let read_errors = read_errors + 1
    end
    if vout gt 0.1 * vdd
      let read_errors = read_errors + 1
    end
  end
  let i = i + 1
end

* holds
meas tran hold_low_max max v(dout) from=53n to=2512n
meas tran hold_high_min min v(dout) from=2523n to=4982n
meas tran s_hold_min min v(s) from=53n to=2512n
meas tran sb_hold_min min v(sb) from=53n to=2512n
let hold_errors = (hold_low_max gt 0.1 * vdd) + (hold_high_min lt 0.9 * vdd)

let rise150 = delays[0]
let fall150 = delays[1]
let rise80 = delays[2]
let fall80 = delays[3]
let worst = vecmax(delays)
let input80 = vecmin(abs(inputs[2,5]))
echo "read_errors = $&read_errors"
echo "hold_errors = $&hold_errors"
echo "dout_rise_150mv_ps = $&rise150"
echo "dout_fall_150mv_ps = $&fall150"
echo "dout_rise_80mv_ps = $&rise80"
echo "dout_fall_80mv_ps = $&fall80"
echo "dout_delay_max_ps = $&worst"
echo "least_80mv_input_mv = $&input80"
.endc
.end
