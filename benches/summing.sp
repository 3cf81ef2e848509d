Summing network gain with the quantizer clocked

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}
vrp refp 0 1.0571
vrm refm 0 0.1429
vcm cm 0 0.6
rrp refp vrefp 50
rrm refm vrefm 50
rcm cm vcm 50

* CLOCKS
* PH1 starts high so that the operating point finds the summing nodes reset
vph1 ph1s 0 pulse({vdd} 0 95.1562n 0.5n 0.5n 99.1562n 195.3125n)
vph1b ph1bs 0 pulse(0 {vdd} 95.1562n 0.5n 0.5n 99.1562n 195.3125n)
vph2 ph2s 0 pulse(0 {vdd} 97.6562n 0.5n 0.5n 95.1562n 195.3125n)
vpq pqs 0 pulse(0 {vdd} 101.6562n 0.5n 0.5n 91.1562n 195.3125n)
rph1 ph1s ph1 50
rph1b ph1bs ph1b 50
rph2 ph2s ph2 50
rpq pqs pq 50

* INPUTS
* Two cycles a case, in the order of the table in the control block.
vxp xps 0 pwl(0 0.6000 390.6250n 0.6000 391.1250n 1.0000 781.2500n 1.0000 781.7500n 0.2000 1171.8750n 0.2000 1172.3750n 0.8000 1562.5000n 0.8000 1563.0000n 0.4000 1953.1250n 0.4000 1953.6250n 0.5000 2343.7500n 0.5000 2344.2500n 0.7000 2734.3750n 0.7000 2734.8750n 0.8500 3125.0000n 0.8500 3125.5000n 0.3500 3515.6250n 0.3500 3516.1250n 0.6000 3906.2500n 0.6000 3906.7500n 0.6000 4296.8750n 0.6000 4297.3750n 0.9500 4687.5000n 0.9500 4688.0000n 0.3000 5078.1250n 0.3000 5078.6250n 0.6500 5468.7500n 0.6500 5469.2500n 0.6000 5859.3750n 0.6000 5859.8750n 0.4500 6250.0000n 0.4500 6250.5000n 0.7500 6640.6250n 0.7500 6641.1250n 0.6000)
vxn xns 0 pwl(0 0.6000 390.6250n 0.6000 391.1250n 0.2000 781.2500n 0.2000 781.7500n 1.0000 1171.8750n 1.0000 1172.3750n 0.4000 1562.5000n 0.4000 1563.0000n 0.8000 1953.1250n 0.8000 1953.6250n 0.7000 2343.7500n 0.7000 2344.2500n 0.5000 2734.3750n 0.5000 2734.8750n 0.3500 3125.0000n 0.3500 3125.5000n 0.8500 3515.6250n 0.8500 3516.1250n 0.6000 3906.2500n 0.6000 3906.7500n 0.6000 4296.8750n 0.6000 4297.3750n 0.2500 4687.5000n 0.2500 4688.0000n 0.9000 5078.1250n 0.9000 5078.6250n 0.5500 5468.7500n 0.5500 5469.2500n 0.6000 5859.3750n 0.6000 5859.8750n 0.7500 6250.0000n 0.7500 6250.5000n 0.4500 6640.6250n 0.4500 6641.1250n 0.6000)
vv1p v1ps 0 pwl(0 0.6000 390.6250n 0.6000 391.1250n 0.6500 781.2500n 0.6500 781.7500n 0.5500 1171.8750n 0.5500 1172.3750n 0.7000 1562.5000n 0.7000 1563.0000n 0.5000 1953.1250n 0.5000 1953.6250n 0.8000 2343.7500n 0.8000 2344.2500n 0.4500 2734.3750n 0.4500 2734.8750n 0.6000 3125.0000n 0.6000 3125.5000n 0.6000 3515.6250n 0.6000 3516.1250n 0.7250 3906.2500n 0.7250 3906.7500n 0.6000 4296.8750n 0.6000 4297.3750n 0.5500 4687.5000n 0.5500 4688.0000n 0.6500 5078.1250n 0.6500 5078.6250n 0.6000 5468.7500n 0.6000 5469.2500n 0.6000 5859.3750n 0.6000 5859.8750n 0.6000 6250.0000n 0.6000 6250.5000n 0.6500 6640.6250n 0.6500 6641.1250n 0.5500)
vv1n v1ns 0 pwl(0 0.6000 390.6250n 0.6000 391.1250n 0.5500 781.2500n 0.5500 781.7500n 0.6500 1171.8750n 0.6500 1172.3750n 0.5000 1562.5000n 0.5000 1563.0000n 0.7000 1953.1250n 0.7000 1953.6250n 0.4000 2343.7500n 0.4000 2344.2500n 0.7500 2734.3750n 0.7500 2734.8750n 0.6000 3125.0000n 0.6000 3125.5000n 0.6000 3515.6250n 0.6000 3516.1250n 0.4750 3906.2500n 0.4750 3906.7500n 0.6000 4296.8750n 0.6000 4297.3750n 0.6500 4687.5000n 0.6500 4688.0000n 0.5500 5078.1250n 0.5500 5078.6250n 0.6000 5468.7500n 0.6000 5469.2500n 0.6000 5859.3750n 0.6000 5859.8750n 0.6000 6250.0000n 0.6000 6250.5000n 0.5500 6640.6250n 0.5500 6641.1250n 0.6500)
vv2p v2ps 0 pwl(0 0.6000 390.6250n 0.6000 391.1250n 0.6000 781.2500n 0.6000 781.7500n 0.6000 1171.8750n 0.6000 1172.3750n 0.7000 1562.5000n 0.7000 1563.0000n 0.5000 1953.1250n 0.5000 1953.6250n 0.7000 2343.7500n 0.7000 2344.2500n 0.4000 2734.3750n 0.4000 2734.8750n 0.6000 3125.0000n 0.6000 3125.5000n 0.6000 3515.6250n 0.6000 3516.1250n 0.6000 3906.2500n 0.6000 3906.7500n 0.3500 4296.8750n 0.3500 4297.3750n 0.8000 4687.5000n 0.8000 4688.0000n 0.4500 5078.1250n 0.4500 5078.6250n 0.6000 5468.7500n 0.6000 5469.2500n 0.7500 5859.3750n 0.7500 5859.8750n 0.6000 6250.0000n 0.6000 6250.5000n 0.5500 6640.6250n 0.5500 6641.1250n 0.4000)
vv2n v2ns 0 pwl(0 0.6000 390.6250n 0.6000 391.1250n 0.6000 781.2500n 0.6000 781.7500n 0.6000 1171.8750n 0.6000 1172.3750n 0.5000 1562.5000n 0.5000 1563.0000n 0.7000 1953.1250n 0.7000 1953.6250n 0.5000 2343.7500n 0.5000 2344.2500n 0.8000 2734.3750n 0.8000 2734.8750n 0.6000 3125.0000n 0.6000 3125.5000n 0.6000 3515.6250n 0.6000 3516.1250n 0.6000 3906.2500n 0.6000 3906.7500n 0.8500 4296.8750n 0.8500 4297.3750n 0.4000 4687.5000n 0.4000 4688.0000n 0.7500 5078.1250n 0.7500 5078.6250n 0.6000 5468.7500n 0.6000 5469.2500n 0.4500 5859.3750n 0.4500 5859.8750n 0.6000 6250.0000n 0.6000 6250.5000n 0.6500 6640.6250n 0.6500 6641.1250n 0.8000)
rv1p v1ps v1p 50
rv1n v1ns v1n 50
rv2p v2ps v2p 50
rv2n v2ns v2n 50
rxp xps xpa 50
rxn xns xna 50

