Wursa boosted switch gate

.param period=195.3125n vcm=0.6

* SUPPLY, VCM AND PHASE
vsupply vdd 0 {vdd}
vcm cm 0 {vcm}
vphase phase 0 pulse(0 {vdd} 0 0.2n 0.2n {period/2 - 2n} {period})

* LOAD
* The heaviest boost drives four 4 um switches, about 40 fF of gate, here
* as two 8 um switches with their plates at the ends of a 200 mV swing.
xdut gate phase cm vdd 0 boost
xswitch1 cm gate top1 0 sg13_lv_nmos w=8u l=0.13u ng=4
xswitch2 low gate top2 0 sg13_lv_nmos w=8u l=0.13u ng=4
vlow low 0 {vcm - 0.2}
ctop1 top1 0 250f
ctop2 top2 0 250f
cwire gate 0 10f

.tran 0.1n {8*period}

.control
run

* GATE LEVEL AND GATE-SOURCE VOLTAGE
meas tran gate_top max v(gate) from=1.3671875u to=1.46484375u
meas tran gate_sag min v(gate) from=1.3871875u to=1.46184375u
meas tran cm_level avg v(cm) from=1.3671875u to=1.46484375u
meas tran low_level avg v(low) from=1.3671875u to=1.46484375u
meas tran supply avg v(vdd) from=1.3671875u to=1.46484375u
let gate_level = (gate_sag - cm_level) / supply
let vgs_ratio = (gate_top - cm_level) / supply
let vgs_low_v = gate_top - low_level
print gate_level vgs_ratio vgs_low_v
.endc
.end
