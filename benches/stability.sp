* Wursa OTA stability: Tian loop gain of ota1 and ota2, differential and common mode, in both phases

* Loop gain comes from Tian's double injection. Run A injects a voltage in
* series at the break and run B a current into it, so the loading on both
* sides of the break is kept. The differential loops break at the OTA inputs
* with antisymmetric probes. The common-mode loops break the CMFB control net
* between the two halves of the cell, so they instantiate ota1_amp and
* ota1_cmfb (ota2_amp and ota2_cmfb) in place of the cell.

* Nodes that only see capacitors (OTA inputs, CMFB control) get a path to a
* source for the .ac runs. A clocked transient of 24 cycles settles the CMFB
* first, with the inputs held to VCM through 200 kohm in place of the DAC
* top-plate reset, and each source is then set to its node's transient value
* in the phase under test (see PIN SOURCES below). The transient starts from
* a supply ramp with every node at zero (uic), because its own operating
* point only converges through ngspice's transient fallback.

.include cmfb_follower.inc

.param period=195.3125n half={period/2}

* SUPPLIES AND REFERENCES
vdd vdd 0 dc {vdd} pwl(0 0 20n {vdd})
vdd1 vdd1 0 dc {vdd} pwl(0 0 20n {vdd})
vdd2 vdd2 0 dc {vdd} pwl(0 0 20n {vdd})
vcm vcmsrc 0 0.6

* CLOCKS
* The "hold" pair sits at PH1 high for the .ac runs, the "int" pair at PH2 high.
vph1h ph1hsrc 0 dc {vdd} pulse(0 {vdd} 0 0.5n 0.5n {half-2.5n} {period})
vph2h ph2hsrc 0 dc 0 pulse(0 {vdd} {half} 0.5n 0.5n {half-2.5n} {period})
vph1i ph1isrc 0 dc 0 pulse(0 {vdd} 0 0.5n 0.5n {half-2.5n} {period})
vph2i ph2isrc 0 dc {vdd} pulse(0 {vdd} {half} 0.5n 0.5n {half-2.5n} {period})
rph1h ph1hsrc ph1h 50
rph2h ph2hsrc ph2h 50
rph1i ph1isrc ph1i 50
rph2i ph2isrc ph2i 50

* FEEDBACK NETWORKS AND LOADS
* Ports: feedback node P and N, OTA output P and N, signal ground.
.subckt net1_hold fp fn op on gnd
xcintp fp on cap_cmim w=28.27u l=28.27u
xcintn fn op cap_cmim w=28.27u l=28.27u
cbotintp on 0 36f
cbotintn op 0 36f
cparp fp 0 40f
cparn fn 0 40f
* Cs2 and two summing Cs sample the output
xloadp op gnd cap_cmim w=15.25u l=15.25u
xloadp2 op gnd cap_cmim w=15.25u l=15.25u
xloadp3 op gnd cap_cmim w=12.9u l=12.9u
xloadn on gnd cap_cmim w=15.25u l=15.25u
xloadn2 on gnd cap_cmim w=15.25u l=15.25u
xloadn3 on gnd cap_cmim w=12.9u l=12.9u
cwirep op 0 10f
cwiren on 0 10f
.ends net1_hold

.subckt net1_int fp fn op on gnd
xcintp fp on cap_cmim w=28.27u l=28.27u
xcintn fn op cap_cmim w=28.27u l=28.27u
cbotintp on 0 36f
cbotintn op 0 36f
cparp fp 0 40f
cparn fn 0 40f
* eight 150 fF DAC units, bottom plates on a reference
xdacp fp gnd cap_cmim w=28.27u l=28.27u
xdacn fn gnd cap_cmim w=28.27u l=28.27u
cwirep op 0 10f
cwiren on 0 10f
.ends net1_int

.subckt net2_hold fp fn op on gnd
xcintp fp on cap_cmim w=12.9u l=12.9u
xcintn fn op cap_cmim w=12.9u l=12.9u
cbotintp on 0 8f
cbotintn op 0 8f
cparp fp 0 15f
cparn fn 0 15f
* one summing Cs samples the output
xloadp op gnd cap_cmim w=15.25u l=15.25u
xloadn on gnd cap_cmim w=15.25u l=15.25u
cwirep op 0 10f
cwiren on 0 10f
.ends net2_hold

