pulse_gen with the Strobe sections, ten cycles with EN high
.csparam vdd={vdd}

* supplies
Vdd vdd 0 pwl(0 0 1n {vdd})
Vbench vb 0 pwl(0 0 1n {vdd})

* bench drivers
Vclk clkin 0 pulse({vdd} 0 4.95n 100p 100p 4.9n 10n)
Xclk clk clkin vb 0 sg13g2_inv_2
Xen en 0 vb 0 sg13g2_inv_1

* Strobe generator of the timing block, its line driver and line
Xdut clk en out outb vdd 0 pulse_gen delay_length=60.0u width_length=40.0u delay_side=7.3u width_side=3.6u
XMp1 stbb out vdd vdd sg13_lv_pmos w=3u l=0.13u
XMn1 stbb out 0 0 sg13_lv_nmos w=1.5u l=0.13u
XMp stb stbb vdd vdd sg13_lv_pmos w=16u l=0.13u
XMn stb stbb 0 0 sg13_lv_nmos w=8u l=0.13u
* line load: 16 x (1.5 um tail, 2 x 1.5 um output latch) of gate and 51 um of wire
Xload 0 stb 0 0 sg13_lv_nmos w=72u l=0.13u
Cwire stb 0 10.2f

.option method=gear reltol=1e-4 num_threads=1
.save v(clk) v(out) v(xdut.node1) v(xdut.node2)
.tran 50p 105n

.control
let vh = vdd/2
run
let delays = vector(10)
let ends = vector(10)
let residual = 0
let k = 0
while k < 10
  let n = k + 1
  meas tran tc when v(clk)=$&vh rise=$&n
  meas tran tr when v(out)=$&vh rise=1 td=$&tc
  meas tran tf when v(out)=$&vh fall=1 td=$&tc
  meas tran v1 find v(xdut.node1) at=$&tc
  meas tran v2 find v(xdut.node2) at=$&tc
  let delays[k] = tr - tc
  let ends[k] = tf - tc
  let residual = (residual + v1 + abs(residual - v1)) / 2
  let residual = (residual + v2 + abs(residual - v2)) / 2
  let k = k + 1
end
let delay_first_ns = delays[0] * 1e9
let delay_tenth_ns = delays[9] * 1e9
let delay_spread_ps = (vecmax(delays) - vecmin(delays)) * 1e12
let end_spread_ps = (vecmax(ends) - vecmin(ends)) * 1e12
let residual_mv = residual * 1e3
echo "delay_first_ns = $&delay_first_ns"
echo "delay_tenth_ns = $&delay_tenth_ns"
echo "delay_spread_ps = $&delay_spread_ps"
echo "end_spread_ps = $&end_spread_ps"
echo "residual_mv = $&residual_mv"
.endc
.end
