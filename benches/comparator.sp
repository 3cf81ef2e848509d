Comparator preamplifier gain at the strobe
.include ../circuits/clkgen.spice

* SUPPLY AND REFERENCES
vdd vdd 0 dc {vdd} pwl(0 0 20n {vdd})
vdl vdl 0 dc {vdd} pwl(0 0 20n {vdd})
vrp refp 0 dc 1.0571 pwl(0 0 20n 1.0571)
vrm refm 0 dc 0.1429 pwl(0 0 20n 0.1429)
vcm cm 0 dc 0.6 pwl(0 0 20n 0.6)
rrp refp vrefp 50
rrm refm vrefm 50
rcm cm vcm 50
cvrp vrefp 0 10p
cvrm vrefm 0 10p
cvcm vcm 0 10p
ibias 0 ibias dc 5u pwl(0 0 20n 5u)

* CLOCKS
vclk clks 0 pulse({vdd} 0 97.4062n 0.5n 0.5n 97.1562n 195.3125n)
rclk clks clk 50
xclk clk ph1 ph1b ph1e ph2 ph2d pq vdl 0 clkgen

* INPUTS
* One cycle a case after two idle cycles. Case 2i + 1 puts W 0.03 V above the
* threshold of comparator i + 1 (W = (i - 3) D), and case 2i + 2 as far below
* it. X carries 5/8 of W, V1 and V2 1/8 each.
vxp xps 0 pwl(0.0000n 0.6000 390.6250n 0.6000 391.1250n 0.4170 585.9375n 0.4170 586.4375n 0.3951 781.2500n 0.3951 781.7500n 0.3545 976.5625n 0.3545 977.0625n 0.3763 1171.8750n 0.3763 1172.3750n 0.4884 1367.1875n 0.4884 1367.6875n 0.4665 1562.5000n 0.4665 1563.0000n 0.4259 1757.8125n 0.4259 1758.3125n 0.4478 1953.1250n 0.4478 1953.6250n 0.5598 2148.4375n 0.5598 2148.9375n 0.5379 2343.7500n 0.5379 2344.2500n 0.4973 2539.0625n 0.4973 2539.5625n 0.5192 2734.3750n 0.5192 2734.8750n 0.6312 2929.6875n 0.6312 2930.1875n 0.6094 3125.0000n 0.6094 3125.5000n 0.5687 3320.3125n 0.5687 3320.8125n 0.5906 3515.6250n 0.5906 3516.1250n 0.7027 3710.9375n 0.7027 3711.4375n 0.6808 3906.2500n 0.6808 3906.7500n 0.6402 4101.5625n 0.6402 4102.0625n 0.6621 4296.8750n 0.6621 4297.3750n 0.7741 4492.1875n 0.7741 4492.6875n 0.7522 4687.5000n 0.7522 4688.0000n 0.7116 4882.8125n 0.7116 4883.3125n 0.7335 5078.1250n 0.7335 5078.6250n 0.8455 5273.4375n 0.8455 5273.9375n 0.8237 5468.7500n 0.8237 5469.2500n 0.7830 5664.0625n 0.7830 5664.5625n 0.8049)
vxn xns 0 pwl(0.0000n 0.6000 390.6250n 0.6000 391.1250n 0.7830 585.9375n 0.7830 586.4375n 0.8049 781.2500n 0.8049 781.7500n 0.8455 976.5625n 0.8455 977.0625n 0.8237 1171.8750n 0.8237 1172.3750n 0.7116 1367.1875n 0.7116 1367.6875n 0.7335 1562.5000n 0.7335 1563.0000n 0.7741 1757.8125n 0.7741 1758.3125n 0.7522 1953.1250n 0.7522 1953.6250n 0.6402 2148.4375n 0.6402 2148.9375n 0.6621 2343.7500n 0.6621 2344.2500n 0.7027 2539.0625n 0.7027 2539.5625n 0.6808 2734.3750n 0.6808 2734.8750n 0.5687 2929.6875n 0.5687 2930.1875n 0.5906 3125.0000n 0.5906 3125.5000n 0.6312 3320.3125n 0.6312 3320.8125n 0.6094 3515.6250n 0.6094 3516.1250n 0.4973 3710.9375n 0.4973 3711.4375n 0.5192 3906.2500n 0.5192 3906.7500n 0.5598 4101.5625n 0.5598 4102.0625n 0.5379 4296.8750n 0.5379 4297.3750n 0.4259 4492.1875n 0.4259 4492.6875n 0.4478 4687.5000n 0.4478 4688.0000n 0.4884 4882.8125n 0.4884 4883.3125n 0.4665 5078.1250n 0.4665 5078.6250n 0.3545 5273.4375n 0.3545 5273.9375n 0.3763 5468.7500n 0.3763 5469.2500n 0.4170 5664.0625n 0.4170 5664.5625n 0.3951)
vv1p v1ps 0 pwl(0.0000n 0.6000 390.6250n 0.6000 391.1250n 0.5634 585.9375n 0.5634 586.4375n 0.5590 781.2500n 0.5590 781.7500n 0.5509 976.5625n 0.5509 977.0625n 0.5553 1171.8750n 0.5553 1172.3750n 0.5777 1367.1875n 0.5777 1367.6875n 0.5733 1562.5000n 0.5733 1563.0000n 0.5652 1757.8125n 0.5652 1758.3125n 0.5696 1953.1250n 0.5696 1953.6250n 0.5920 2148.4375n 0.5920 2148.9375n 0.5876 2343.7500n 0.5876 2344.2500n 0.5795 2539.0625n 0.5795 2539.5625n 0.5838 2734.3750n 0.5838 2734.8750n 0.6062 2929.6875n 0.6062 2930.1875n 0.6019 3125.0000n 0.6019 3125.5000n 0.5938 3320.3125n 0.5938 3320.8125n 0.5981 3515.6250n 0.5981 3516.1250n 0.6205 3710.9375n 0.6205 3711.4375n 0.6162 3906.2500n 0.6162 3906.7500n 0.6080 4101.5625n 0.6080 4102.0625n 0.6124 4296.8750n 0.6124 4297.3750n 0.6348 4492.1875n 0.6348 4492.6875n 0.6304 4687.5000n 0.6304 4688.0000n 0.6223 4882.8125n 0.6223 4883.3125n 0.6267 5078.1250n 0.6267 5078.6250n 0.6491 5273.4375n 0.6491 5273.9375n 0.6447 5468.7500n 0.6447 5469.2500n 0.6366 5664.0625n 0.6366 5664.5625n 0.6410)
vv1n v1ns 0 pwl(0.0000n 0.6000 390.6250n 0.6000 391.1250n 0.6366 585.9375n 0.6366 586.4375n 0.6410 781.2500n 0.6410 781.7500n 0.6491 976.5625n 0.6491 977.0625n 0.6447 1171.8750n 0.6447 1172.3750n 0.6223 1367.1875n 0.6223 1367.6875n 0.6267 1562.5000n 0.6267 1563.0000n 0.6348 1757.8125n 0.6348 1758.3125n 0.6304 1953.1250n 0.6304 1953.6250n 0.6080 2148.4375n 0.6080 2148.9375n 0.6124 2343.7500n 0.6124 2344.2500n 0.6205 2539.0625n 0.6205 2539.5625n 0.6162 2734.3750n 0.6162 2734.8750n 0.5938 2929.6875n 0.5938 2930.1875n 0.5981 3125.0000n 0.5981 3125.5000n 0.6062 3320.3125n 0.6062 3320.8125n 0.6019 3515.6250n 0.6019 3516.1250n 0.5795 3710.9375n 0.5795 3711.4375n 0.5838 3906.2500n 0.5838 3906.7500n 0.5920 4101.5625n 0.5920 4102.0625n 0.5876 4296.8750n 0.5876 4297.3750n 0.5652 4492.1875n 0.5652 4492.6875n 0.5696 4687.5000n 0.5696 4688.0000n 0.5777 4882.8125n 0.5777 4883.3125n 0.5733 5078.1250n 0.5733 5078.6250n 0.5509 5273.4375n 0.5509 5273.9375n 0.5553 5468.7500n 0.5553 5469.2500n 0.5634 5664.0625n 0.5634 5664.5625n 0.5590)
vv2p v2ps 0 pwl(0.0000n 0.6000 390.6250n 0.6000 391.1250n 0.5634 585.9375n 0.5634 586.4375n 0.5590 781.2500n 0.5590 781.7500n 0.5509 976.5625n 0.5509 977.0625n 0.5553 1171.8750n 0.5553 1172.3750n 0.5777 1367.1875n 0.5777 1367.6875n 0.5733 1562.5000n 0.5733 1563.0000n 0.5652 1757.8125n 0.5652 1758.3125n 0.5696 1953.1250n 0.5696 1953.6250n 0.5920 2148.4375n 0.5920 2148.9375n 0.5876 2343.7500n 0.5876 2344.2500n 0.5795 2539.0625n 0.5795 2539.5625n 0.5838 2734.3750n 0.5838 2734.8750n 0.6062 2929.6875n 0.6062 2930.1875n 0.6019 3125.0000n 0.6019 3125.5000n 0.5938 3320.3125n 0.5938 3320.8125n 0.5981 3515.6250n 0.5981 3516.1250n 0.6205 3710.9375n 0.6205 3711.4375n 0.6162 3906.2500n 0.6162 3906.7500n 0.6080 4101.5625n 0.6080 4102.0625n 0.6124 4296.8750n 0.6124 4297.3750n 0.6348 4492.1875n 0.6348 4492.6875n 0.6304 4687.5000n 0.6304 4688.0000n 0.6223 4882.8125n 0.6223 4883.3125n 0.6267 5078.1250n 0.6267 5078.6250n 0.6491 5273.4375n 0.6491 5273.9375n 0.6447 5468.7500n 0.6447 5469.2500n 0.6366 5664.0625n 0.6366 5664.5625n 0.6410)
vv2n v2ns 0 pwl(0.0000n 0.6000 390.6250n 0.6000 391.1250n 0.6366 585.9375n 0.6366 586.4375n 0.6410 781.2500n 0.6410 781.7500n 0.6491 976.5625n 0.6491 977.0625n 0.6447 1171.8750n 0.6447 1172.3750n 0.6223 1367.1875n 0.6223 1367.6875n 0.6267 1562.5000n 0.6267 1563.0000n 0.6348 1757.8125n 0.6348 1758.3125n 0.6304 1953.1250n 0.6304 1953.6250n 0.6080 2148.4375n 0.6080 2148.9375n 0.6124 2343.7500n 0.6124 2344.2500n 0.6205 2539.0625n 0.6205 2539.5625n 0.6162 2734.3750n 0.6162 2734.8750n 0.5938 2929.6875n 0.5938 2930.1875n 0.5981 3125.0000n 0.5981 3125.5000n 0.6062 3320.3125n 0.6062 3320.8125n 0.6019 3515.6250n 0.6019 3516.1250n 0.5795 3710.9375n 0.5795 3711.4375n 0.5838 3906.2500n 0.5838 3906.7500n 0.5920 4101.5625n 0.5920 4102.0625n 0.5876 4296.8750n 0.5876 4297.3750n 0.5652 4492.1875n 0.5652 4492.6875n 0.5696 4687.5000n 0.5696 4688.0000n 0.5777 4882.8125n 0.5777 4883.3125n 0.5733 5078.1250n 0.5733 5078.6250n 0.5509 5273.4375n 0.5509 5273.9375n 0.5553 5468.7500n 0.5553 5469.2500n 0.5634 5664.0625n 0.5634 5664.5625n 0.5590)
rv1p v1ps v1p 50
rv1n v1ns v1n 50
rv2p v2ps v2p 50
rv2n v2ns v2n 50
rxp xps xpa 50
rxn xns xna 50