* X switch in place of the sampler
xsp xpa ph1 xp 0 sg13_lv_nmos w=8u l=0.13u ng=4
xsq xpa ph1b xp vdd sg13_lv_pmos w=16u l=0.13u ng=4
xsn xna ph1 xn 0 sg13_lv_nmos w=8u l=0.13u ng=4
xso xna ph1b xn vdd sg13_lv_pmos w=16u l=0.13u ng=4

* CORE
xdut xp xn v1p v1n v2p v2n vrefp vrefm vcm ph1 ph2 pq t1 t2 t3 t4 t5 t6 t7 vdd 0 core

* DWA inputs as load
xl1 lo1 t1 vdl 0 sg13g2_buf_1
xl2 lo2 t2 vdl 0 sg13g2_buf_1
xl3 lo3 t3 vdl 0 sg13g2_buf_1
xl4 lo4 t4 vdl 0 sg13g2_buf_1
xl5 lo5 t5 vdl 0 sg13g2_buf_1
xl6 lo6 t6 vdl 0 sg13g2_buf_1
xl7 lo7 t7 vdl 0 sg13g2_buf_1

.tran 1n 7031.2500n
.save v(xdut.wp) v(xdut.wn) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) i(vdd) v(vdd)

.control
run
let dw = v(xdut.wp) - v(xdut.wn)
let half = v(vdd)[0] / 2
* X, V1 and V2 of each case, differential
let wsum = vector(18)
let expected = vector(18)
let wsum[0] = 0.0000
let expected[0] = 3
let wsum[1] = 1.0000
let expected[1] = 7
let wsum[2] = -1.0000
let expected[2] = 0
let wsum[3] = 1.0000
let expected[3] = 7
let wsum[4] = -1.0000
let expected[4] = 0
let wsum[5] = 0.8000
let expected[5] = 7
let wsum[6] = -0.8000
let expected[6] = 0
let wsum[7] = 0.5000
let expected[7] = 6
let wsum[8] = -0.5000
let expected[8] = 1
let wsum[9] = 0.5000
let expected[9] = 6
let wsum[10] = -0.5000
let expected[10] = 1
let wsum[11] = 0.9000
let expected[11] = 7
let wsum[12] = -0.7000
let expected[12] = 0
let wsum[13] = 0.1000
let expected[13] = 4
let wsum[14] = 0.3000
let expected[14] = 5
let wsum[15] = -0.3000
let expected[15] = 2
let wsum[16] = 0.4000
let expected[16] = 5
let wsum[17] = -0.6000
let expected[17] = 1
let period = 195.3125e-9
let ncase = length(wsum)
let measured = vector(ncase)
let codes = vector(ncase)

