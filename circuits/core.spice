* PREAMP, LATCH AND SR LATCH
.subckt core_comparator WP WN TP TN RST PQ T NB VDD VSS

* PREAMPLIFIER
* Each pair has its own two tails and a floating degeneration resistor, so no
* bias drop sits under the sources. At ss_cold the sources sit about 0.1 V
* above VSS with the inputs at VCM, below the tails' saturation voltage, so
* there each tail's current follows its pair's common mode.
xm1a on WP s1a VSS sg13_lv_nmos w=3u l=0.5u ng=1      $ W/L 6 as at L 1 for the same gm, WL 1.5 um2 for a quarter of the gate load on W', delvto sigma 3.2 mV; one finger, as each drawn finger is a device to simulate
xm1b op WN s1b VSS sg13_lv_nmos w=3u l=0.5u ng=1
xr1 s1a s1b VSS rppd w=0.5u l=11.3u b=0               $ 5.9 kohm, a third for three times the tail, so I R and the linear range stay
xm1ta s1a NB VSS VSS sg13_lv_nmos w=15.75u l=2u ng=1  $ 21 uA, 4.2 times the bias diode, for Gm against the output capacitance; L 2 keeps the comparator narrow
xm1tb s1b NB VSS VSS sg13_lv_nmos w=15.75u l=2u ng=1
xm2a op TP s2a VSS sg13_lv_nmos w=3u l=0.5u ng=1      $ as xm1a, so both pairs have one gm
xm2b on TN s2b VSS sg13_lv_nmos w=3u l=0.5u ng=1
xr2 s2a s2b VSS rppd w=0.5u l=11.3u b=0
xm2ta s2a NB VSS VSS sg13_lv_nmos w=15.75u l=2u ng=1
xm2tb s2b NB VSS VSS sg13_lv_nmos w=15.75u l=2u ng=1

* LOADS
* The PMOS gates take the outputs' mid-point, so the loads set the common mode
* at VDD - Vsg whatever the tails carry, and the resistors with the devices'
* own output resistance set the gain.
xpla on cm VDD VDD sg13_lv_pmos w=36u l=0.75u ng=3    $ 44 uA at Vsg 0.49 V, 0.55 V and output common mode 0.53 V at ss_cold; L 0.75 for 200 kohm at the least drain overlap
xplb op cm VDD VDD sg13_lv_pmos w=36u l=0.75u ng=3
xrla on cm VSS rhigh w=0.5u l=200u b=0                $ 650 kohm (390 at ff_hot), rhigh for a fifth of the area and capacitance of rppd
xrlb op cm VSS rhigh w=0.5u l=200u b=0

* OUTPUT RESET
* The outputs are shorted from the end of PH2 until just after the next PH2
* rises, so each decision starts from zero and the taps' pull in PH1 leaves no
* memory. The gate is boosted to VCM + VDD (see PREAMPLIFIER RELEASE), because
* near mid-rail at ss_cold a PMOS or NMOS switch on VDD barely conducts.
xmz op RST on VSS sg13_lv_nmos w=2u l=0.13u ng=1       $ 1.5 fF a side; a 3 um PMOS on PH2 let the outer outputs part by 0.15 V in PH1 at ss_cold
cwop op VSS 18f                                        $ wire estimate, the extraction with the outputs' risers between the halves
cwon on VSS 21f                                        $ wire estimate, as cwop
cwsa WP s1a 1.2f                                       $ wire estimate, tap of W' over the pair's source
cwsb WN s1b 0.9f                                       $ wire estimate, as cwsa

