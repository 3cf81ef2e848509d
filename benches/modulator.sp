* Wursa modulator at +0.3 V differential DC from a supply ramp
.include ../circuits/wursa.spice

.param period=195.3125n ramp=1u vin_diff=0.3
.param vrefp=1.0571 vrefm=0.1429 vcm=0.6
.param settle=20 average=200
.param tstop={ramp + (settle + average) * period + period}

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

* INPUT
vinp inp_src 0 pwl(0 0 {ramp} {vcm + vin_diff/2})
rinp inp_src inp 50
vinn inn_src 0 pwl(0 0 {ramp} {vcm - vin_diff/2})
rinn inn_src inn 50

* CLOCK AND CONTROLS
vclk clk_src 0 pulse(0 {vdd} {ramp} 0.5n 0.5n {period/2 - 0.5n} {period})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {ramp + 2*period} 0 {ramp + 2*period + 0.5n} {vdd})
rrst rst_src rst_n 50
vtm tm_src 0 0
rtm tm_src tm_rst 50
vdacen dacen_src 0 pwl(0 0 {ramp} 0 {ramp + 0.5n} {vdd})
rdacen dacen_src dac_en 50

xdut vdd 0 inp inn refp refm cm ibias clk rst_n tm_rst dac_en d0 d1 d2 wursa
cd0 d0 0 20f
cd1 d1 0 20f
cd2 d2 0 20f

.tran 2n {tstop}

.meas tran isupply avg i(vsupply) from={ramp + settle*period} to={ramp + (settle + average)*period}
.meas tran irefp avg i(vrefp) from={ramp + settle*period} to={ramp + (settle + average)*period}
.meas tran irefm avg i(vrefm) from={ramp + settle*period} to={ramp + (settle + average)*period}
.meas tran icm avg i(vcm) from={ramp + settle*period} to={ramp + (settle + average)*period}
.meas tran vbias avg v(ibias) from={ramp + settle*period} to={ramp + (settle + average)*period}

.meas tran power_mw param='(10u*vbias - isupply*vdd - irefp*vrefp - irefm*vrefm - icm*vcm)*1e3'

.options klu

.control
* Raise the analog trtol that d_cosim lowers to 1. At 7 most long runs stop with "timestep too small".
set xtrtol=5
save d0 d1 d2 vdd xdut.v1p xdut.v1n xdut.v2p xdut.v2n cm ibias vsupply#branch vrefp#branch vrefm#branch vcm#branch
run
wrdata modulator.txt v(d0) v(d1) v(d2) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(cm) v(vdd)
quit
.endc
.end
