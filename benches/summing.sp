Summing network gain with the quantizer clocked
.include ../circuits/clkgen.spice
.include ../circuits/sampler.spice

* SUPPLY AND REFERENCES
vdd vdd 0 dc {vdd} pwl(0 0 20n {vdd})
vdl vdl 0 dc {vdd} pwl(0 0 20n {vdd})
vrp refp 0 dc 1.0571 pwl(0 0 20n 1.0571)
vrm refm 0 dc 0.1429 pwl(0 0 20n 0.1429)
vcm cm 0 dc 0.6 pwl(0 0 20n 0.6)
rrp refp vrefp 50
rrm refm vrefm 50
rcm cm vcm 50
* Decoupling as at the pads. Without it the step collapses on vrefp at ss_cold,
* because that node has no capacitance of its own.
cvrp vrefp 0 10p
cvrm vrefm 0 10p
cvcm vcm 0 10p
ibias 0 ibias dc 5u pwl(0 0 20n 5u)

* CLOCKS
* CLK starts high, so PH1 is on and the summing nodes reset in the idle cycle.
vclk clks 0 pulse({vdd} 0 97.4062n 0.5n 0.5n 97.1562n 195.3125n)
rclk clks clk 50
xclk clk ph1 ph1b ph1e ph2 ph2d pq vdl 0 clkgen