.subckt net2_int fp fn op on gnd
xcintp fp on cap_cmim w=12.9u l=12.9u
xcintn fn op cap_cmim w=12.9u l=12.9u
cbotintp on 0 8f
cbotintn op 0 8f
cparp fp 0 15f
cparn fn 0 15f
* Cs2 with its far plate on VCM
xcsp fp gnd cap_cmim w=12.9u l=12.9u
xcsn fn gnd cap_cmim w=12.9u l=12.9u
cwirep op 0 10f
cwiren on 0 10f
.ends net2_int

* OTA1 DIFFERENTIAL, HOLD PHASE
xa1 ga1p ga1n oa1p oa1n cma1 iba1 ph1h ph2h vdd 0 ota1
xna1 fa1p fa1n oa1p oa1n cma1 net1_hold
rcma1 vcmsrc cma1 50
iba1 vdd iba1 5u
riba1 vdd iba1 10meg
vpa1 ga1p fa1p dc 0 ac 0
vna1 ga1n fa1n dc 0 ac 0 180
ipa1 0 ga1p dc 0 ac 0
ina1 0 ga1n dc 0 ac 0 180
rpinpa1 fa1p pinpa1 200k
rpinna1 fa1n pinna1 200k
rpinca1 xa1.cmc pinca1 1g
vpinpa1 pinpa1 0 0.6
vpinna1 pinna1 0 0.6
vpinca1 pinca1 0 0.4
xfola1 xa1.cmc oa1p oa1n xa1.vbref cma1 cmfb_follower r=1e15

* OTA1 DIFFERENTIAL, INTEGRATING PHASE
* This instance has its own supply to read the OTA current.
xb1 gb1p gb1n ob1p ob1n cmb1 ibb1 ph1i ph2i vdd1 0 ota1
xnb1 fb1p fb1n ob1p ob1n cmb1 net1_int
rcmb1 vcmsrc cmb1 50
ibb1 vdd1 ibb1 5u
ribb1 vdd1 ibb1 10meg
vpb1 gb1p fb1p dc 0 ac 0
vnb1 gb1n fb1n dc 0 ac 0 180
ipb1 0 gb1p dc 0 ac 0
inb1 0 gb1n dc 0 ac 0 180
rpinpb1 fb1p pinpb1 200k
rpinnb1 fb1n pinnb1 200k
rpincb1 xb1.cmc pincb1 1g
vpinpb1 pinpb1 0 0.6
vpinnb1 pinnb1 0 0.6
vpincb1 pincb1 0 0.4
xfolb1 xb1.cmc ob1p ob1n xb1.vbref cmb1 cmfb_follower r=1e15

* OTA1 COMMON MODE, HOLD PHASE
xac1 fc1p fc1n oc1p oc1n gc1 vbc1 ibc1 vdd 0 ota1_amp
xcc1 oc1p oc1n fc1 cmc1 vbc1 ph1h ph2h vdd 0 ota1_cmfb
xnc1 fc1p fc1n oc1p oc1n cmc1 net1_hold
rcmc1 vcmsrc cmc1 50
ibc1 vdd ibc1 5u
ribc1 vdd ibc1 10meg
vpc1 gc1 fc1 dc 0 ac 0
ipc1 0 gc1 dc 0 ac 0
rpinpc1 fc1p pinpc1 200k
rpinnc1 fc1n pinnc1 200k
rpincc1 fc1 pincc1 1g
vpinpc1 pinpc1 0 0.6
vpinnc1 pinnc1 0 0.6
vpincc1 pincc1 0 0.4
xfolc1 fc1 oc1p oc1n vbc1 cmc1 cmfb_follower r=1e15