* DIFFERENTIAL SUM AT THE STROBE
let k = 0
while k < ncase
  let tq = (2 * k + 1) * period + 101.9062e-9
  let td = (2 * k + 2) * period - 3e-9
  let dq = 1e30
  meas tran dq find dw at=$&tq
  if dq > 1e29
    echo measure failed in case $&k
    quit 1
  end
  let measured[k] = dq
  let high = 0
  foreach out t1 t2 t3 t4 t5 t6 t7
    let level = -1
    meas tran level find v($out) at=$&td
    if level < 0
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

* GAIN, OFFSET REMOVED
* Case 0 has W = 0 and gives the offset. Cases 1 to 12 have |W| from 0.5 to 1 V.
let alpha = (measured[1,12] - measured[0]) / (wsum[1,12] / 4)
let alpha_err_pct = 100 * vecmax(abs(alpha - 1))
let alpha_var_pct = 100 * (vecmax(alpha) - vecmin(alpha))
let offset_mv = 1000 * measured[0]
let code_errors = 0
let k = 1
while k < ncase
  if abs(codes[k] - expected[k]) > 0.5
    let code_errors = code_errors + 1
  end
  let k = k + 1
end
meas tran supply avg i(vdd) from=195.3125n to=7031.25n
let core_uw = -1e6 * v(vdd)[0] * supply
print alpha_err_pct alpha_var_pct offset_mv code_errors core_uw
.endc
.end