* STRONGARM LATCH
xmt x PQ VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1       $ tail at minimum L (nmos_vds0.2, L 0.13, delay 4 ps)
xmi1 d1 op x VSS sg13_lv_nmos w=2u l=0.3u ng=1        $ WL 0.6 um2, 5 mV per device, divided by the preamp gain
xmi2 d2 on x VSS sg13_lv_nmos w=2u l=0.3u ng=1
xmn1 qn qp d1 VSS sg13_lv_nmos w=2u l=0.13u ng=1      $ regeneration, as the input width
xmn2 qp qn d2 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xmp1 qn qp VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1     $ regeneration, fT 40 GHz (pmos_vds0.2, L 0.13)
xmp2 qp qn VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmr1 qn PQ VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1     $ minimum reset switches
xmr2 qp PQ VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmr3 d1 PQ VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmr4 d2 PQ VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* SR LATCH AND OUTPUT
xs1 q qn qb VDD VSS sg13g2_nand2_1
xs2 qb qp q VDD VSS sg13g2_nand2_1
xo T q VDD VSS sg13g2_buf_1
.ends core_comparator

* SUMMING BRANCH
* Cs_P and Cc_P share the bottom plate BP, and the Cc top plates cross to the
* opposite input in PH1. PH2 ties both bottom plates to VCM. G1 and G2 are the
* boosted PH1 and PH2 gates.
.subckt core_branch BP BN WP WN VCM G1 G2 VDD VSS
xcsp WN BP cap_cmim w=17.0u l=17.0u                   $ Cs 436 fF
xcsn WP BN cap_cmim w=17.0u l=17.0u
xccp cp BP cap_cmim w=7.87u l=7.87u                   $ Cc 94 fF, 4Cc close to the extracted Cp with the comparators clocked
xccn cn BN cap_cmim w=7.87u l=7.87u
cbsp BP VSS 24f                  $ bottom-plate estimate, plate and wiring as extracted
cbsn BN VSS 25f                  $ bottom-plate estimate, plate and wiring as extracted
cbpn BP BN 28f                   $ bottom-plate estimate, the two plates' tracks side by side
cwcp cp VSS 7f                   $ wire estimate, Cc plate to its switches
cwcn cn VSS 8f                   $ wire estimate, Cc plate to its switches
cwcc cp cn 5f                    $ wire estimate, the two Cc plates
cwsn WP BN 3.4f                  $ wire estimate, summing track over its own Cs bottom plate
cwsp WN BP 3.3f                  $ wire estimate, as cwsn
cwxp WP BP 1.3f                  $ wire estimate, summing track beside the other plate
cwxn WN BN 1.7f                  $ wire estimate, as cwxp
cwpc WP cn 1.2f                  $ wire estimate, summing track beside the Cc plates
cwnc WN cp 1.5f                  $ wire estimate, as cwpc

xvp BP G2 VCM VSS sg13_lv_nmos w=4u l=0.13u ng=2      $ 750 ohm at 3 kohm um, tau 0.35 ns on Cs
xvn BN G2 VCM VSS sg13_lv_nmos w=4u l=0.13u ng=2
xcp1 cp G1 BN VSS sg13_lv_nmos w=1.5u l=0.13u ng=1    $ 2 kohm, tau 0.2 ns on Cc
xcn1 cn G1 BP VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xcp2 cp G2 WN VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xcn2 cn G2 WP VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
.ends core_branch

* INPUT BRANCH
* The X plates reach 0.2 and 1.0 V, so each Cc plate's PH1 switch takes a
* constant-VGS gate lifted from the input it passes, GP from BP and GN from BN.
* In PH2 the plates go to the summing nodes through G2, as in core_branch. Each
* PH2 switch turns on as G2 rises, before xvp and xvn move the bottom plates, so
* a plate stays near its summing node while its gate is boosted.
.subckt core_branch_x BP BN WP WN VCM GP GN G2 VDD VSS
xcsp WN BP cap_cmim w=17.0u l=17.0u                   $ Cs 436 fF
xcsn WP BN cap_cmim w=17.0u l=17.0u
xccp cp BP cap_cmim w=7.92u l=7.92u                   $ Cc 95 fF, 1 fF above core_branch's to match the other branches' gain on the extraction
xccn cn BN cap_cmim w=7.92u l=7.92u
cbsp BP VSS 22f                  $ bottom-plate estimate, plate and port wiring as extracted
cbsn BN VSS 19f                  $ bottom-plate estimate, plate and port wiring as extracted
cbpn BP BN 7f                    $ bottom-plate estimate, the two port risers
cwcp cp VSS 13f                  $ wire estimate, Cc plate to its switches
cwcn cn VSS 9f                   $ wire estimate, Cc plate to its switches
cwcc cp cn 5f                    $ wire estimate, the two Cc plates
cwsn WP BN 3.2f                  $ wire estimate, summing track over its own Cs bottom plate
cwsp WN BP 3.2f                  $ wire estimate, as cwsn
cwxp WP BP 1.0f                  $ wire estimate, summing track beside the other plate
cwxn WN BN 1.3f                  $ wire estimate, as cwxp
cwpc WP cn 1.5f                  $ wire estimate, summing track beside the Cc plates
cwnc WN cp 1.5f                  $ wire estimate, as cwpc

