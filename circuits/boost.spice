.subckt boost GATE PHASE VCM VDD VSS

xphase_n phase_n PHASE VDD VSS sg13g2_inv_1

* BOOST CAPACITOR
* 489 fF keeps the gate within 10% of VCM + VDD against up to 50 fF of
* switch gates and junctions at wcs.
xboost boost_top boost_bottom cap_cmim w=18u l=18u   $ 489 fF
cboost_bottom boost_bottom VSS 15f                     $ bottom-plate estimate, 3%

* RECHARGE
xcharge boost_top GATE VDD boost_top sg13_lv_pmos w=1u l=0.13u ng=1   $ as in the sampler
xbottom_reset boost_bottom phase_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1   $ as in the sampler
xgate_cascode GATE VDD gate_low VSS sg13_lv_nmos w=2u l=0.13u ng=2   $ twice the sampler's, the gate load of 20 um of switches is larger
xgate_reset gate_low phase_n VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2   $ as xgate_cascode

* BOOST
xtop_switch GATE boost_gate boost_top boost_top sg13_lv_pmos w=2u l=0.13u ng=2   $ as in the sampler
xtop_off boost_gate PHASE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1   $ minimum, drives one gate
xtop_start boost_gate PHASE boost_bottom VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ minimum, drives one gate
xtop_hold boost_gate GATE boost_bottom VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ minimum, drives one gate
xinput VCM GATE boost_bottom VSS sg13_lv_nmos w=1u l=0.13u ng=1   $ lifts the boost capacitor to VCM

.ends boost
