.subckt integrator2 V1P V1N V2P V2N VCM IBIAS PH1 PH2 RST1 RST2 VDD VSS
* SWITCH GATES
* Every switch here passes a level near VCM, where a transmission gate is
* nearly off at ss_cold, so each is an NMOS with its gate boosted to VCM + VDD.
xboost1 gate1 PH1 VCM VDD VSS boost
xboost2 gate2 PH2 VCM VDD VSS boost

* SAMPLING CAPACITORS CS2
xcsp TOPP BOTP cap_cmim w=12.85u l=12.85u   $ 250 fF, gain Cs2/Cint2 = 1
xcsn TOPN BOTN cap_cmim w=12.85u l=12.85u
cbotp BOTP VSS 7.5f                          $ MIM bottom-plate estimate, 3%
cbotn BOTN VSS 7.5f
xs1p V1P gate1 BOTP VSS sg13_lv_nmos w=2u l=0.13u ng=1   $ about 2 kohm at VGS = VDD, 0.5 ns into Cs2
xs1n V1N gate1 BOTN VSS sg13_lv_nmos w=2u l=0.13u ng=1
xs2p BOTP gate2 VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1
xs2n BOTN gate2 VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1
xs3p TOPP gate1 VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1
xs3n TOPN gate1 VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1
xs4p TOPP gate2 SUMP VSS sg13_lv_nmos w=2u l=0.13u ng=1
xs4n TOPN gate2 SUMN VSS sg13_lv_nmos w=2u l=0.13u ng=1

* OTA AND INTEGRATING CAPACITORS
xota SUMN SUMP V2P V2N VCM IBIAS PH1 PH2 VDD VSS ota2
xcip SUMP V2P cap_cmim w=12.85u l=12.85u
xcin SUMN V2N cap_cmim w=12.85u l=12.85u
cintp V2P VSS 7.5f                           $ MIM bottom-plate estimate, 3%
cintn V2N VSS 7.5f
cwirep SUMP VSS 5f                           $ wire load estimate
cwiren SUMN VSS 5f

* TEST-MODE RESET
xrst1p SUMP RST1 V2P VSS sg13_lv_nmos w=4u l=0.13u ng=2   $ as integrator1, 0.3 ns into Cint2
xrst2p SUMP RST2 V2P VSS sg13_lv_nmos w=4u l=0.13u ng=2
xrst1n SUMN RST1 V2N VSS sg13_lv_nmos w=4u l=0.13u ng=2
xrst2n SUMN RST2 V2N VSS sg13_lv_nmos w=4u l=0.13u ng=2
.ends integrator2