* OTA1 COMMON MODE, INTEGRATING PHASE
xad1 fd1p fd1n od1p od1n gd1 vbd1 ibd1 vdd 0 ota1_amp
xcd1 od1p od1n fd1 cmd1 vbd1 ph1i ph2i vdd 0 ota1_cmfb
xnd1 fd1p fd1n od1p od1n cmd1 net1_int
rcmd1 vcmsrc cmd1 50
ibd1 vdd ibd1 5u
ribd1 vdd ibd1 10meg
vpd1 gd1 fd1 dc 0 ac 0
ipd1 0 gd1 dc 0 ac 0
rpinpd1 fd1p pinpd1 200k
rpinnd1 fd1n pinnd1 200k
rpincd1 fd1 pincd1 1g
vpinpd1 pinpd1 0 0.6
vpinnd1 pinnd1 0 0.6
vpincd1 pincd1 0 0.4
xfold1 fd1 od1p od1n vbd1 cmd1 cmfb_follower r=1e15

* OTA2 DIFFERENTIAL, HOLD PHASE
xa2 ga2p ga2n oa2p oa2n cma2 iba2 ph1h ph2h vdd 0 ota2
xna2 fa2p fa2n oa2p oa2n cma2 net2_hold
rcma2 vcmsrc cma2 50
iba2 vdd iba2 5u
riba2 vdd iba2 10meg
vpa2 ga2p fa2p dc 0 ac 0
vna2 ga2n fa2n dc 0 ac 0 180
ipa2 0 ga2p dc 0 ac 0
ina2 0 ga2n dc 0 ac 0 180
rpinpa2 fa2p pinpa2 200k
rpinna2 fa2n pinna2 200k
rpinca2 xa2.cmc pinca2 1g
vpinpa2 pinpa2 0 0.6
vpinna2 pinna2 0 0.6
vpinca2 pinca2 0 0.4
xfola2 xa2.cmc oa2p oa2n xa2.vbref cma2 cmfb_follower r=1e15

* OTA2 DIFFERENTIAL, INTEGRATING PHASE
xb2 gb2p gb2n ob2p ob2n cmb2 ibb2 ph1i ph2i vdd2 0 ota2
xnb2 fb2p fb2n ob2p ob2n cmb2 net2_int
rcmb2 vcmsrc cmb2 50
ibb2 vdd2 ibb2 5u
ribb2 vdd2 ibb2 10meg
vpb2 gb2p fb2p dc 0 ac 0
vnb2 gb2n fb2n dc 0 ac 0 180
ipb2 0 gb2p dc 0 ac 0
inb2 0 gb2n dc 0 ac 0 180
rpinpb2 fb2p pinpb2 200k
rpinnb2 fb2n pinnb2 200k
rpincb2 xb2.cmc pincb2 1g
vpinpb2 pinpb2 0 0.6
vpinnb2 pinnb2 0 0.6
vpincb2 pincb2 0 0.4
xfolb2 xb2.cmc ob2p ob2n xb2.vbref cmb2 cmfb_follower r=1e15

* OTA2 COMMON MODE, HOLD PHASE
xac2 fc2p fc2n oc2p oc2n gc2 vbc2 ibc2 vdd 0 ota2_amp
xcc2 oc2p oc2n fc2 cmc2 vbc2 ph1h ph2h vdd 0 ota2_cmfb
xnc2 fc2p fc2n oc2p oc2n cmc2 net2_hold
rcmc2 vcmsrc cmc2 50
ibc2 vdd ibc2 5u
ribc2 vdd ibc2 10meg
vpc2 gc2 fc2 dc 0 ac 0
ipc2 0 gc2 dc 0 ac 0
rpinpc2 fc2p pinpc2 200k
rpinnc2 fc2n pinnc2 200k
rpincc2 fc2 pincc2 1g
vpinpc2 pinpc2 0 0.6
vpinnc2 pinnc2 0 0.6
vpincc2 pincc2 0 0.4
xfolc2 fc2 oc2p oc2n vbc2 cmc2 cmfb_follower r=1e15

