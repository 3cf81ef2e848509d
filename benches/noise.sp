* Wursa input-referred in-band noise, an estimate from .noise per phase
.include ../circuits/integrator1.spice
.include cmfb_follower.inc

.param period=195.3125n
.param vrefp=1.0571 vrefm=0.1429 vcm=0.6

* SUPPLY, REFERENCES AND BIAS
vdd vdd 0 dc {vdd} pwl(0 0 20n {vdd})
vrefp refp_src 0 {vrefp}
rrefp refp_src refp 50
vrefm refm_src 0 {vrefm}
rrefm refm_src refm 50
vcm cm_src 0 {vcm}
rcm cm_src cm 50
ibias 0 ibias 5u
ribias ibias 0 10meg
ibias_ota 0 ibias_ota 5u
ribias_ota ibias_ota 0 10meg

* INPUT AT ZERO
vinp inp_src 0 {vcm} ac 1
rinp inp_src inp 50
vinn inn_src 0 {vcm}
rinn inn_src inn 50

* CLOCKS
* Each source runs its phase in the transient and holds its sampling-phase
* level as its DC value, which the first .noise run uses.
vph1 ph1_src 0 dc {vdd} pulse(0 {vdd} 1n 0.5n 0.5n 94.65n {period})
vph1b ph1b_src 0 dc 0 pulse({vdd} 0 1n 0.5n 0.5n 94.65n {period})
vph1e ph1e_src 0 dc {vdd} pulse(0 {vdd} 1n 0.5n 0.5n 93.65n {period})
vph2 ph2_src 0 dc 0 pulse(0 {vdd} 98.66n 0.5n 0.5n 94.15n {period})
vph2d ph2d_src 0 dc 0 pulse(0 {vdd} 108.66n 0.5n 0.5n 84.15n {period})
rph1 ph1_src ph1 50
rph1b ph1b_src ph1b 50
rph1e ph1e_src ph1e 50
rph2 ph2_src ph2 50
rph2d ph2d_src ph2d 50

* DAC CODE
* Every unit idles in the transient, so the integrator holds. The
* integrating-phase .noise run then drives code 4 (units 1 to 4 to +,
* 5 to 7 to -, unit 8 idle).
vpos pos_src 0 0
rpos pos_src pos 50
vneg neg_src 0 0
rneg neg_src neg 50
vlow low_src 0 0
rlow low_src low 50

* FIRST INTEGRATOR
xint inp inn xp xn v1p v1n refp refm cm ibias
+ pos pos pos pos low low low low low low low low neg neg neg low
+ ph1 ph1b ph1e ph2 ph2d 0 0 vdd 0 integrator1
xload_xp xp cm cap_cmim w=17u l=17u          $ summing X capacitor
xload_xn xn cm cap_cmim w=17u l=17u
cwire_v1p v1p 0 60f                          $ Cs2, two summing Cs and wiring, seen as one load
cwire_v1n v1n 0 60f

* OTA1 IN ITS INTEGRATING PHASE
* A separate ota1 with a 0 V source in series with one input, so inoise is
* its own input-referred noise and the noise gain of the loop drops out.
xota sumn_b sump_tap v1p_b v1n_b cm ibias_ota ph1 ph2 vdd 0 ota1
vtest sump_tap sump_b dc 0 ac 1
xcint_p sump_b v1p_b cap_cmim w=28.25u l=28.25u
xcint_n sumn_b v1n_b cap_cmim w=28.25u l=28.25u
xcs_p sump_b cm cap_cmim w=28.25u l=28.25u
xcs_n sumn_b cm cap_cmim w=28.25u l=28.25u
ccp_b sump_b 0 40f
ccn_b sumn_b 0 40f

* FLOATING NODES
* Each node that only sees capacitors gets 1 Gohm to the value the transient
* left on it in the phase under test. The paths are VCCS conductances,
* which are noiseless, so they add no low-frequency noise of their own.
.subckt fix tie level g=1n
gpath tie level tie level {g}
.ends fix

* The boosted CMFB gates and boost capacitors take 1 Mohm instead, because
* leakage at 125 C pulls them 0.6 V down on 1 Gohm. Their paths stay open
* during the transient, where they would drain the boost capacitors.
.subckt hold tie level
rpath tie level 1e15 noisy=0
.ends hold

