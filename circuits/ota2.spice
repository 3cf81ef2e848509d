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
xpcasp OUTP pcas foldp VDD sg13_lv_pmos w=6u l=0.2u ng=2        $ 10 uA, fT 3.9 GHz (pmos_vds0.2, L 0.2)
xpcasn OUTN pcas foldn VDD sg13_lv_pmos w=6u l=0.2u ng=2
xncasp OUTP ncas sinkp VSS sg13_lv_nmos w=3u l=0.2u ng=1        $ 10 uA, gm/gds 12 (nmos_vds0.2, L 0.2)
xncasn OUTN ncas sinkn VSS sg13_lv_nmos w=3u l=0.2u ng=1
xsinkp sinkp CMC VSS VSS sg13_lv_nmos w=2u l=1u ng=2           $ 10 uA, gm/ID 9.6 (nmos_vds0.6, L 1)
xsinkn sinkn CMC VSS VSS sg13_lv_nmos w=2u l=1u ng=2
cwirep OUTP VSS 5f                                             $ wire estimate
cwiren OUTN VSS 5f
.ends ota2_amp

.subckt ota2_cmfb OUTP OUTN CMC VCM VBREF PH1 PH2 VDD VSS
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
xs1p OUTP botp PH1 ph1b VDD VSS ota2_gate
xs1n OUTN botn PH1 ph1b VDD VSS ota2_gate
xs2p topp CMC PH1 ph1b VDD VSS ota2_gate
xs2n topn CMC PH1 ph1b VDD VSS ota2_gate
xs3p VCM botp PH2 ph2b VDD VSS ota2_gate
xs3n VCM botn PH2 ph2b VDD VSS ota2_gate
xs4p VBREF topp PH2 ph2b VDD VSS ota2_gate
xs4n VBREF topn PH2 ph2b VDD VSS ota2_gate
.ends ota2_cmfb

.subckt ota2_gate A B EN ENB VDD VSS
xn A EN B VSS sg13_lv_nmos w=1u l=0.13u ng=1                   $ minimum switch, 20 fF loads
xp A ENB B VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends ota2_gate