xvp BP G2 VCM VSS sg13_lv_nmos w=4u l=0.13u ng=2      $ as in core_branch
xvn BN G2 VCM VSS sg13_lv_nmos w=4u l=0.13u ng=2
xcp1 cp GN BN VSS sg13_lv_nmos w=1.5u l=0.13u ng=1    $ as in core_branch, so every branch has one junction and one charge injection on its Cc plates
xcn1 cn GP BP VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xcp2 cp G2 WN VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xcn2 cn G2 WP VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
.ends core_branch_x

* GATE BOOST
* The shared boost cell with twice its capacitor and drive. The drawn core
* puts about 110 fF of wiring on each boosted gate besides the 50 fF of
* switches that the shared cell is sized for.
.subckt core_boost GATE PHASE VCM VDD VSS

xphase_n phase_n PHASE VDD VSS sg13g2_inv_1

* BOOST CAPACITOR
xboost boost_top boost_bottom cap_cmim w=26u l=26u   $ 1018 fF, the gate within 15% of VCM + VDD against 160 fF at wcs
cboost_bottom boost_bottom VSS 45f                     $ bottom-plate estimate, plate and wiring as extracted

* RECHARGE
xcharge boost_top GATE VDD boost_top sg13_lv_pmos w=2u l=0.13u ng=1   $ twice the shared cell's, for twice the capacitor
xbottom_reset boost_bottom phase_n VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1   $ as xcharge
xgate_cascode GATE VDD gate_low VSS sg13_lv_nmos w=4u l=0.13u ng=2   $ twice the shared cell's, for the wired gate
xgate_reset gate_low phase_n VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2   $ as xgate_cascode

* BOOST
xtop_switch GATE boost_gate boost_top boost_top sg13_lv_pmos w=4u l=0.13u ng=2   $ twice the shared cell's
xtop_off boost_gate PHASE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1   $ twice the shared cell's, for the wider xtop_switch
xtop_start boost_gate PHASE boost_bottom VSS sg13_lv_nmos w=1u l=0.13u ng=1   $ as xtop_off
xtop_hold boost_gate GATE boost_bottom VSS sg13_lv_nmos w=1u l=0.13u ng=1   $ as xtop_off
xinput VCM GATE boost_bottom VSS sg13_lv_nmos w=2u l=0.13u ng=1   $ lifts twice the capacitor to VCM

.ends core_boost

.subckt core XP XN V1P V1N V2P V2N VREFP VREFM VCM IBIAS PH1 PH2 PQ T1 T2 T3 T4 T5 T6 T7 VDD VSS

* PHASES
xboost1 g1 PH1 VCM VDD VSS core_boost                   $ 25 um of switch gates and their wiring
xboost2 g2 PH2 VCM VDD VSS core_boost                   $ 44 um of switch gates and their wiring
xboostxp gxp PH1 XP VDD VSS boost                       $ one Cc switch of the X branch, lifted from XP
xboostxn gxn PH1 XN VDD VSS boost                       $ as xboostxp, from XN

