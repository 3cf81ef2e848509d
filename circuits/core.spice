* PREAMP, LATCH AND SR LATCH
.subckt core_comparator WP WN TP TN PQ T NB VDD VSS
xm1a on WP s1a VSS sg13_lv_nmos w=3u l=1u ng=1       $ WL 3 um2, delvto sigma 2.3 mV, gm/ID 15 at 5 uA (nmos_vds0.6, L 1)
xm1b op WN s1b VSS sg13_lv_nmos w=3u l=1u ng=1
xr1a s1a t1 VSS rppd w=0.5u l=19u b=0                 $ 10 kohm, keeps the linear range past 3D/4 at 10 uA
xr1b s1b t1 VSS rppd w=0.5u l=19u b=0
xm1t t1 NB VSS VSS sg13_lv_nmos w=4u l=4u ng=1        $ 10 uA, twice the bias leg
xm2a op TP s2a VSS sg13_lv_nmos w=3u l=1u ng=1
xm2b on TN s2b VSS sg13_lv_nmos w=3u l=1u ng=1
xr2a s2a t2 VSS rppd w=0.5u l=19u b=0
xr2b s2b t2 VSS rppd w=0.5u l=19u b=0
xm2t t2 NB VSS VSS sg13_lv_nmos w=4u l=4u ng=1
xrla VDD op VSS rppd w=0.5u l=67u b=0                 $ 35 kohm, 0.35 V drop, settles within 3 ns of PH2
xrlb VDD on VSS rppd w=0.5u l=67u b=0

* STRONGARM LATCH
xmt x PQ VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2   $ tail at minimum L (nmos_vds0.2, L 0.13, delay 4 ps)
xmi1 d1 op x VSS sg13_lv_nmos w=4u l=0.5u ng=2        $ WL 2 um2, 2.8 mV per device before the preamp gain
xmi2 d2 on x VSS sg13_lv_nmos w=4u l=0.5u ng=2
xmn1 qn qp d1 VSS sg13_lv_nmos w=2u l=0.13u ng=1   $ regeneration, half the input width
xmn2 qp qn d2 VSS sg13_lv_nmos w=2u l=0.13u ng=1
xmp1 qn qp VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1   $ regeneration, fT 40 GHz (pmos_vds0.2, L 0.13)
xmp2 qp qn VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmr1 qn PQ VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1   $ minimum reset switches
xmr2 qp PQ VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmr3 d1 PQ VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmr4 d2 PQ VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* SR LATCH AND OUTPUT
xs1 q qn qb VDD VSS sg13g2_nand2_1
xs2 qb qp q VDD VSS sg13g2_nand2_1
xo T q VDD VSS sg13g2_buf_1
.ends core_comparator

* TRANSMISSION GATE
.subckt core_tg A B EN ENB VDD VSS wn=4u wp=8u
xn A EN B VSS sg13_lv_nmos w={wn} l=0.13u ng=2
xp A ENB B VDD sg13_lv_pmos w={wp} l=0.13u ng=2
.ends core_tg

* SUMMING BRANCH
* Cs_P and Cc_P share the bottom plate BP, and the Cc top plates cross to the
* opposite input in PH1. PH2 ties both bottom plates to VCM.
.subckt core_branch BP BN WP WN VCM PH1 PH1B PH2 PH2B VDD VSS
xcsp WN BP cap_cmim w=17.0u l=17.0u                   $ Cs 436 fF
xcsn WP BN cap_cmim w=17.0u l=17.0u
xccp cp BP cap_cmim w=4.96u l=4.96u                   $ Cc 37.7 fF, 4Cc sized against Cp
xccn cn BN cap_cmim w=4.96u l=4.96u
cbsp BP VSS 14.2f                $ bottom-plate estimate, 3% of Cs + Cc
cbsn BN VSS 14.2f                $ bottom-plate estimate, 3% of Cs + Cc

xvp BP VCM PH2 PH2B VDD VSS core_tg wn=4u wp=8u       $ settles Cs within 3 ns at ss_cold
xvn BN VCM PH2 PH2B VDD VSS core_tg wn=4u wp=8u
xcp1 cp BN PH1 PH1B VDD VSS core_tg wn=0.5u wp=1u
xcn1 cn BP PH1 PH1B VDD VSS core_tg wn=0.5u wp=1u
xcp2 cp WN PH2 PH2B VDD VSS core_tg wn=0.5u wp=1u
xcn2 cn WP PH2 PH2B VDD VSS core_tg wn=0.5u wp=1u
.ends core_branch

.subckt core XP XN V1P V1N V2P V2N VREFP VREFM VCM PH1 PH2 PQ T1 T2 T3 T4 T5 T6 T7 VDD VSS

* PHASE COMPLEMENTS
xi1 ph1b PH1 VDD VSS sg13g2_inv_4
xi2 ph2b PH2 VDD VSS sg13g2_inv_4

* SUMMING NETWORK
xbx XP XN wp wn VCM PH1 ph1b PH2 ph2b VDD VSS core_branch
xba1 b1p1 b1n1 wp wn VCM PH1 ph1b PH2 ph2b VDD VSS core_branch
xba2 b1p2 b1n2 wp wn VCM PH1 ph1b PH2 ph2b VDD VSS core_branch
xbb b2p b2n wp wn VCM PH1 ph1b PH2 ph2b VDD VSS core_branch

xs1p b1p1 V1P PH1 ph1b VDD VSS core_tg wn=2u wp=4u
xs1n b1n1 V1N PH1 ph1b VDD VSS core_tg wn=2u wp=4u
xs2p b1p2 V1P PH1 ph1b VDD VSS core_tg wn=2u wp=4u
xs2n b1n2 V1N PH1 ph1b VDD VSS core_tg wn=2u wp=4u
xs3p b2p V2P PH1 ph1b VDD VSS core_tg wn=2u wp=4u
xs3n b2n V2N PH1 ph1b VDD VSS core_tg wn=2u wp=4u

xrp wp VCM PH1 ph1b VDD VSS core_tg wn=1u wp=2u
xrn wn VCM PH1 ph1b VDD VSS core_tg wn=1u wp=2u

* Part of Cp is MIM so that 4Cc - Cp follows the capacitor corner.
xcpp wp VSS cap_cmim w=4.85u l=4.85u                    $ 36 fF, trims 4Cc - Cp to about +0.04 Cp
xcpn wn VSS cap_cmim w=4.85u l=4.85u
cwp wp VSS 5f                                          $ wire estimate, seven preamp taps
cwn wn VSS 5f                                          $ wire estimate, seven preamp taps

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
xrb VDD nb VSS rppd w=0.5u l=288u b=0                 $ 150 kohm, 5 uA at tt
xmb nb nb VSS VSS sg13_lv_nmos w=2u l=4u ng=1
xdnb nb VSS cap_cmim w=10u l=10u

* COMPARATORS
* T1 to T7 are j = -3 to 3, and each compares W' with tap(j) - tap(-j).
xq1 wp wn tn3 tp3 PQ T1 nb VDD VSS core_comparator
xq2 wp wn tn2 tp2 PQ T2 nb VDD VSS core_comparator
xq3 wp wn tn1 tp1 PQ T3 nb VDD VSS core_comparator
xq4 wp wn tm tm PQ T4 nb VDD VSS core_comparator
xq5 wp wn tp1 tn1 PQ T5 nb VDD VSS core_comparator
xq6 wp wn tp2 tn2 PQ T6 nb VDD VSS core_comparator
xq7 wp wn tp3 tn3 PQ T7 nb VDD VSS core_comparator
.ends core