* INPUTS
* Two cycles a case after one idle cycle, in the order of the table in the control block.
vxp xps 0 pwl(0 0.6000 195.3125n 0.6000 195.8125n 1.0000 585.9375n 1.0000 586.4375n 0.2000 976.5625n 0.2000 977.0625n 1.0000 1367.1875n 1.0000 1367.6875n 0.2000 1757.8125n 0.2000 1758.3125n 0.7000 2148.4375n 0.7000 2148.9375n 0.5000 2539.0625n 0.5000 2539.5625n 0.8500 2929.6875n 0.8500 2930.1875n 0.3500 3320.3125n 0.3500 3320.8125n 0.4500 3710.9375n 0.4500 3711.4375n 0.7500 4101.5625n 0.7500 4102.0625n 0.8000 4492.1875n 0.8000 4492.6875n 0.4000 4882.8125n 0.4000 4883.3125n 0.6500 5273.4375n 0.6500 5273.9375n 0.5500 5664.0625n 0.5500 5664.5625n 0.9000 6054.6875n 0.9000 6055.1875n 0.3000 6445.3125n 0.3000 6445.8125n 0.6625 6835.9375n 0.6625 6836.4375n 0.5375 7226.5625n 0.5375 7227.0625n 0.7250 7617.1875n 0.7250 7617.6875n 0.4750 8007.8125n 0.4750 8008.3125n 0.7875 8398.4375n 0.7875 8398.9375n 0.4125 8789.0625n 0.4125 8789.5625n 0.6000 9179.6875n 0.6000 9180.1875n 0.6000 9570.3125n 0.6000 9570.8125n 0.6000 9960.9375n 0.6000 9961.4375n 0.6000 10351.5625n 0.6000 10352.0625n 0.6000 10742.1875n 0.6000 10742.6875n 0.6000 11132.8125n 0.6000 11133.3125n 0.6000 11523.4375n 0.6000 11523.9375n 0.6000)
vxn xns 0 pwl(0 0.6000 195.3125n 0.6000 195.8125n 0.2000 585.9375n 0.2000 586.4375n 1.0000 976.5625n 1.0000 977.0625n 0.2000 1367.1875n 0.2000 1367.6875n 1.0000 1757.8125n 1.0000 1758.3125n 0.5000 2148.4375n 0.5000 2148.9375n 0.7000 2539.0625n 0.7000 2539.5625n 0.3500 2929.6875n 0.3500 2930.1875n 0.8500 3320.3125n 0.8500 3320.8125n 0.7500 3710.9375n 0.7500 3711.4375n 0.4500 4101.5625n 0.4500 4102.0625n 0.4000 4492.1875n 0.4000 4492.6875n 0.8000 4882.8125n 0.8000 4883.3125n 0.5500 5273.4375n 0.5500 5273.9375n 0.6500 5664.0625n 0.6500 5664.5625n 0.3000 6054.6875n 0.3000 6055.1875n 0.9000 6445.3125n 0.9000 6445.8125n 0.5375 6835.9375n 0.5375 6836.4375n 0.6625 7226.5625n 0.6625 7227.0625n 0.4750 7617.1875n 0.4750 7617.6875n 0.7250 8007.8125n 0.7250 8008.3125n 0.4125 8398.4375n 0.4125 8398.9375n 0.7875 8789.0625n 0.7875 8789.5625n 0.6000 9179.6875n 0.6000 9180.1875n 0.6000 9570.3125n 0.6000 9570.8125n 0.6000 9960.9375n 0.6000 9961.4375n 0.6000 10351.5625n 0.6000 10352.0625n 0.6000 10742.1875n 0.6000 10742.6875n 0.6000 11132.8125n 0.6000 11133.3125n 0.6000 11523.4375n 0.6000 11523.9375n 0.6000)
vv1p v1ps 0 pwl(0 0.6000 195.3125n 0.6000 195.8125n 0.6000 585.9375n 0.6000 586.4375n 0.6000 976.5625n 0.6000 977.0625n 0.6500 1367.1875n 0.6500 1367.6875n 0.5500 1757.8125n 0.5500 1758.3125n 0.6750 2148.4375n 0.6750 2148.9375n 0.5250 2539.0625n 0.5250 2539.5625n 0.5500 2929.6875n 0.5500 2930.1875n 0.6500 3320.3125n 0.6500 3320.8125n 0.6750 3710.9375n 0.6750 3711.4375n 0.5250 4101.5625n 0.5250 4102.0625n 0.7000 4492.1875n 0.7000 4492.6875n 0.5000 4882.8125n 0.5000 4883.3125n 0.7000 5273.4375n 0.7000 5273.9375n 0.5000 5664.0625n 0.5000 5664.5625n 0.6000 6054.6875n 0.6000 6055.1875n 0.6000 6445.3125n 0.6000 6445.8125n 0.6000 6835.9375n 0.6000 6836.4375n 0.6000 7226.5625n 0.6000 7227.0625n 0.6000 7617.1875n 0.6000 7617.6875n 0.6000 8007.8125n 0.6000 8008.3125n 0.6000 8398.4375n 0.6000 8398.9375n 0.6000 8789.0625n 0.6000 8789.5625n 0.6625 9179.6875n 0.6625 9180.1875n 0.5375 9570.3125n 0.5375 9570.8125n 0.7250 9960.9375n 0.7250 9961.4375n 0.4750 10351.5625n 0.4750 10352.0625n 0.6000 10742.1875n 0.6000 10742.6875n 0.6000 11132.8125n 0.6000 11133.3125n 0.6000 11523.4375n 0.6000 11523.9375n 0.6000)
vv1n v1ns 0 pwl(0 0.6000 195.3125n 0.6000 195.8125n 0.6000 585.9375n 0.6000 586.4375n 0.6000 976.5625n 0.6000 977.0625n 0.5500 1367.1875n 0.5500 1367.6875n 0.6500 1757.8125n 0.6500 1758.3125n 0.5250 2148.4375n 0.5250 2148.9375n 0.6750 2539.0625n 0.6750 2539.5625n 0.6500 2929.6875n 0.6500 2930.1875n 0.5500 3320.3125n 0.5500 3320.8125n 0.5250 3710.9375n 0.5250 3711.4375n 0.6750 4101.5625n 0.6750 4102.0625n 0.5000 4492.1875n 0.5000 4492.6875n 0.7000 4882.8125n 0.7000 4883.3125n 0.5000 5273.4375n 0.5000 5273.9375n 0.7000 5664.0625n 0.7000 5664.5625n 0.6000 6054.6875n 0.6000 6055.1875n 0.6000 6445.3125n 0.6000 6445.8125n 0.6000 6835.9375n 0.6000 6836.4375n 0.6000 7226.5625n 0.6000 7227.0625n 0.6000 7617.1875n 0.6000 7617.6875n 0.6000 8007.8125n 0.6000 8008.3125n 0.6000 8398.4375n 0.6000 8398.9375n 0.6000 8789.0625n 0.6000 8789.5625n 0.5375 9179.6875n 0.5375 9180.1875n 0.6625 9570.3125n 0.6625 9570.8125n 0.4750 9960.9375n 0.4750 9961.4375n 0.7250 10351.5625n 0.7250 10352.0625n 0.6000 10742.1875n 0.6000 10742.6875n 0.6000 11132.8125n 0.6000 11133.3125n 0.6000 11523.4375n 0.6000 11523.9375n 0.6000)
vv2p v2ps 0 pwl(0 0.6000 195.3125n 0.6000 195.8125n 0.6000 585.9375n 0.6000 586.4375n 0.6000 976.5625n 0.6000 977.0625n 0.6000 1367.1875n 0.6000 1367.6875n 0.6000 1757.8125n 0.6000 1758.3125n 0.6350 2148.4375n 0.6350 2148.9375n 0.5650 2539.0625n 0.5650 2539.5625n 0.6200 2929.6875n 0.6200 2930.1875n 0.5800 3320.3125n 0.5800 3320.8125n 0.6550 3710.9375n 0.6550 3711.4375n 0.5450 4101.5625n 0.5450 4102.0625n 0.6500 4492.1875n 0.6500 4492.6875n 0.5500 4882.8125n 0.5500 4883.3125n 0.6500 5273.4375n 0.6500 5273.9375n 0.5500 5664.0625n 0.5500 5664.5625n 0.6000 6054.6875n 0.6000 6055.1875n 0.6000 6445.3125n 0.6000 6445.8125n 0.6000 6835.9375n 0.6000 6836.4375n 0.6000 7226.5625n 0.6000 7227.0625n 0.6000 7617.1875n 0.6000 7617.6875n 0.6000 8007.8125n 0.6000 8008.3125n 0.6000 8398.4375n 0.6000 8398.9375n 0.6000 8789.0625n 0.6000 8789.5625n 0.6000 9179.6875n 0.6000 9180.1875n 0.6000 9570.3125n 0.6000 9570.8125n 0.6000 9960.9375n 0.6000 9961.4375n 0.6000 10351.5625n 0.6000 10352.0625n 0.7250 10742.1875n 0.7250 10742.6875n 0.4750 11132.8125n 0.4750 11133.3125n 0.8500 11523.4375n 0.8500 11523.9375n 0.3500)
vv2n v2ns 0 pwl(0 0.6000 195.3125n 0.6000 195.8125n 0.6000 585.9375n 0.6000 586.4375n 0.6000 976.5625n 0.6000 977.0625n 0.6000 1367.1875n 0.6000 1367.6875n 0.6000 1757.8125n 0.6000 1758.3125n 0.5650 2148.4375n 0.5650 2148.9375n 0.6350 2539.0625n 0.6350 2539.5625n 0.5800 2929.6875n 0.5800 2930.1875n 0.6200 3320.3125n 0.6200 3320.8125n 0.5450 3710.9375n 0.5450 3711.4375n 0.6550 4101.5625n 0.6550 4102.0625n 0.5500 4492.1875n 0.5500 4492.6875n 0.6500 4882.8125n 0.6500 4883.3125n 0.5500 5273.4375n 0.5500 5273.9375n 0.6500 5664.0625n 0.6500 5664.5625n 0.6000 6054.6875n 0.6000 6055.1875n 0.6000 6445.3125n 0.6000 6445.8125n 0.6000 6835.9375n 0.6000 6836.4375n 0.6000 7226.5625n 0.6000 7227.0625n 0.6000 7617.1875n 0.6000 7617.6875n 0.6000 8007.8125n 0.6000 8008.3125n 0.6000 8398.4375n 0.6000 8398.9375n 0.6000 8789.0625n 0.6000 8789.5625n 0.6000 9179.6875n 0.6000 9180.1875n 0.6000 9570.3125n 0.6000 9570.8125n 0.6000 9960.9375n 0.6000 9961.4375n 0.6000 10351.5625n 0.6000 10352.0625n 0.4750 10742.1875n 0.4750 10742.6875n 0.7250 11132.8125n 0.7250 11133.3125n 0.3500 11523.4375n 0.3500 11523.9375n 0.8500)
rv1p v1ps v1p 50
rv1n v1ns v1n 50
rv2p v2ps v2p 50
rv2n v2ns v2n 50
rxp xps xpa 50
rxn xns xna 50