* X SWITCH IN PLACE OF THE SAMPLER
xsp xpa ph1 xp 0 sg13_lv_nmos w=8u l=0.13u ng=4
xsq xpa ph1b xp vdd sg13_lv_pmos w=16u l=0.13u ng=4
xsn xna ph1 xn 0 sg13_lv_nmos w=8u l=0.13u ng=4
xso xna ph1b xn vdd sg13_lv_pmos w=16u l=0.13u ng=4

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

.option klu
.save v(vdd) v(ph2) v(pq) v(xdut.g3) v(xdut.wp) v(xdut.wn)
.save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
.save v(xdut.xq1.op) v(xdut.xq1.on) v(xdut.xq1.qp) v(xdut.xq1.qn)
.save v(xdut.xq2.op) v(xdut.xq2.on) v(xdut.xq2.qp) v(xdut.xq2.qn)
.save v(xdut.xq3.op) v(xdut.xq3.on) v(xdut.xq3.qp) v(xdut.xq3.qn)
.save v(xdut.xq4.op) v(xdut.xq4.on) v(xdut.xq4.qp) v(xdut.xq4.qn)
.save v(xdut.xq5.op) v(xdut.xq5.on) v(xdut.xq5.qp) v(xdut.xq5.qn)
.save v(xdut.xq6.op) v(xdut.xq6.on) v(xdut.xq6.qp) v(xdut.xq6.qn)
.save v(xdut.xq7.op) v(xdut.xq7.on) v(xdut.xq7.qp) v(xdut.xq7.qn)