* OTA2 COMMON MODE, INTEGRATING PHASE
xad2 fd2p fd2n od2p od2n gd2 vbd2 ibd2 vdd 0 ota2_amp
xcd2 od2p od2n fd2 cmd2 vbd2 ph1i ph2i vdd 0 ota2_cmfb
xnd2 fd2p fd2n od2p od2n cmd2 net2_int
rcmd2 vcmsrc cmd2 50
ibd2 vdd ibd2 5u
ribd2 vdd ibd2 10meg
vpd2 gd2 fd2 dc 0 ac 0
ipd2 0 gd2 dc 0 ac 0
rpinpd2 fd2p pinpd2 200k
rpinnd2 fd2n pinnd2 200k
rpincd2 fd2 pincd2 1g
vpinpd2 pinpd2 0 0.6
vpinnd2 pinnd2 0 0.6
vpincd2 pincd2 0 0.4
xfold2 fd2 od2p od2n vbd2 cmd2 cmfb_follower r=1e15

* BOOSTED CMFB GATES
* In the phase under test a boosted gate and its boost capacitor float. Each
* takes 1 Mohm to the level the transient leaves on it, because leakage at
* 125 C pulls them 0.6 V down on 1 Gohm. The path stays open during the
* transient, where it would drain the boost capacitor.
.subckt hold node
rhold node level 1e15
vlevel level 0 0
.ends hold

xhold_ph1a1 xa1.xcmfb.ph1_gate hold
xhold_ph2a1 xa1.xcmfb.ph2_gate hold
xhold_top1a1 xa1.xcmfb.xboost1.boost_top hold
xhold_top2a1 xa1.xcmfb.xboost2.boost_top hold

xhold_ph1b1 xb1.xcmfb.ph1_gate hold
xhold_ph2b1 xb1.xcmfb.ph2_gate hold
xhold_top1b1 xb1.xcmfb.xboost1.boost_top hold
xhold_top2b1 xb1.xcmfb.xboost2.boost_top hold

xhold_ph1c1 xcc1.ph1_gate hold
xhold_ph2c1 xcc1.ph2_gate hold
xhold_top1c1 xcc1.xboost1.boost_top hold
xhold_top2c1 xcc1.xboost2.boost_top hold

xhold_ph1d1 xcd1.ph1_gate hold
xhold_ph2d1 xcd1.ph2_gate hold
xhold_top1d1 xcd1.xboost1.boost_top hold
xhold_top2d1 xcd1.xboost2.boost_top hold

xhold_ph1a2 xa2.xcmfb.ph1_gate hold
xhold_ph2a2 xa2.xcmfb.ph2_gate hold
xhold_top1a2 xa2.xcmfb.xboost1.boost_top hold
xhold_top2a2 xa2.xcmfb.xboost2.boost_top hold

xhold_ph1b2 xb2.xcmfb.ph1_gate hold
xhold_ph2b2 xb2.xcmfb.ph2_gate hold
xhold_top1b2 xb2.xcmfb.xboost1.boost_top hold
xhold_top2b2 xb2.xcmfb.xboost2.boost_top hold

xhold_ph1c2 xcc2.ph1_gate hold
xhold_ph2c2 xcc2.ph2_gate hold
xhold_top1c2 xcc2.xboost1.boost_top hold
xhold_top2c2 xcc2.xboost2.boost_top hold

xhold_ph1d2 xcd2.ph1_gate hold
xhold_ph2d2 xcd2.ph2_gate hold
xhold_top1d2 xcd2.xboost1.boost_top hold
xhold_top2d2 xcd2.xboost2.boost_top hold

.control
* CLOCKED SETTLING
tran 0.5n 4.6875u uic
let tlast = 23*195.3125e-9
let hold_from = tlast + 60e-9
let hold_to = tlast + 90e-9
let int_from = tlast + 97.65625e-9 + 60e-9
let int_to = tlast + 97.65625e-9 + 90e-9
meas tran cmc_a1 avg v(xa1.cmc) from=$&hold_from to=$&hold_to
meas tran cmc_c1 avg v(fc1) from=$&hold_from to=$&hold_to
meas tran cmc_a2 avg v(xa2.cmc) from=$&hold_from to=$&hold_to
meas tran cmc_c2 avg v(fc2) from=$&hold_from to=$&hold_to
meas tran cmc_b1 avg v(xb1.cmc) from=$&int_from to=$&int_to
meas tran cmc_d1 avg v(fd1) from=$&int_from to=$&int_to
meas tran cmc_b2 avg v(xb2.cmc) from=$&int_from to=$&int_to
meas tran cmc_d2 avg v(fd2) from=$&int_from to=$&int_to
foreach loop a1 c1 a2 c2
  let ocm_$loop = (v(o{$loop}p) + v(o{$loop}n))/2
  meas tran outcm_$loop avg ocm_$loop from=$&hold_from to=$&hold_to
  meas tran inp_$loop avg v(f{$loop}p) from=$&hold_from to=$&hold_to
  meas tran inn_$loop avg v(f{$loop}n) from=$&hold_from to=$&hold_to
