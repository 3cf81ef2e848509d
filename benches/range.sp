* Wursa ota1 output range: open-loop gain against the output swing a side

* A clocked transient settles the switched-capacitor CMFB with both inputs at
* VCM and gives the follower its offset. A DC sweep of the differential input
* then runs with the follower closing the common-mode loop, as the CMFB does
* over a few cycles, so both outputs swing about VCM as in the integrator.

.include cmfb_follower.inc

.param period=195.3125n half={period/2} vcm=0.6

* SUPPLY, REFERENCE AND BIAS
vdd vdd 0 dc {vdd} pwl(0 0 20n {vdd})
vcm cm_src 0 {vcm}
rcm cm_src cm 50
ibias vdd ibias 5u
ribias vdd ibias 10meg

* CLOCKS
* The DC levels hold the integrating phase.
vph1 ph1_src 0 dc 0 pulse(0 {vdd} 0 0.5n 0.5n {half-2.5n} {period})
vph2 ph2_src 0 dc {vdd} pulse(0 {vdd} {half} 0.5n 0.5n {half-2.5n} {period})
rph1 ph1_src ph1 50
rph2 ph2_src ph2 50

* DIFFERENTIAL INPUT
* vdiff sets inp - inn, and the equal split resistors centre the pair on VCM.
vdiff inp_src inn_src dc 0
rsplitp inp_src cm 1k
rsplitn inn_src cm 1k
rinp inp_src inp 50
rinn inn_src inn 50

* OTA1 AND ITS LOAD
* Cint and Cs2 a side with their bottom plates and wiring, 1.5 pF
xota inp inn outp outn cm ibias ph1 ph2 vdd 0 ota1
xcintp outp cm cap_cmim w=28.27u l=28.27u
xcintn outn cm cap_cmim w=28.27u l=28.27u
xcs2p outp cm cap_cmim w=12.9u l=12.9u
xcs2n outn cm cap_cmim w=12.9u l=12.9u
cbotp outp 0 36f
cbotn outn 0 36f
cwirep outp 0 10f
cwiren outn 0 10f

* CMFB FOLLOWER
* Open during the transient, and closed for the operating point and the sweep.
xfollow xota.cmc outp outn xota.vbref cm cmfb_follower r=1e15

* BOOSTED CMFB GATES
* In the DC sweep the boosted gates and boost capacitors float. Each takes
* 1 Mohm to its transient level, closed only after the transient, where it
* would drain the boost capacitor.
.subckt hold node
rhold node level 1e15
vlevel level 0 0
.ends hold

xhold_ph1 xota.xcmfb.ph1_gate hold
xhold_ph2 xota.xcmfb.ph2_gate hold
xhold_top1 xota.xcmfb.xboost1.boost_top hold
xhold_top2 xota.xcmfb.xboost2.boost_top hold

.control
set noaskquit
let vmid = 0.6

* CLOCKED SETTLING
* Supply ramp from zero (uic), because the transient's own operating point
* only converges through ngspice's transient fallback.
tran 0.5n 4.6875u uic
let int_from = 23 * 195.3125e-9 + 97.65625e-9 + 60e-9
let int_to = int_from + 30e-9
let outcm = (v(outp) + v(outn)) / 2
let cmc_settled = -99
let vbref_settled = -99
let outcm_settled = -99
meas tran cmc_settled avg v(xota.cmc) from=$&int_from to=$&int_to
meas tran vbref_settled avg v(xota.vbref) from=$&int_from to=$&int_to
meas tran outcm_settled avg outcm from=$&int_from to=$&int_to
if cmc_settled < -98 or vbref_settled < -98 or outcm_settled < -98
  echo measure failed at the CMFB levels
  quit 1
