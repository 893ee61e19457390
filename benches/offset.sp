sense amplifier input offset by bisection of the bitline differential

.param dv=0
.csparam vdd={vdd}
.option method=gear reltol=1e-4

Vdd vdd 0 PWL(0 0 1n {vdd})
Vbench vbench 0 PWL(0 0 1n {vdd})

* control drivers, clock edge at 2 ns
Vpre pre_in 0 PWL(0 0 2.15n 0 2.25n {vdd} 2.85n {vdd} 2.95n 0)
Vsns sns_in 0 PWL(0 0 3.15n 0 3.25n {vdd} 4.2n {vdd} 4.3n 0)
Vstb stb_in 0 PWL(0 {vdd} 4.35n {vdd} 4.45n 0 6.5n 0)
Xpre pre_n pre_in vbench 0 sg13g2_inv_2
Xsns sns_n sns_in vbench 0 sg13g2_inv_2
Xstb stb stb_in vbench 0 sg13g2_inv_2

* bitlines: one side discharges by |dv| after isolation opens
Vbl bl_src 0 PWL(0 0 1n {vdd} 3.3n {vdd} 3.6n {vdd-max(-dv,0)})
Vblb blb_src 0 PWL(0 0 1n {vdd} 3.3n {vdd} 3.6n {vdd-max(dv,0)})
Rbl bl_src bl 2k
Rblb blb_src blb 2k
Cbl bl 0 25f
Cblb blb 0 25f

* the sense-node precharge line follows Precharge here
Xsa sns_n stb pre_n bl blb s sb vdd 0 sense_amp
Xlatch s sb stb dout vdd 0 dout_latch
Xload load dout vbench 0 sg13g2_inv_1
Cwire dout 0 10f

.save v(s) v(sb) v(bl) v(blb) v(sns_n)

.control
set num_threads=1
let half = vdd / 2
set vh = "$&half"

* bracket the flip, then bisect a fixed number of times
set ok = 1
alterparam dv = -0.1
reset
tran 50p 6.2n
meas tran vs find v(s) at=6n
meas tran vsb find v(sb) at=6n
let bldiff = v(bl) - v(blb)
meas tran dvc find bldiff when v(sns_n)=$vh rise=last
set lo = -0.1
set dvlo = "$&dvc"
if vs > vsb
  set ok = 0
end

alterparam dv = 0.1
reset
tran 50p 6.2n
meas tran vs find v(s) at=6n
meas tran vsb find v(sb) at=6n
let bldiff = v(bl) - v(blb)
meas tran dvc find bldiff when v(sns_n)=$vh rise=last
set hi = 0.1
set dvhi = "$&dvc"
if vs < vsb
  set ok = 0
end

repeat 12
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  alterparam dv = $mid
  reset
  tran 50p 6.2n
  meas tran vs find v(s) at=6n
  meas tran vsb find v(sb) at=6n
  let bldiff = v(bl) - v(blb)
  meas tran dvc find bldiff when v(sns_n)=$vh rise=last
  if vs > vsb
    set hi = $mid
    set dvhi = "$&dvc"
  else
    set lo = $mid
    set dvlo = "$&dvc"
  end
end

if $ok = 1
  let offset = ($dvlo + $dvhi) / 2 * 1000
  echo "offset_mv = $&offset"
end
.endc
.end