end
foreach loop b1 d1 b2 d2
  let ocm_$loop = (v(o{$loop}p) + v(o{$loop}n))/2
  meas tran outcm_$loop avg ocm_$loop from=$&int_from to=$&int_to
  meas tran inp_$loop avg v(f{$loop}p) from=$&int_from to=$&int_to
  meas tran inn_$loop avg v(f{$loop}n) from=$&int_from to=$&int_to
end
foreach loop a1 a2
  meas tran vbref_$loop avg v(x{$loop}.vbref) from=$&hold_from to=$&hold_to
  meas tran level avg v(x{$loop}.xcmfb.ph1_gate) from=$&hold_from to=$&hold_to
  alter v.xhold_ph1{$loop}.vlevel dc = level
  alter r.xhold_ph1{$loop}.rhold resistance = 1e6
  meas tran level avg v(x{$loop}.xcmfb.ph2_gate) from=$&hold_from to=$&hold_to
  alter v.xhold_ph2{$loop}.vlevel dc = level
  alter r.xhold_ph2{$loop}.rhold resistance = 1e6
  meas tran level avg v(x{$loop}.xcmfb.xboost1.boost_top) from=$&hold_from to=$&hold_to
  alter v.xhold_top1{$loop}.vlevel dc = level
  alter r.xhold_top1{$loop}.rhold resistance = 1e6
  meas tran level avg v(x{$loop}.xcmfb.xboost2.boost_top) from=$&hold_from to=$&hold_to
  alter v.xhold_top2{$loop}.vlevel dc = level
  alter r.xhold_top2{$loop}.rhold resistance = 1e6
end
foreach loop b1 b2
  meas tran vbref_$loop avg v(x{$loop}.vbref) from=$&int_from to=$&int_to
  meas tran level avg v(x{$loop}.xcmfb.ph1_gate) from=$&int_from to=$&int_to
  alter v.xhold_ph1{$loop}.vlevel dc = level
  alter r.xhold_ph1{$loop}.rhold resistance = 1e6
  meas tran level avg v(x{$loop}.xcmfb.ph2_gate) from=$&int_from to=$&int_to
  alter v.xhold_ph2{$loop}.vlevel dc = level
  alter r.xhold_ph2{$loop}.rhold resistance = 1e6
  meas tran level avg v(x{$loop}.xcmfb.xboost1.boost_top) from=$&int_from to=$&int_to
  alter v.xhold_top1{$loop}.vlevel dc = level
  alter r.xhold_top1{$loop}.rhold resistance = 1e6
  meas tran level avg v(x{$loop}.xcmfb.xboost2.boost_top) from=$&int_from to=$&int_to
  alter v.xhold_top2{$loop}.vlevel dc = level
  alter r.xhold_top2{$loop}.rhold resistance = 1e6
end
foreach loop c1 c2
  meas tran vbref_$loop avg v(vb$loop) from=$&hold_from to=$&hold_to
  meas tran level avg v(xc{$loop}.ph1_gate) from=$&hold_from to=$&hold_to
  alter v.xhold_ph1{$loop}.vlevel dc = level
  alter r.xhold_ph1{$loop}.rhold resistance = 1e6
  meas tran level avg v(xc{$loop}.ph2_gate) from=$&hold_from to=$&hold_to
  alter v.xhold_ph2{$loop}.vlevel dc = level
  alter r.xhold_ph2{$loop}.rhold resistance = 1e6
  meas tran level avg v(xc{$loop}.xboost1.boost_top) from=$&hold_from to=$&hold_to
  alter v.xhold_top1{$loop}.vlevel dc = level
  alter r.xhold_top1{$loop}.rhold resistance = 1e6
  meas tran level avg v(xc{$loop}.xboost2.boost_top) from=$&hold_from to=$&hold_to
  alter v.xhold_top2{$loop}.vlevel dc = level
  alter r.xhold_top2{$loop}.rhold resistance = 1e6