* SAMPLERS
* X comes through the IP's own samplers, whose bootstrapped switch leaves a
* charge on the X plates that does not follow the input. A transmission gate in
* their place leaves one that does, which reads as a gain of the X branch alone.
xsmp xpa bpp1 bpp2 bpp3 bpp4 bpp5 bpp6 bpp7 bpp8 xp ph1 ph1b vdl 0 sampler
xsmn xna bpn1 bpn2 bpn3 bpn4 bpn5 bpn6 bpn7 bpn8 xn ph1 ph1b vdl 0 sampler

* DAC UNITS AS THE SAMPLERS' LOAD
xup1 vcm bpp1 cap_cmim w=10u l=10u
xup2 vcm bpp2 cap_cmim w=10u l=10u
xup3 vcm bpp3 cap_cmim w=10u l=10u
xup4 vcm bpp4 cap_cmim w=10u l=10u
xup5 vcm bpp5 cap_cmim w=10u l=10u
xup6 vcm bpp6 cap_cmim w=10u l=10u
xup7 vcm bpp7 cap_cmim w=10u l=10u
xup8 vcm bpp8 cap_cmim w=10u l=10u
xun1 vcm bpn1 cap_cmim w=10u l=10u
xun2 vcm bpn2 cap_cmim w=10u l=10u
xun3 vcm bpn3 cap_cmim w=10u l=10u
xun4 vcm bpn4 cap_cmim w=10u l=10u
xun5 vcm bpn5 cap_cmim w=10u l=10u
xun6 vcm bpn6 cap_cmim w=10u l=10u
xun7 vcm bpn7 cap_cmim w=10u l=10u
xun8 vcm bpn8 cap_cmim w=10u l=10u

