.include switch.spice

.subckt integrator2 V1P V1N V2P V2N VCM IBIAS PH1 PH1B PH2 TM_RST VDD VSS
* PHASE COMPLEMENTS
xph2b PH2B PH2 VDD VSS sg13g2_inv_1
xrstb TM_RSTB TM_RST VDD VSS sg13g2_inv_1

* SAMPLING CAPACITORS CS2
xcsp TOPP BOTP cap_cmim w=12.85u l=12.85u   $ 250 fF, gain Cs2/Cint2 = 1
xcsn TOPN BOTN cap_cmim w=12.85u l=12.85u
cbotp BOTP VSS 7.5f                          $ MIM bottom-plate estimate, 3%
cbotn BOTN VSS 7.5f
xs1p V1P BOTP PH1 PH1B VDD VSS wursa_switch
xs1n V1N BOTN PH1 PH1B VDD VSS wursa_switch
xs2p BOTP VCM PH2 PH2B VDD VSS wursa_switch
xs2n BOTN VCM PH2 PH2B VDD VSS wursa_switch
xs3p TOPP VCM PH1 PH1B VDD VSS wursa_switch
xs3n TOPN VCM PH1 PH1B VDD VSS wursa_switch
xs4p TOPP SUMP PH2 PH2B VDD VSS wursa_switch
xs4n TOPN SUMN PH2 PH2B VDD VSS wursa_switch

* OTA AND INTEGRATING CAPACITORS
xota SUMN SUMP V2P V2N VCM IBIAS PH1 PH2 VDD VSS ota2
xcip SUMP V2P cap_cmim w=12.85u l=12.85u
xcin SUMN V2N cap_cmim w=12.85u l=12.85u
cintp V2P VSS 7.5f                           $ MIM bottom-plate estimate, 3%
cintn V2N VSS 7.5f
cwirep SUMP VSS 5f                           $ wire load estimate
cwiren SUMN VSS 5f

* TEST-MODE RESET
xrstp SUMP V2P TM_RST TM_RSTB VDD VSS wursa_switch
xrstn SUMN V2N TM_RST TM_RSTB VDD VSS wursa_switch
.ends integrator2
