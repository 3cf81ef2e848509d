.subckt wursa_reset AP BP AN BN TM_RST PH1 PH2 VCM VDD VSS

* PHASE GATING
* A boosted gate must be refreshed every cycle, so the reset runs as two
* switches, one boosted in each phase, which leaves it open only for the
* non-overlap gaps.
xen1 en1 TM_RST PH1 VDD VSS sg13g2_and2_1
xen2 en2 TM_RST PH2 VDD VSS sg13g2_and2_1
xboost1 gate1 en1 VCM VDD VSS boost
xboost2 gate2 en2 VCM VDD VSS boost

* SWITCHES
xp1 AP gate1 BP VSS sg13_lv_nmos w=4u l=0.13u ng=2   $ about 1 kohm at VGS = VDD, 1.3 ns into Cint1 at wcs
xp2 AP gate2 BP VSS sg13_lv_nmos w=4u l=0.13u ng=2
xn1 AN gate1 BN VSS sg13_lv_nmos w=4u l=0.13u ng=2
xn2 AN gate2 BN VSS sg13_lv_nmos w=4u l=0.13u ng=2

.ends wursa_reset