* SUMMING NETWORK
xbx XP XN wp wn VCM gxp gxn g2 VDD VSS core_branch_x
xba1 b1p1 b1n1 wp wn VCM g1 g2 VDD VSS core_branch
xba2 b1p2 b1n2 wp wn VCM g1 g2 VDD VSS core_branch
xbb b2p b2n wp wn VCM g1 g2 VDD VSS core_branch

xs1p b1p1 g1 V1P VSS sg13_lv_nmos w=2u l=0.13u ng=1   $ 1.5 kohm, tau 0.7 ns on Cs
xs1n b1n1 g1 V1N VSS sg13_lv_nmos w=2u l=0.13u ng=1
xs2p b1p2 g1 V1P VSS sg13_lv_nmos w=2u l=0.13u ng=1
xs2n b1n2 g1 V1N VSS sg13_lv_nmos w=2u l=0.13u ng=1
xs3p b2p g1 V2P VSS sg13_lv_nmos w=2u l=0.13u ng=1
xs3n b2n g1 V2N VSS sg13_lv_nmos w=2u l=0.13u ng=1

xrp wp g1 VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1      $ tau 3 ns on the 1.9 pF of a summing node
xrn wn g1 VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1

* Part of Cp is MIM so that 4Cc - Cp follows the capacitor corner.
xcpp wp VSS cap_cmim w=8.58u l=8.58u                  $ 112 fF, centres the extracted core's gain error over the corners
xcpn wn VSS cap_cmim w=8.58u l=8.58u
cwp wp VSS 72f                                         $ wire estimate, Cs plates, branch channel, seven preamp taps and the extraction's small couplings
cwn wn VSS 79f                                         $ wire estimate, as cwp
cww wp wn 15.3f                                        $ wire estimate, the two summing tracks
cwpg wp g2 3.8f                                        $ wire estimate, summing track beside the boosted gate
cwng wn g2 4.2f                                        $ wire estimate, as cwpg
cwpv wp VCM 3.9f                                       $ wire estimate, summing track beside VCM
cwnv wn VCM 3.2f                                       $ wire estimate, as cwpv
cwg1 g1 VSS 102f                                       $ wire estimate, boosted gate across the four branches
cwg2 g2 VSS 100f                                       $ wire estimate, as cwg1
cwg3 g3 VSS 77f                                        $ wire estimate, reset gate across the seven comparators
cwgxp gxp VSS 22f                                      $ wire estimate, X branch's PH1 gate from its boost cell
cwgxn gxn VSS 18f                                      $ wire estimate, as cwgxp

* REFERENCE LADDER
* 32 units of about 950 ohm, 30 uA from VREFP to VREFM, taps at mid +/- j Vr/32.

xl1 VREFP lu1 VSS rppd w=1u l=3.5u b=0
xl2 lu1 lu2 VSS rppd w=1u l=3.5u b=0
xl3 lu2 lu3 VSS rppd w=1u l=3.5u b=0
xl4 lu3 lu4 VSS rppd w=1u l=3.5u b=0
xl5 lu4 lu5 VSS rppd w=1u l=3.5u b=0
xl6 lu5 lu6 VSS rppd w=1u l=3.5u b=0
xl7 lu6 lu7 VSS rppd w=1u l=3.5u b=0
xl8 lu7 lu8 VSS rppd w=1u l=3.5u b=0
xl9 lu8 lu9 VSS rppd w=1u l=3.5u b=0
xl10 lu9 lu10 VSS rppd w=1u l=3.5u b=0
xl11 lu10 lu11 VSS rppd w=1u l=3.5u b=0
xl12 lu11 lu12 VSS rppd w=1u l=3.5u b=0
xl13 lu12 tp3 VSS rppd w=1u l=3.5u b=0
xl14 tp3 tp2 VSS rppd w=1u l=3.5u b=0
xl15 tp2 tp1 VSS rppd w=1u l=3.5u b=0
xl16 tp1 tm VSS rppd w=1u l=3.5u b=0
xl17 tm tn1 VSS rppd w=1u l=3.5u b=0
xl18 tn1 tn2 VSS rppd w=1u l=3.5u b=0
xl19 tn2 tn3 VSS rppd w=1u l=3.5u b=0
xl20 tn3 ll1 VSS rppd w=1u l=3.5u b=0
xl21 ll1 ll2 VSS rppd w=1u l=3.5u b=0
xl22 ll2 ll3 VSS rppd w=1u l=3.5u b=0
xl23 ll3 ll4 VSS rppd w=1u l=3.5u b=0
xl24 ll4 ll5 VSS rppd w=1u l=3.5u b=0
xl25 ll5 ll6 VSS rppd w=1u l=3.5u b=0
xl26 ll6 ll7 VSS rppd w=1u l=3.5u b=0
xl27 ll7 ll8 VSS rppd w=1u l=3.5u b=0
xl28 ll8 ll9 VSS rppd w=1u l=3.5u b=0
xl29 ll9 ll10 VSS rppd w=1u l=3.5u b=0
xl30 ll10 ll11 VSS rppd w=1u l=3.5u b=0
xl31 ll11 ll12 VSS rppd w=1u l=3.5u b=0
xl32 ll12 VREFM VSS rppd w=1u l=3.5u b=0