xf1 xint.xsp.gate f1 fix
xf2 xint.xsn.gate f2 fix
xf3 xint.xsp.boost_top f3 fix
xf4 xint.xsn.boost_top f4 fix
xf5 xint.xdac.ph1e_gate f5 fix
xf6 xint.xdac.ph2_gate f6 fix
xf7 xint.xdac.xboost_ph1e.boost_top f7 fix
xf8 xint.xdac.xboost_ph2.boost_top f8 fix
xf9 xint.bpp8 f9 fix
xf10 xint.bpn8 f10 fix
xf11 xp f11 fix
xf12 xn f12 fix
xf13 xint.xota.xcmfb.ph1_gate f13 hold
xf14 xint.xota.xcmfb.ph2_gate f14 hold
xf15 xint.xota.xcmfb.xboost1.boost_top f15 hold
xf16 xint.xota.xcmfb.xboost2.boost_top f16 hold
xf17 xota.xcmfb.ph1_gate f17 hold
xf18 xota.xcmfb.ph2_gate f18 hold
xf19 xota.xcmfb.xboost1.boost_top f19 hold
xf20 xota.xcmfb.xboost2.boost_top f20 hold
vf1 f1 0 0
vf2 f2 0 0
vf3 f3 0 0
vf4 f4 0 0
vf5 f5 0 0
vf6 f6 0 0
vf7 f7 0 0
vf8 f8 0 0
vf9 f9 0 0
vf10 f10 0 0
vf11 f11 0 0
vf12 f12 0 0
vf13 f13 0 0
vf14 f14 0 0
vf15 f15 0 0
vf16 f16 0 0
vf17 f17 0 0
vf18 f18 0 0
vf19 f19 0 0
vf20 f20 0 0

* OTA INPUTS AND CMFB NODES
* These take 1 Mohm, because the gate current of the large input pair and
* sinks would move them by 100 mV on 1 Gohm, and its shot noise would become
* microvolts at 10 Hz. In the clocked loop that current only adds a
* negligible charge each cycle. The inputs follow the outputs, as Cint ties
* them, and each CMFB node follows its output common mode, as the
* switched-capacitor CMFB makes it do. The change of loop gain below 100 kHz
* stays out of the figures, because the sampled noise is integrated to
* 20 GHz and the OTA's in-band noise is read at its own series source.
xfb_p xint.sump v1p fix g=1u
xfb_n xint.sumn v1n fix g=1u
xfb_pb sump_b v1p_b fix g=1u
xfb_nb sumn_b v1n_b fix g=1u
xfollow xint.xota.cmc v1p v1n xint.xota.vbref cm cmfb_follower
xfollow_b xota.cmc v1p_b v1n_b xota.vbref cm cmfb_follower

* CHARGE PROBES
* Mean voltage across the sixteen units after sampling, and the voltage
* across Cint after integration, both differential. Each charge is input-
* referred at gain 1 because the units add up to Cint. The probes are
* noiseless and load nothing.
bsample sample 0 v = (v(xint.xdac.topp) - v(xint.xdac.topn)
+ - (v(xint.bpp1) + v(xint.bpp2) + v(xint.bpp3) + v(xint.bpp4) + v(xint.bpp5) + v(xint.bpp6) + v(xint.bpp7) + v(xint.bpp8)) / 8
+ + (v(xint.bpn1) + v(xint.bpn2) + v(xint.bpn3) + v(xint.bpn4) + v(xint.bpn5) + v(xint.bpn6) + v(xint.bpn7) + v(xint.bpn8)) / 8)
bintegrate integrate 0 v = v(v1p) - v(xint.sump) - v(v1n) + v(xint.sumn)

.options sparse
.control
set noaskquit
save xint.xsp.gate xint.xsn.gate xint.xsp.boost_top xint.xsn.boost_top xint.xdac.ph1e_gate xint.xdac.ph2_gate
+ xint.xdac.xboost_ph1e.boost_top xint.xdac.xboost_ph2.boost_top xint.bpp8 xint.bpn8 xp xn
+ xint.xota.xcmfb.ph1_gate xint.xota.xcmfb.ph2_gate xint.xota.xcmfb.xboost1.boost_top xint.xota.xcmfb.xboost2.boost_top xota.xcmfb.ph1_gate xota.xcmfb.ph2_gate xota.xcmfb.xboost1.boost_top xota.xcmfb.xboost2.boost_top
+ xint.xota.cmc xint.xota.vbref xota.cmc xota.vbref v1p_b v1n_b
+ v1p v1n vdd
* The transient starts from the supply ramp with every node at zero, because
* its own operating point only converges through ngspice's transient fallback.
tran 0.5n 3125n uic
delete all

* SETTLED VALUES
* Mid-sampling and mid-integration of the last cycle.
let supply = v(vdd)[length(v(vdd)) - 1]
let sampled = vector(20)
let integrated = vector(20)
let t_sample = 15 * 195.3125e-9 + 50e-9
let t_integrate = 15 * 195.3125e-9 + 150e-9
let t_integrate_end = t_integrate + 20e-9
let outcm_b = (v(v1p_b) + v(v1n_b)) / 2
let k = 0
foreach node xint.xsp.gate xint.xsn.gate xint.xsp.boost_top xint.xsn.boost_top xint.xdac.ph1e_gate xint.xdac.ph2_gate xint.xdac.xboost_ph1e.boost_top xint.xdac.xboost_ph2.boost_top xint.bpp8 xint.bpn8 xp xn
+ xint.xota.xcmfb.ph1_gate xint.xota.xcmfb.ph2_gate xint.xota.xcmfb.xboost1.boost_top xint.xota.xcmfb.xboost2.boost_top xota.xcmfb.ph1_gate xota.xcmfb.ph2_gate xota.xcmfb.xboost1.boost_top xota.xcmfb.xboost2.boost_top
  let value = -99
  meas tran value find v($node) at=$&t_sample
  let sampled[k] = value
  let value = -99
  meas tran value find v($node) at=$&t_integrate
  let integrated[k] = value
  if vecmin(sampled[k]) < -98 or vecmin(integrated[k]) < -98
    echo measure failed at $node
    quit 1
  end
  let k = k + 1
