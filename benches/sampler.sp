Wursa sampler linearity with the DAC units as load

* 64 samples of 3 tone cycles (240 kHz) after 3 cycles of start-up.
.param period=195.3125n
.param amplitude=0.3565
.param tone={3/(64*period)}

* SUPPLIES AND REFERENCES
vsupply_sampler vdd_sampler 0 dc {vdd} pwl(0 0 100n {vdd})
vsupply_dac vdd_dac 0 dc {vdd} pwl(0 0 100n {vdd})
vsupply_clock vdd_clock 0 dc {vdd} pwl(0 0 100n {vdd})
vrefp_src vrefp_src 0 1.0571
vrefm_src vrefm_src 0 0.1429
vcm_src vcm_src 0 0.6
rrefp vrefp_src vrefp 50
rrefm vrefm_src vrefm 50
rcm vcm_src vcm 50
vcode code_src 0 0
rcode code_src code_low 50

* CLOCK
vclk clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n {period/2-0.5n} {period})
rclk clk_src clk 50
xclock clk ph1 ph1b ph1e ph2 ph2d pq vdd_clock 0 clkgen
cload_pq pq 0 200f                                    $ comparator strobe load

* INPUT, -1 DBFS DIFFERENTIAL
vinp_src vinp_src 0 sin(0.6 {amplitude} {tone})
vinn_src vinn_src 0 sin(0.6 {-amplitude} {tone})
rinp vinp_src vinp 50
rinn vinn_src vinn 50

xsampler_p vinp bpp1 bpp2 bpp3 bpp4 bpp5 bpp6 bpp7 bpp8 xsp ph1 ph1b vdd_sampler 0 sampler
xsampler_n vinn bpn1 bpn2 bpn3 bpn4 bpn5 bpn6 bpn7 bpn8 xsn ph1 ph1b vdd_sampler 0 sampler

xdac bpp1 bpp2 bpp3 bpp4 bpp5 bpp6 bpp7 bpp8 bpn1 bpn2 bpn3 bpn4 bpn5 bpn6 bpn7 bpn8 sump sumn vrefp vrefm vcm
+ code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low
+ ph1e ph2 ph2d vdd_dac 0 dac

* NEXT STAGES
* The summing X capacitor with its plate at VCM, and ota1 as a virtual
* ground of about 1 kohm with its input pair's gate capacitance.
vcm_load cm_load 0 0.6
cx_p xsp cm_load 350f                                  $ X capacitor
cx_n xsn cm_load 350f                                  $ X capacitor
cxs_p xsp 0 40f                                        $ X bottom plate and core wiring estimate
cxs_n xsn 0 40f                                        $ X bottom plate and core wiring estimate
rsum_p sump cm_load 1k                                 $ ota1 virtual ground estimate
rsum_n sumn cm_load 1k                                 $ ota1 virtual ground estimate
csum_p sump 0 500f                                     $ ota1 input pair estimate
csum_n sumn 0 500f                                     $ ota1 input pair estimate

.control
save v(ph1) v(ph2) v(xdac.topp) v(xdac.topn) v(bpp1) v(bpn1) v(bpp2) v(bpn2) v(bpp3) v(bpn3) v(bpp4) v(bpn4) v(bpp5) v(bpn5) v(bpp6) v(bpn6) v(bpp7) v(bpn7) v(bpp8) v(bpn8)
+ i(vsupply_sampler) i(vsupply_dac) i(vsupply_clock)
* The run starts from a supply ramp with every node at zero, because the
* operating point of the clocked circuit only converges through ngspice's
* transient fallback.
tran 0.05n 13085.9375n 0 1n uic

* SUPPLY OVER THE RECORD
meas tran sampler_avg avg i(vsupply_sampler) from=585.9375n to=13085.9375n
meas tran dac_avg avg i(vsupply_dac) from=585.9375n to=13085.9375n
meas tran clock_avg avg i(vsupply_clock) from=585.9375n to=13085.9375n
let sampler_supply_ua = -1e6 * sampler_avg
let dac_supply_ua = -1e6 * dac_avg
let clkgen_supply_ua = -1e6 * clock_avg
print sampler_supply_ua dac_supply_ua clkgen_supply_ua

* SAMPLED CHARGE
* Mean differential voltage across the eight unit pairs, which the post
* script reads between PH1 falling and PH2 rising in every cycle.
let held = 0 * v(ph1)
let held = held + (v(bpp1) - v(xdac.topp)) - (v(bpn1) - v(xdac.topn))
let held = held + (v(bpp2) - v(xdac.topp)) - (v(bpn2) - v(xdac.topn))
let held = held + (v(bpp3) - v(xdac.topp)) - (v(bpn3) - v(xdac.topn))
let held = held + (v(bpp4) - v(xdac.topp)) - (v(bpn4) - v(xdac.topn))
let held = held + (v(bpp5) - v(xdac.topp)) - (v(bpn5) - v(xdac.topn))
let held = held + (v(bpp6) - v(xdac.topp)) - (v(bpn6) - v(xdac.topn))
let held = held + (v(bpp7) - v(xdac.topp)) - (v(bpn7) - v(xdac.topn))
let held = held + (v(bpp8) - v(xdac.topp)) - (v(bpn8) - v(xdac.topn))
let held = held / 8
wrdata sampler_record.txt held v(ph1) v(ph2)
.endc

.end