end
foreach loop d1 d2
  meas tran vbref_$loop avg v(vb$loop) from=$&int_from to=$&int_to
  meas tran level avg v(xc{$loop}.ph1_gate) from=$&int_from to=$&int_to
  alter v.xhold_ph1{$loop}.vlevel dc = level
  alter r.xhold_ph1{$loop}.rhold resistance = 1e6
  meas tran level avg v(xc{$loop}.ph2_gate) from=$&int_from to=$&int_to
  alter v.xhold_ph2{$loop}.vlevel dc = level
  alter r.xhold_ph2{$loop}.rhold resistance = 1e6
  meas tran level avg v(xc{$loop}.xboost1.boost_top) from=$&int_from to=$&int_to
  alter v.xhold_top1{$loop}.vlevel dc = level
  alter r.xhold_top1{$loop}.rhold resistance = 1e6
  meas tran level avg v(xc{$loop}.xboost2.boost_top) from=$&int_from to=$&int_to
  alter v.xhold_top2{$loop}.vlevel dc = level
  alter r.xhold_top2{$loop}.rhold resistance = 1e6
end
foreach loop a1 b1 c1 d1 a2 b2 c2 d2
  let offset = cmc_$loop - vbref_$loop - outcm_$loop + 0.6
  alter v.xfol{$loop}.voffset dc = offset
end
meas tran supply1 avg i(vdd1) from=$&tlast to=4.6875e-6
meas tran supply2 avg i(vdd2) from=$&tlast to=4.6875e-6
let ota1_supply_ua = -supply1*1e6
let ota2_supply_ua = -supply2*1e6
* PIN SOURCES
* The gate current of the large input pair and sinks moves a node by 100 mV
* or more on 1 Gohm at the corners. The inputs therefore take 10 Mohm to
* their transient values. Each CMFB node first follows vbref plus the output
* common mode less VCM through 1 Mohm, as the switched-capacitor CMFB makes
* it do, and is then held at the level found by a plain source through
* 1 Mohm for the .ac runs. These paths corner below 2 MHz, far under the
* crossovers.
foreach loop a1 b1 c1 d1 a2 b2 c2 d2
  alter vpinp$loop dc = inp_$loop
  alter vpinn$loop dc = inn_$loop
  alter rpinp$loop resistance = 1e7
  alter rpinn$loop resistance = 1e7
  alter rpinc$loop resistance = 1e15
  alter r.xfol{$loop}.rfollow resistance = 1e6
end
op
set opplot = $curplot
setplot tran1
foreach loop a1 b1 a2 b2
  let level = {$opplot}.v(x{$loop}.cmc)
  alter vpinc$loop dc = level
end
foreach loop c1 d1 c2 d2
  let level = {$opplot}.v(f$loop)
  alter vpinc$loop dc = level
end
foreach loop a1 b1 c1 d1 a2 b2 c2 d2
  alter r.xfol{$loop}.rfollow resistance = 1e15
  alter rpinc$loop resistance = 1e6
end
op

* GATE CURRENT CORRECTION
* The sinks' gate current drops a fraction of a millivolt across the pin,
* which moves the output common mode by 100 mV at ff_hot. One correction
* step moves each pin source by that drop.
set pinplot = $curplot
foreach loop a1 b1 a2 b2
  let level = {$opplot}.v(x{$loop}.cmc)
  let correction = 2 * level - {$pinplot}.v(x{$loop}.cmc)
  alter vpinc$loop dc = correction