* CORE
xdut xp xn v1p v1n v2p v2n vrefp vrefm vcm ibias ph1 ph2 pq t1 t2 t3 t4 t5 t6 t7 vdd 0 core

* DWA INPUTS AS LOAD
xl1 lo1 t1 vdl 0 sg13g2_buf_1
xl2 lo2 t2 vdl 0 sg13g2_buf_1
xl3 lo3 t3 vdl 0 sg13g2_buf_1
xl4 lo4 t4 vdl 0 sg13g2_buf_1
xl5 lo5 t5 vdl 0 sg13g2_buf_1
xl6 lo6 t6 vdl 0 sg13g2_buf_1
xl7 lo7 t7 vdl 0 sg13g2_buf_1

* The 0.5 ns step caps the time step, because with 1 ns the ss_cold run stops
* with 'timestep too small' at a strobe edge.
.option klu
.save v(xdut.wp) v(xdut.wn) v(pq) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) i(vdd) v(vdd)
.save v(xdut.g1) v(xdut.g2) v(xp) v(xn) v(vcm) v(v1p) v(v1n) v(v2p) v(v2n)
.save v(xdut.b1p1) v(xdut.b1n1) v(xdut.b1p2) v(xdut.b1n2) v(xdut.b2p) v(xdut.b2n)
.save v(xdut.xba1.cp) v(xdut.xba1.cn) v(xdut.xba2.cp) v(xdut.xba2.cn) v(xdut.xbb.cp) v(xdut.xbb.cn)
.save v(xdut.xbx.cp) v(xdut.xbx.cn) v(xdut.gxp) v(xdut.gxn)

