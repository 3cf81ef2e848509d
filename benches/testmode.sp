* Wursa test mode: integrators in reset, DAC gated, input ramp
.include ../circuits/wursa.spice

.param period=195.3125n ramp=1u
.param vrefp=1.0571 vrefm=0.1429 vcm=0.6

* INPUT STAIRCASE
* Each side runs from VREFM to VREFP, one step a cycle. A step moves three
* quarters into its cycle, after the decision, so the next sampling phase
* sees a settled input.
.include testmode_ramp.inc
rinp inp_src inp 50
rinn inn_src inn 50
.param tstop={ramp + (lead + steps) * period}

* SUPPLY AND REFERENCES THROUGH 50 OHM
vsupply vdd_src 0 pwl(0 0 {ramp} {vdd})
rsupply vdd_src vdd 0.5
vrefp refp_src 0 pwl(0 0 {ramp} {vrefp})
rrefp refp_src refp 50
vrefm refm_src 0 pwl(0 0 {ramp} {vrefm})
rrefm refm_src refm 50
vcm cm_src 0 pwl(0 0 {ramp} {vcm})
rcm cm_src cm 50
ibias 0 ibias pwl(0 0 {ramp} 10u)
ribias ibias 0 10meg

* CLOCK AND CONTROLS
vclk clk_src 0 pulse(0 {vdd} {ramp} 0.5n 0.5n {period/2 - 0.5n} {period})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {ramp + 2*period} 0 {ramp + 2*period + 0.5n} {vdd})
rrst rst_src rst_n 50
vtm tm_src 0 pwl(0 0 {ramp} 0 {ramp + 0.5n} {vdd})
rtm tm_src tm_rst 50
vdacen dacen_src 0 0
rdacen dacen_src dac_en 50

xdut vdd 0 inp inn refp refm cm ibias clk rst_n tm_rst dac_en d0 d1 d2 wursa
cd0 d0 0 20f
cd1 d1 0 20f
cd2 d2 0 20f

.tran 2n {tstop}

.options klu

.control
* Raise the analog trtol that d_cosim lowers to 1. At 7 most long runs stop with "timestep too small".
set xtrtol=5
save inp inn vdd xdut.t1 xdut.t2 xdut.t3 xdut.t4 xdut.t5 xdut.t6 xdut.t7
run
wrdata testmode.txt v(inp) v(inn) v(vdd) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7)
quit
.endc
.end