end
foreach loop c1 d1 c2 d2
  let level = {$opplot}.v(f$loop)
  let correction = 2 * level - {$pinplot}.v(f$loop)
  alter vpinc$loop dc = correction
end
op
print v(oa1p) v(ob1p) v(oc1p) v(od1p) v(oa2p) v(ob2p) v(oc2p) v(od2p)
print v(fa1p) v(fb1p) v(fc1p) v(fd1p) v(fa2p) v(fb2p) v(fc2p) v(fd2p)

* OPERATING POINT AGAINST THE TRANSIENT
let op_cm_error_mv = 0
foreach loop a1 b1 c1 d1 a2 b2 c2 d2
  let error = 1000 * abs((v(o{$loop}p) + v(o{$loop}n)) / 2 - tran1.outcm_$loop)
  if error > op_cm_error_mv
    let op_cm_error_mv = error
  end
end
print op_cm_error_mv

* RUN A, VOLTAGE INJECTION
foreach loop a1 b1 a2 b2
  alter vp$loop acmag = 1
  alter vn$loop acmag = 1
end
foreach loop c1 d1 c2 d2
  alter vp$loop acmag = 1
end
ac dec 20 1k 10g
foreach loop a1 b1 a2 b2
  let tv_$loop = -(v(f{$loop}p) - v(f{$loop}n))/(v(g{$loop}p) - v(g{$loop}n))
  let gain_$loop = (v(o{$loop}p) - v(o{$loop}n))/(v(g{$loop}p) - v(g{$loop}n))
end
foreach loop c1 d1 c2 d2
  let tv_$loop = -v(f$loop)/v(g$loop)
end
set acplot = $curplot

* RUN B, CURRENT INJECTION
foreach loop a1 b1 a2 b2
  alter vp$loop acmag = 0
  alter vn$loop acmag = 0
  alter ip$loop acmag = 1
  alter in$loop acmag = 1
end
foreach loop c1 d1 c2 d2
  alter vp$loop acmag = 0
  alter ip$loop acmag = 1
end
ac dec 20 1k 10g
foreach loop a1 b1 a2 b2
  let ireturn = i(vp$loop) - i(vn$loop)
  let ti_$loop = ireturn/(2 - ireturn)
end
foreach loop c1 d1 c2 d2
  let ti_$loop = i(vp$loop)/(1 - i(vp$loop))
end

* MARGINS
foreach loop a1 b1 c1 d1 a2 b2 c2 d2
  let tv = {$acplot}.tv_$loop
  let loop_$loop = (tv*ti_$loop - 1)/(tv + ti_$loop + 2)
  let loopdb_$loop = db(loop_$loop)
  let phase_$loop = cph(loop_$loop)*180/pi
  meas ac ugf_$loop when loopdb_$loop=0 fall=1
  meas ac ph_$loop find phase_$loop at=ugf_$loop
  let pm_$loop = 180 + ph_$loop
end
let ota1_pm_deg = (pm_a1 + pm_b1 - abs(pm_a1 - pm_b1))/2
let ota1_cm_pm_deg = (pm_c1 + pm_d1 - abs(pm_c1 - pm_d1))/2
let ota2_pm_deg = (pm_a2 + pm_b2 - abs(pm_a2 - pm_b2))/2
let ota2_cm_pm_deg = (pm_c2 + pm_d2 - abs(pm_c2 - pm_d2))/2
let ota1_gain_db = db({$acplot}.gain_b1[0])
let ota2_gain_db = db({$acplot}.gain_b2[0])
let ota1_ugf_mhz = ugf_b1/1e6
let ota2_ugf_mhz = ugf_b2/1e6
let ota1_supply_ua = tran1.ota1_supply_ua
let ota2_supply_ua = tran1.ota2_supply_ua
print pm_a1 pm_b1 pm_c1 pm_d1 pm_a2 pm_b2 pm_c2 pm_d2
print ota1_pm_deg ota1_cm_pm_deg ota2_pm_deg ota2_cm_pm_deg
print ota1_gain_db ota1_ugf_mhz ota2_gain_db ota2_ugf_mhz
print ota1_supply_ua ota2_supply_ua
.endc
.end