end
* The hold's port node has no name of its own, so each level is read at the
* node it holds.
let level_ph1 = -99
let level_ph2 = -99
let level_top1 = -99
let level_top2 = -99
meas tran level_ph1 avg v(xota.xcmfb.ph1_gate) from=$&int_from to=$&int_to
meas tran level_ph2 avg v(xota.xcmfb.ph2_gate) from=$&int_from to=$&int_to
meas tran level_top1 avg v(xota.xcmfb.xboost1.boost_top) from=$&int_from to=$&int_to
meas tran level_top2 avg v(xota.xcmfb.xboost2.boost_top) from=$&int_from to=$&int_to
foreach hold ph1 ph2 top1 top2
  let level = level_{$hold}
  if level < -98
    echo measure failed at the $hold hold
    quit 1
  end
  alter v.xhold_{$hold}.vlevel dc = level
  alter r.xhold_{$hold}.rhold resistance = 1e6
end
let offset = cmc_settled - vbref_settled - outcm_settled + vmid
alter v.xfollow.voffset dc = offset

* BALANCE POINT
* The follower drives through 1 kohm, so the sinks' gate current drops only
* microvolts on the way.
alter r.xfollow.rfollow resistance = 1e3
op
let cmc_held = v(xota.cmc)
let outcm_op_mv = 1000 * ((v(outp) + v(outn)) / 2 - tran1.outcm_settled)

* INPUT SWEEP
dc vdiff -5m 5m 5u
let swing_d = (v(outp) - v(outn)) / 2
let gain_d = deriv(v(outp) - v(outn))

* RANGE EDGES
* From the peak, walk outward in both directions to the first point below
* the peak less 6 dB and interpolate the swing a side there.
let points = length(gain_d)
let peak = vecmax(gain_d)
let target = peak / 2
let worst = 0
let gain = gain_d
let swing = swing_d
let top = 0
let k = 0
while k < points
  if gain[k] > gain[top]
    let top = k
  end
  let k = k + 1
end

let k = top
let found = 0
while k < points - 1 and found = 0
  let k = k + 1
  if gain[k] < target
    let found = 1
  end
end
if found = 0
  echo no edge found with the input rising
  quit 1
end
let fraction = (gain[k - 1] - target) / (gain[k - 1] - gain[k])
let edge = swing[k - 1] + fraction * (swing[k] - swing[k - 1])
let edge_up = edge
let k = top
let found = 0
while k > 0 and found = 0
  let k = k - 1
  if gain[k] < target
    let found = 1
  end
end
if found = 0
  echo no edge found with the input falling
  quit 1
end
let fraction = (gain[k + 1] - target) / (gain[k + 1] - gain[k])
let edge = swing[k + 1] + fraction * (swing[k] - swing[k + 1])
let edge_down = edge
if edge_up > 0 and edge_down < 0
  let high_edge = edge_up
  let low_edge = edge_down
else
  let high_edge = edge_down
  let low_edge = edge_up
end
if high_edge < 0 or low_edge > 0
  echo the output has no gain within 6 dB of its peak at VCM
  quit 1
end
let edge_pos = high_edge
let edge_neg = low_edge

* GAIN AT V1's PEAK SWING
foreach level 0.13 -0.13
  let k = 0
  let found = 0
  while k < points - 1 and found = 0
    if (swing[k] - $level) * (swing[k + 1] - $level) < 0
      let found = 1
    else
      let k = k + 1
    end
  end
  if found = 0
    echo the output never reaches $level V from VCM
    quit 1
  end
  let fraction = ($level - swing[k]) / (swing[k + 1] - swing[k])
  let value = gain[k] + fraction * (gain[k + 1] - gain[k])
  if value <= 0
    echo the output has no gain at $level V from VCM
    quit 1
  end
  if worst = 0 or value < worst
    let worst = value
  end
end

* FIGURES
let ota1_range_pos_v = edge_pos
let ota1_range_neg_v = -edge_neg
let ota1_range_v = ota1_range_pos_v
if ota1_range_neg_v < ota1_range_v
  let ota1_range_v = ota1_range_neg_v
end
let ota1_peak_gain_db = db(peak)
let ota1_gain_swing_db = db(worst)
let cmc_v = op1.cmc_held
let outcm_op_mv = op1.outcm_op_mv
print outcm_op_mv cmc_v
print ota1_range_neg_v ota1_range_pos_v ota1_peak_gain_db ota1_gain_swing_db
print ota1_range_v
.endc
.end