.control
* Start from the supply ramp with every node at zero, because the boosted gate
* of the phase that is on has no DC path, so the drawn core has no operating point.
tran 0.5n 11914.0625n uic
let dw = v(xdut.wp) - v(xdut.wn)
let half = v(vdd)[length(v(vdd)) - 1] / 2

* CASES
* W = X + 2 V1 + V2, differential, and the code it must decide, in pairs of
* opposite sign. The first eight pairs mix the branches, with V1 within D and V2
* within D/2 as in the loop, and lie at least 0.38 LSB from a threshold. The last
* seven drive one branch alone, where a slow switch of that branch shows most.
* Their W of 0.25 and 0.5 V lie 0.09 and 0.19 LSB from a threshold, so their
* codes are not judged.
let wsum = vector(30)
let expected = vector(30)
let wsum[0] = 0.8000
let expected[0] = 7
let wsum[1] = -0.8000
let expected[1] = 0
let wsum[2] = 1.0000
let expected[2] = 7
let wsum[3] = -1.0000
let expected[3] = 0
let wsum[4] = 0.5700
let expected[4] = 6
let wsum[5] = -0.5700
let expected[5] = 1
let wsum[6] = 0.3400
let expected[6] = 5
let wsum[7] = -0.3400
let expected[7] = 2
let wsum[8] = 0.1100
let expected[8] = 4
let wsum[9] = -0.1100
let expected[9] = 3
let wsum[10] = 0.9000
let expected[10] = 7
let wsum[11] = -0.9000
let expected[11] = 0
let wsum[12] = 0.6000
let expected[12] = 6
let wsum[13] = -0.6000
let expected[13] = 1
let wsum[14] = 0.6000
let expected[14] = 6
let wsum[15] = -0.6000
let expected[15] = 1
let wsum[16] = 0.1250
let expected[16] = 4
let wsum[17] = -0.1250
let expected[17] = 3
let wsum[18] = 0.2500
let expected[18] = 5
let wsum[19] = -0.2500
let expected[19] = 2
let wsum[20] = 0.3750
let expected[20] = 5
let wsum[21] = -0.3750
let expected[21] = 2
let wsum[22] = 0.2500
let expected[22] = 5
let wsum[23] = -0.2500
let expected[23] = 2
let wsum[24] = 0.5000
let expected[24] = 6
let wsum[25] = -0.5000
let expected[25] = 1
let wsum[26] = 0.2500
let expected[26] = 5
let wsum[27] = -0.2500
let expected[27] = 2
let wsum[28] = 0.5000
let expected[28] = 6
let wsum[29] = -0.5000
let expected[29] = 1
let period = 195.3125e-9
let ncase = length(wsum)
let measured = vector(ncase)
let codes = vector(ncase)

* SUM AT THE STROBE AND DECIDED CODE
* The second cycle of case k is cycle 2k + 2, whose PQ is the (2k + 3)th rising edge.
let k = 0
while k < ncase
  let edge = 2 * k + 3
  let tq = -1
  meas tran tq when v(pq)=$&half rise=$&edge
  if tq < 0
    echo strobe not found in case $&k
    quit 1
  end
  let dq = 1e30
  meas tran dq find dw at=$&tq
  if dq > 1e29
    echo measure failed in case $&k
    quit 1
  end
  let measured[k] = dq
  let td = (2 * k + 3) * period - 3e-9
  let high = 0
  foreach out t1 t2 t3 t4 t5 t6 t7
    let level = 1e30
    meas tran level find v($out) at=$&td
    if level > 1e29
      echo measure failed in case $&k
      quit 1
    end
    if level > half
      let high = high + 1
    end
  end
  let codes[k] = high
  let k = k + 1
end

