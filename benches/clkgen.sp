Wursa clkgen phase timing

.param period=195.3125n

* SUPPLY AND CLOCK
vsupply vdd 0 {vdd}
vlow low 0 {0.1*vdd}
vhalf half 0 {0.5*vdd}
vclk clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n {period/2-0.5n} {period})
rclk clk_src clk 50

xdut clk ph1 ph1b ph1e ph2 ph2d pq vdd 0 clkgen

* PHASE LOADS
cload_ph1 ph1 0 300f
cload_ph1b ph1b 0 100f
cload_ph1e ph1e 0 150f
cload_ph2 ph2 0 400f
cload_ph2d ph2d 0 100f
cload_pq pq 0 200f

.control
tran 0.02n 781.25n 0 0.1n

* TIMING IN THE FOURTH CYCLE
* Non-overlap is taken at 10% of VDD, the other delays at VDD/2.
meas tran ph1_fall when v(ph1)=v(low) fall=1 td=585.9375n
meas tran ph1e_fall when v(ph1e)=v(half) fall=1 td=585.9375n
meas tran ph1_fall_half when v(ph1)=v(half) fall=1 td=585.9375n
meas tran ph2_rise when v(ph2)=v(low) rise=1 td=585.9375n
meas tran ph2_rise_half when v(ph2)=v(half) rise=1 td=585.9375n
meas tran ph2_fall when v(ph2)=v(low) fall=1 td=585.9375n
meas tran ph1_rise when v(ph1)=v(low) rise=1 td=585.9375n
meas tran ph1e_rise when v(ph1e)=v(low) rise=1 td=585.9375n
meas tran pq_rise when v(pq)=v(half) rise=1 td=585.9375n
meas tran pq_fall when v(pq)=v(half) fall=1 td=585.9375n
meas tran ph2d_rise when v(ph2d)=v(half) rise=1 td=585.9375n
meas tran supply_avg avg i(vsupply) from=585.9375n to=781.25n

let gap_into_ph2 = ph2_rise - ph1_fall
let gap_into_ph1 = ph1_rise - ph2_fall
let gap_into_ph1e = ph1e_rise - ph2_fall
let gaps = unitvec(3)
let gaps[0] = gap_into_ph2
let gaps[1] = gap_into_ph1
let gaps[2] = gap_into_ph1e
let nonoverlap_ns = 1e9 * vecmin(gaps)
let ph1e_lead_ns = 1e9 * (ph1_fall_half - ph1e_fall)
let pq_delay_ns = 1e9 * (pq_rise - ph2_rise_half)
let ph2d_delay_ns = 1e9 * (ph2d_rise - ph2_rise_half)
let pq_width_ns = 1e9 * (pq_fall - pq_rise)
let supply_ua = -1e6 * supply_avg
print nonoverlap_ns ph1e_lead_ns pq_delay_ns ph2d_delay_ns pq_width_ns supply_ua
print gap_into_ph2 gap_into_ph1 gap_into_ph1e
.endc

.end
