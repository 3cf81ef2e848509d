.include boost.spice

.subckt ota2 INP INN OUTP OUTN VCM IBIAS PH1 PH2 VDD VSS
xamp INP INN OUTP OUTN cmc vbref IBIAS VDD VSS ota2_amp
xcmfb OUTP OUTN cmc VCM vbref PH1 PH2 VDD VSS ota2_cmfb
.ends ota2

.subckt ota2_amp INP INN OUTP OUTN CMC VBREF IBIAS VDD VSS
* BIAS
xbias IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1          $ 5 uA reference, gm/ID 15 (nmos_vds0.6, L 1)
xpsink pcas IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1          $ 5 uA into the PMOS bias diode
xpdiode pbias pbias VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1       $ 1:4 to the top sources
xrp pbias pcas VSS rppd w=0.5u l=56u b=0                      $ 29 kohm, 0.15 V below pbias for the cascodes
xnsource ncas pbias VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1       $ 5 uA into the NMOS bias diode
xrn ncas VBREF VSS rppd w=0.5u l=56u b=0                      $ 29 kohm, 0.15 V above vbref
xndiode VBREF VBREF VSS VSS sg13_lv_nmos w=1u l=1u ng=1        $ 1:2 to the sinks

* INPUT PAIR
xtail tail IBIAS VSS VSS sg13_lv_nmos w=8u l=1u ng=4           $ 20 uA, four times the reference
xinp foldn INP tail VSS sg13_lv_nmos w=16u l=0.5u ng=2         $ 10 uA, gm/ID 22.9 (nmos_vds0.6, L 0.5), 0.23 mS for 40 MHz into 0.5 pF
xinn foldp INN tail VSS sg13_lv_nmos w=16u l=0.5u ng=2

* FOLDED CASCODE
xtopp foldp pbias VDD VDD sg13_lv_pmos w=8u l=0.5u ng=4         $ 20 uA, gm/ID 9.3 (pmos_vds0.6, L 0.5)
xtopn foldn pbias VDD VDD sg13_lv_pmos w=8u l=0.5u ng=4
xpcasp OUTP pcas foldp VDD sg13_lv_pmos w=12u l=0.5u ng=2       $ 10 uA, gm/ID 15 and gm/gds 32 (pmos_vds0.2, L 0.5), for 46 dB at ff_hot
xpcasn OUTN pcas foldn VDD sg13_lv_pmos w=12u l=0.5u ng=2
xncasp OUTP ncas sinkp VSS sg13_lv_nmos w=6u l=0.5u ng=1        $ 10 uA, gm/ID 17 (nmos_vds0.2, L 0.5), as long as the pair for gain
xncasn OUTN ncas sinkn VSS sg13_lv_nmos w=6u l=0.5u ng=1
xsinkp sinkp CMC VSS VSS sg13_lv_nmos w=2u l=1u ng=2           $ 10 uA, gm/ID 9.6 (nmos_vds0.6, L 1)
xsinkn sinkn CMC VSS VSS sg13_lv_nmos w=2u l=1u ng=2
cwirep OUTP VSS 5f                                             $ wire estimate
cwiren OUTN VSS 5f
.ends ota2_amp

.subckt ota2_cmfb OUTP OUTN CMC VCM VBREF PH1 PH2 VDD VSS
* GATE DRIVE
xboost1 ph1_gate PH1 VCM VDD VSS boost
xboost2 ph2_gate PH2 VCM VDD VSS boost
xinv1 ph1b PH1 VDD VSS sg13g2_inv_1
xinv2 ph2b PH2 VDD VSS sg13g2_inv_1

* SENSE CAPACITORS
xsensep CMC OUTP cap_cmim w=5u l=5u                            $ 38 fF, small beside Cint2
xsensen CMC OUTN cap_cmim w=5u l=5u
cbotsensep OUTP VSS 1f                                         $ bottom-plate estimate, 3%
cbotsensen OUTN VSS 1f

* REFRESH CAPACITORS
xrefp topp botp cap_cmim w=3.6u l=3.6u                         $ 20 fF, half the sense capacitor
xrefn topn botn cap_cmim w=3.6u l=3.6u
cbotrefp botp VSS 0.6f                                         $ bottom-plate estimate, 3%
cbotrefn botn VSS 0.6f

* REFRESH SWITCHES
* As in ota1: boosted gates for the output and VCM switches, and
* transmission gates for the CMC and vbref switches, which pass 0.38 to
* 0.49 V.
xs1p OUTP ph1_gate botp VSS sg13_lv_nmos w=1u l=0.13u ng=1    $ minimum, about 1 kohm at VGS 1.05 V (nmos_vds0.2, L 0.13), 20 fF loads
xs1n OUTN ph1_gate botn VSS sg13_lv_nmos w=1u l=0.13u ng=1
xs2p topp PH1 CMC VSS sg13_lv_nmos w=1u l=0.13u ng=1           $ minimum, about 9 kohm at VGS 0.6 V (nmos_vds0.2, L 0.13)
xs2p_p topp ph1b CMC VDD sg13_lv_pmos w=2u l=0.13u ng=1         $ as wide as wursa_switch's PMOS, cancels the NMOS channel charge
xs2n topn PH1 CMC VSS sg13_lv_nmos w=1u l=0.13u ng=1
xs2n_p topn ph1b CMC VDD sg13_lv_pmos w=2u l=0.13u ng=1
xs3p VCM ph2_gate botp VSS sg13_lv_nmos w=1u l=0.13u ng=1     $ as xs1p
xs3n VCM ph2_gate botn VSS sg13_lv_nmos w=1u l=0.13u ng=1
xs4p VBREF PH2 topp VSS sg13_lv_nmos w=1u l=0.13u ng=1         $ as xs2p
xs4p_p VBREF ph2b topp VDD sg13_lv_pmos w=2u l=0.13u ng=1       $ as xs2p_p
xs4n VBREF PH2 topn VSS sg13_lv_nmos w=1u l=0.13u ng=1
xs4n_p VBREF ph2b topn VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends ota2_cmfb
