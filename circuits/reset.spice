.subckt reset_drive GATE1 GATE2 TM_RST PH1 PH2 VCM VDD VSS

* PHASE GATING
* A boosted gate must be refreshed every cycle, so each reset runs as two
* switches, one boosted in each phase, which leaves it open only for the
* non-overlap gaps. Both integrators share these two gates.
xen1 en1 TM_RST PH1 VDD VSS sg13g2_and2_1
xen2 en2 TM_RST PH2 VDD VSS sg13g2_and2_1
xboost1 GATE1 en1 VCM VDD VSS boost
xboost2 GATE2 en2 VCM VDD VSS boost

.ends reset_drive