.control
* Start from the supply ramp, as the summing bench does.
tran 0.5n 5859.375n uic
let half = v(vdd)[length(v(vdd)) - 1] / 2
* The reset opens as its boosted gate falls through VDD, about where the NMOS
* on outputs near mid-rail turns off.
let full = 2 * half
let period = 195.3125e-9
let dw = v(xdut.wp) - v(xdut.wn)

* PREAMPLIFIER AND LATCH DIFFERENCES
let pre1 = v(xdut.xq1.op) - v(xdut.xq1.on)
let pre2 = v(xdut.xq2.op) - v(xdut.xq2.on)
let pre3 = v(xdut.xq3.op) - v(xdut.xq3.on)
let pre4 = v(xdut.xq4.op) - v(xdut.xq4.on)
let pre5 = v(xdut.xq5.op) - v(xdut.xq5.on)
let pre6 = v(xdut.xq6.op) - v(xdut.xq6.on)
let pre7 = v(xdut.xq7.op) - v(xdut.xq7.on)
let latch1 = abs(v(xdut.xq1.qp) - v(xdut.xq1.qn))
let latch2 = abs(v(xdut.xq2.qp) - v(xdut.xq2.qn))
let latch3 = abs(v(xdut.xq3.qp) - v(xdut.xq3.qn))
let latch4 = abs(v(xdut.xq4.qp) - v(xdut.xq4.qn))
let latch5 = abs(v(xdut.xq5.qp) - v(xdut.xq5.qn))
let latch6 = abs(v(xdut.xq6.qp) - v(xdut.xq6.qn))
let latch7 = abs(v(xdut.xq7.qp) - v(xdut.xq7.qn))
let tout1 = v(t1)
let tout2 = v(t2)
let tout3 = v(t3)
let tout4 = v(t4)
let tout5 = v(t5)
let tout6 = v(t6)
let tout7 = v(t7)