* GAIN FROM EACH PAIR OF OPPOSITE CASES
* The difference of a pair removes the offset.
let npair = ncase / 2
let gains = vector(npair)
let offsets = vector(npair)
let k = 0
while k < npair
  let plus = 2 * k
  let minus = 2 * k + 1
  let offsets[k] = (measured[plus] + measured[minus]) / 2
  let gains[k] = (measured[plus] - measured[minus]) / (wsum[plus] / 2)
  let g = gains[k]
  let w = wsum[plus]
  echo pair gain at W $&w: $&g
  let k = k + 1
end
let alpha_err_pct = 100 * vecmax(abs(gains - 1))
let alpha_var_pct = 100 * (vecmax(gains) - vecmin(gains))
let offset_mv = 1000 * mean(offsets)

* DECIDED CODES
* A code is judged where W lies at least 0.25 LSB from every threshold j D.
let step = 0.2286
let code_errors = 0
let codes_judged = 0
let k = 0
while k < ncase
  let u = wsum[k] / step
  let gap = 10
  let j = -3
  while j < 3.5
    if abs(u - j) < gap
      let gap = abs(u - j)
    end
    let j = j + 1
  end
  if gap > 0.25
    let codes_judged = codes_judged + 1
    if abs(codes[k] - expected[k]) > 0.5
      let code_errors = code_errors + 1
      let got = codes[k]
      let want = expected[k]
      let w = wsum[k]
      echo wrong code in case $&k at W $&w: $&got instead of $&want
    end
  end
  let k = k + 1
end

* BOOSTED GATES
* Gate less the lowest terminal of any switch on that gate, over the whole run.
let low1 = v(xdut.wp)
foreach node v1p v1n v2p v2n xdut.wn vcm xdut.b1p1 xdut.b1n1 xdut.b1p2 xdut.b1n2 xdut.b2p xdut.b2n xdut.xba1.cp xdut.xba1.cn xdut.xba2.cp xdut.xba2.cn xdut.xbb.cp xdut.xbb.cn
  let low1 = (low1 + v($node) - abs(low1 - v($node))) / 2
end
let low2 = v(xdut.wp)
foreach node xdut.wn vcm xp xn xdut.b1p1 xdut.b1n1 xdut.b1p2 xdut.b1n2 xdut.b2p xdut.b2n xdut.xba1.cp xdut.xba1.cn xdut.xba2.cp xdut.xba2.cn xdut.xbb.cp xdut.xbb.cn xdut.xbx.cp xdut.xbx.cn
  let low2 = (low2 + v($node) - abs(low2 - v($node))) / 2
end
let vgs1_max = vecmax(v(xdut.g1) - low1)
let vgs2_max = vecmax(v(xdut.g2) - low2)
let lowp = (v(xp) + v(xdut.xbx.cn) - abs(v(xp) - v(xdut.xbx.cn))) / 2
let lown = (v(xn) + v(xdut.xbx.cp) - abs(v(xn) - v(xdut.xbx.cp))) / 2
let vgsx_max = vecmax(v(xdut.gxp) - lowp)
let vgsxn_max = vecmax(v(xdut.gxn) - lown)
if vgsxn_max > vgsx_max
  let vgsx_max = vgsxn_max
end
let edge = 2 * ncase + 1
let tlast = -1
meas tran tlast when v(pq)=$&half rise=$&edge
let gate1_level = -1
let gate2_level = -1
let tph1 = tlast - period / 2
meas tran gate1_level find v(xdut.g1) at=$&tph1
meas tran gate2_level find v(xdut.g2) at=$&tlast
if gate2_level < 0
  echo boosted gate levels not measured
  quit 1
end

meas tran supply avg i(vdd) from=195.3125n to=11914.0625n
* IBIAS counts too, because the top level sources it from VDD.
let core_uw = 1e6 * 2 * half * (5e-6 - supply)
print alpha_err_pct alpha_var_pct offset_mv code_errors codes_judged core_uw vgs1_max vgs2_max vgsx_max gate1_level gate2_level
.endc
.end