end
let v1p_settled = -99
let v1n_settled = -99
meas tran v1p_settled find v(v1p) at=$&t_integrate
meas tran v1n_settled find v(v1n) at=$&t_integrate
if v1p_settled < -98 or v1n_settled < -98
  echo measure failed at v1p or v1n
  quit 1
end
let v1_settled = (v1p_settled + v1n_settled) / 2

* FOLLOWER OFFSETS
let cmc_settled = -99
let vbref_settled = -99
let cmc_settled_b = -99
let vbref_settled_b = -99
let v1_settled_b = -99
meas tran cmc_settled avg v(xint.xota.cmc) from=$&t_integrate to=$&t_integrate_end
meas tran vbref_settled avg v(xint.xota.vbref) from=$&t_integrate to=$&t_integrate_end
meas tran cmc_settled_b avg v(xota.cmc) from=$&t_integrate to=$&t_integrate_end
meas tran vbref_settled_b avg v(xota.vbref) from=$&t_integrate to=$&t_integrate_end
meas tran v1_settled_b avg outcm_b from=$&t_integrate to=$&t_integrate_end
if cmc_settled < -98 or vbref_settled < -98 or cmc_settled_b < -98 or vbref_settled_b < -98 or v1_settled_b < -98
  echo measure failed at a CMFB node
  quit 1
end
let offset = cmc_settled - vbref_settled - v1_settled + 0.6
alter v.xfollow.voffset dc = $&offset
let offset = cmc_settled_b - vbref_settled_b - v1_settled_b + 0.6
alter v.xfollow_b.voffset dc = $&offset

* SAMPLING PHASE
foreach path xf13 xf14 xf15 xf16 xf17 xf18 xf19 xf20
  alter r.{$path}.rpath resistance = 1e6
end
let k = 0
foreach source vf1 vf2 vf3 vf4 vf5 vf6 vf7 vf8 vf9 vf10 vf11 vf12 vf13 vf14 vf15 vf16 vf17 vf18 vf19 vf20
  let value = sampled[k]
  alter $source dc = $&value
  let k = k + 1
end
noise v(sample) vinp dec 20 10 20g
set sample_total = "$&onoise_total"
setplot tran1

* INTEGRATING PHASE
alter vph1 dc = 0
alter vph1b dc = $&supply
alter vph1e dc = 0
alter vph2 dc = $&supply
alter vph2d dc = $&supply
alter vpos dc = $&supply
alter vneg dc = $&supply
let k = 0
foreach source vf1 vf2 vf3 vf4 vf5 vf6 vf7 vf8 vf9 vf10 vf11 vf12 vf13 vf14 vf15 vf16 vf17 vf18 vf19 vf20
  let value = integrated[k]
  alter $source dc = $&value
  let k = k + 1
end
op
let v1_cm_op = (v(v1p) + v(v1n)) / 2
let v1b_cm_op = (v(v1p_b) + v(v1n_b)) / 2
set v1_op = "$&v1_cm_op" v1b_op = "$&v1b_cm_op"
setplot tran1
noise v(integrate) vinp dec 20 10 20g
set integrate_total = "$&onoise_total"
setplot tran1
noise v(v1p_b, v1n_b) vtest dec 20 10 20k
set ota_total = "$&inoise_total"
setplot tran1

* IN-BAND ESTIMATE
* noise_uv is the root sum of three terms. The sampling-phase kT/C and the
* integrating-phase noise (switches, units and ota1, each integrated from
* 10 Hz to 20 GHz) are white up to fs/2, so 1/OSR of each lies in the band.
* The third is the OTA's own noise from 10 Hz to 20 kHz with its flicker,
* referred to the input at gain Cs/Cint = 1.
let osr = 128
let sample_uv = 1e6 * $sample_total / sqrt(osr)
let integrate_uv = 1e6 * $integrate_total / sqrt(osr)
let ota_inband_uv = 1e6 * $ota_total
let noise_uv = sqrt(sample_uv^2 + integrate_uv^2 + ota_inband_uv^2)
let v1_op_mv = 1000 * ($v1_op - v1_settled)
let v1b_op_mv = 1000 * ($v1b_op - v1_settled_b)
echo noise_uv sums in quadrature the sampling phase kT/C sample_uv and the integrating phase integrate_uv, both from 10 Hz to 20 GHz over OSR, and ota1 from 10 Hz to 20 kHz with flicker ota_inband_uv
print sample_uv integrate_uv ota_inband_uv v1_op_mv v1b_op_mv noise_uv
.endc
.end