* TAP DECOUPLING
xdtp3 tp3 VSS cap_cmim w=25u l=25u                    $ 942 fF
xdtp2 tp2 VSS cap_cmim w=25u l=25u                    $ 942 fF
xdtp1 tp1 VSS cap_cmim w=25u l=25u                    $ 942 fF
xdtm tm VSS cap_cmim w=25u l=25u                    $ 942 fF
xdtn1 tn1 VSS cap_cmim w=25u l=25u                    $ 942 fF
xdtn2 tn2 VSS cap_cmim w=25u l=25u                    $ 942 fF
xdtn3 tn3 VSS cap_cmim w=25u l=25u                    $ 942 fF

* PREAMP BIAS
* IBIAS brings 5 uA into the diode, and the tails copy it at 4.2 times.
xmb IBIAS IBIAS VSS VSS sg13_lv_nmos w=3.75u l=2u ng=1  $ 5 uA, L as the tails
xdnb IBIAS VSS cap_cmim w=10u l=10u

* PREAMPLIFIER RELEASE
* The output reset follows PH2 through a short RC, past the PH2 edge's kick on
* the summing nodes. The preamplifiers settle with a time constant of about
* 2.5 ns and forget the nodes' first nanosecond, so a later release would only
* cut the 4.6 ns from PH2 to PQ at ff_hot.
xrd PH2 ph2_rc VSS rppd w=0.5u l=25u b=0               $ 12.8 kohm
xcd ph2_rc VSS cap_cmim w=5.7u l=5.7u                 $ 50 fF, reset gate through VDD 0.9 ns after PH2 at tt (0.7 ff_hot, 1.4 ss_cold)
xbd rst ph2_rc VDD VSS sg13g2_inv_1                    $ high while the outputs are shorted
xboost3 g3 rst VCM VDD VSS core_boost                  $ seven 2 um reset gates and their wiring

* COMPARATORS
* T1 to T7 are j = -3 to 3, and each compares W' with tap(j) - tap(-j).
xq1 wp wn tn3 tp3 g3 PQ T1 IBIAS VDD VSS core_comparator
xq2 wp wn tn2 tp2 g3 PQ T2 IBIAS VDD VSS core_comparator
xq3 wp wn tn1 tp1 g3 PQ T3 IBIAS VDD VSS core_comparator
xq4 wp wn tm tm g3 PQ T4 IBIAS VDD VSS core_comparator
xq5 wp wn tp1 tn1 g3 PQ T5 IBIAS VDD VSS core_comparator
xq6 wp wn tp2 tn2 g3 PQ T6 IBIAS VDD VSS core_comparator
xq7 wp wn tp3 tn3 g3 PQ T7 IBIAS VDD VSS core_comparator
.ends core
