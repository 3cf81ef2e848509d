.include boost.spice

.subckt dac BPP1 BPP2 BPP3 BPP4 BPP5 BPP6 BPP7 BPP8 BPN1 BPN2 BPN3 BPN4 BPN5 BPN6 BPN7 BPN8
+ SUMP SUMN VREFP VREFM VCM
+ POS0 POS1 POS2 POS3 POS4 POS5 POS6 POS7 NEG0 NEG1 NEG2 NEG3 NEG4 NEG5 NEG6 NEG7
+ PH1E PH2 PH2D VDD VSS

* PHASE COMPLEMENTS
xph2d_n ph2d_n PH2D VDD VSS sg13g2_inv_2   $ drives the eight idle gates

* TOP PLATES
* A mid-rail transmission gate is nearly open at ss_cold (1.08 V, -40 C,
* 76 kohm um for the PMOS at 0.6 V), so the top-plate NMOS switches get a
* gate held at VCM + VDD instead, which keeps them near 3 kohm um.
xboost_ph1e ph1e_gate PH1E VCM VDD VSS boost
xboost_ph2 ph2_gate PH2 VCM VDD VSS boost
xtopp_vcm TOPP ph1e_gate VCM VSS sg13_lv_nmos w=10u l=0.13u ng=5
xtopn_vcm TOPN ph1e_gate VCM VSS sg13_lv_nmos w=10u l=0.13u ng=5
xtopp_sum TOPP ph2_gate SUMP VSS sg13_lv_nmos w=10u l=0.13u ng=5
xtopn_sum TOPN ph2_gate SUMN VSS sg13_lv_nmos w=10u l=0.13u ng=5
ctopp TOPP VSS 10f                                     $ wire estimate
ctopn TOPN VSS 10f                                     $ wire estimate

* UNITS
xunit1 TOPP TOPN BPP1 BPN1 VREFP VREFM POS0 NEG0 PH2D ph2d_n VDD VSS dac_unit
xunit2 TOPP TOPN BPP2 BPN2 VREFP VREFM POS1 NEG1 PH2D ph2d_n VDD VSS dac_unit
xunit3 TOPP TOPN BPP3 BPN3 VREFP VREFM POS2 NEG2 PH2D ph2d_n VDD VSS dac_unit
xunit4 TOPP TOPN BPP4 BPN4 VREFP VREFM POS3 NEG3 PH2D ph2d_n VDD VSS dac_unit
xunit5 TOPP TOPN BPP5 BPN5 VREFP VREFM POS4 NEG4 PH2D ph2d_n VDD VSS dac_unit
xunit6 TOPP TOPN BPP6 BPN6 VREFP VREFM POS5 NEG5 PH2D ph2d_n VDD VSS dac_unit
xunit7 TOPP TOPN BPP7 BPN7 VREFP VREFM POS6 NEG6 PH2D ph2d_n VDD VSS dac_unit
xunit8 TOPP TOPN BPP8 BPN8 VREFP VREFM POS7 NEG7 PH2D ph2d_n VDD VSS dac_unit

.ends dac

.subckt dac_unit TOPP TOPN BPP BPN VREFP VREFM POS NEG PH2D PH2D_N VDD VSS

* CAPACITORS
xcap_p TOPP BPP cap_cmim w=10u l=10u                   $ 151.6 fF
xcap_n TOPN BPN cap_cmim w=10u l=10u   $ 151.6 fF
cbpp BPP VSS 4.5f                                      $ bottom-plate estimate, 3%
cbpn BPN VSS 4.5f                                      $ bottom-plate estimate, 3%

* GATING
xpos_gate pos_n POS PH2D VDD VSS sg13g2_nand2_1
xpos_drive pos_on pos_n VDD VSS sg13g2_inv_1
xneg_gate neg_n NEG PH2D VDD VSS sg13g2_nand2_1
xneg_drive neg_on neg_n VDD VSS sg13g2_inv_1
xidle_gate idle_on POS NEG PH2D_N VDD VSS sg13g2_nor3_1
xidle_drive idle_n idle_on VDD VSS sg13g2_inv_1

* REFERENCE SWITCHES
* PMOS to VREFP: about 700 ohm (pmos_vds0.2, 73 uA/um at VSG 1.1 V).
xpos_p_ref BPP pos_n VREFP VDD sg13_lv_pmos w=4u l=0.13u ng=2
xpos_n_ref BPN pos_on VREFM VSS sg13_lv_nmos w=1u l=0.13u ng=1   $ about 500 ohm to VREFM (nmos_vds0.2, 202 uA/um at VGS 1.05 V)
xneg_p_ref BPP neg_on VREFM VSS sg13_lv_nmos w=1u l=0.13u ng=1   $ as xpos_n_ref
xneg_n_ref BPN neg_n VREFP VDD sg13_lv_pmos w=4u l=0.13u ng=2   $ as xpos_p_ref

* IDLE SHORT
xidle_n BPP idle_on BPN VSS sg13_lv_nmos w=1u l=0.13u ng=1   $ the plates sit near VCM, so both halves conduct
xidle_p BPP idle_n BPN VDD sg13_lv_pmos w=4u l=0.13u ng=2   $ PMOS half, four times wider for equal conductance

.ends dac_unit