* EDGES AND LEVELS AT EACH STROBE
let ncase = 14
let win = vector(ncase)
let wout = vector(ncase)
let release = vector(ncase)
let strobe = vector(ncase)
let decision = vector(ncase)
let decision_errors = 0
let k = 0
while k < ncase
  let j = floor(k / 2) + 1
  let cycle = 2 * k + 3
  let tstart = cycle * period + 90e-9
  let tend = (cycle + 1) * period
  let tph2 = -1
  let trel = -1
  let tq = -1
  meas tran tph2 when v(ph2)=$&half rise=1 td=$&tstart
  meas tran trel when v(xdut.g3)=$&full fall=1 td=$&tstart
  meas tran tq when v(pq)=$&half rise=1 td=$&tstart
  if tph2 < tstart
    echo PH2 not found in case $&k
    quit 1
  end
  if trel < tph2
    echo release not found in case $&k
    quit 1
  end
  if tq < trel
    echo strobe not found in case $&k
    quit 1
  end
  if tq > tend
    echo strobe outside its cycle in case $&k
    quit 1
  end
  let dq = 1e30
  let dp = 1e30
  meas tran dq find dw at=$&tq
  meas tran dp find pre$&j at=$&tq
  if dq > 1e29
    echo input not measured in case $&k
    quit 1
  end
  if dp > 1e29
    echo output not measured in case $&k
    quit 1
  end
  let tdec = -1
  meas tran tdec when latch$&j=$&half rise=1 td=$&tq
  if tdec < tq
    echo no decision in case $&k
    quit 1
  end
  let tread = tend - 3e-9
  let level = 1e30
  meas tran level find tout$&j at=$&tread
  if level > 1e29
    echo output code not measured in case $&k
    quit 1
  end
  let above = 1 - k + 2 * floor(k / 2)
  if above > 0.5
    if level < half
      let decision_errors = decision_errors + 1
      echo comparator $&j decided low above its threshold
    end
  else
    if level > half
      let decision_errors = decision_errors + 1
      echo comparator $&j decided high below its threshold
    end
  end
  let win[k] = dq
  let wout[k] = dp
  let release[k] = trel - tph2
  let strobe[k] = tq - tph2
  let decision[k] = tdec - tq
  let k = k + 1
end

* GAIN FROM EACH PAIR OF OPPOSITE CASES
* The difference of a pair removes the preamplifier's offset.
let gain = vector(7)
let i = 0
while i < 7
  let plus = 2 * i
  let minus = 2 * i + 1
  let gain[i] = (wout[plus] - wout[minus]) / (win[plus] - win[minus])
  let i = i + 1
end
let strobe_gain_j1 = gain[0]
let strobe_gain_j2 = gain[1]
let strobe_gain_j3 = gain[2]
let strobe_gain_j4 = gain[3]
let strobe_gain_j5 = gain[4]
let strobe_gain_j6 = gain[5]
let strobe_gain_j7 = gain[6]
let strobe_gain = vecmin(gain)
let release_ns = 1e9 * vecmax(release)
let strobe_ns = 1e9 * vecmin(strobe)
let preamp_ns = 1e9 * vecmin(strobe - release)
let decision_ns = 1e9 * vecmax(decision)
print strobe_gain strobe_gain_j1 strobe_gain_j2 strobe_gain_j3 strobe_gain_j4 strobe_gain_j5 strobe_gain_j6 strobe_gain_j7
print release_ns strobe_ns preamp_ns decision_ns decision_errors
.endc
.end
