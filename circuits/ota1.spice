.subckt ota1 INP INN OUTP OUTN VCM IBIAS PH1 PH2 VDD VSS
xamp INP INN OUTP OUTN cmc vbref IBIAS VDD VSS ota1_amp
xcmfb OUTP OUTN cmc VCM vbref PH1 PH2 VDD VSS ota1_cmfb
.ends ota1

.subckt ota1_amp INP INN OUTP OUTN CMC VBREF IBIAS VDD VSS
* BIAS
xbias IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1          $ 5 uA reference, gm/ID 15 (nmos_vds0.6, L 1)
xpsink pcas IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=2          $ 10 uA into the PMOS bias diode
xpdiode pbias pbias VDD VDD sg13_lv_pmos w=16u l=2u ng=2       $ 1:9 to the top sources, same L
xrp pbias pcas VSS rppd w=0.5u l=50u b=0                      $ 26 kohm, 0.26 V below pbias, 0.25 V across the tops
xnsource ncas pbias VDD VDD sg13_lv_pmos w=16u l=2u ng=2       $ 10 uA into the NMOS bias diode
xrn ncas VBREF VSS rppd w=0.5u l=70u b=0                      $ 36 kohm, 0.37 V above vbref, 0.29 V across the sinks
xndiode VBREF VBREF VSS VSS sg13_lv_nmos w=8u l=4u ng=2        $ 1:4 to the sinks, same L

* INPUT PAIR
xtail tail IBIAS VSS VSS sg13_lv_nmos w=40u l=1u ng=20         $ 100 uA, 20 times the reference
xinp foldn INP tail VSS sg13_lv_nmos w=128u l=1.5u ng=16       $ 50 uA, gm/ID 18.6 (nmos_vds0.6, L 1.5), 1 mS for 80 MHz into 1.5 pF at beta 0.4
xinn foldp INN tail VSS sg13_lv_nmos w=128u l=1.5u ng=16

* FOLDED CASCODE
xtopp foldp pbias VDD VDD sg13_lv_pmos w=144u l=2u ng=18        $ 90 uA at 0.63 uA/um (pmos_vds0.6, L 2), long for flicker
xtopn foldn pbias VDD VDD sg13_lv_pmos w=144u l=2u ng=18
xpcasp OUTP pcas foldp VDD sg13_lv_pmos w=20u l=0.2u ng=4       $ 40 uA, fT 5.5 GHz (pmos_vds0.2, L 0.2) keeps the folding pole high
xpcasn OUTN pcas foldn VDD sg13_lv_pmos w=20u l=0.2u ng=4
xncasp OUTP ncas sinkp VSS sg13_lv_nmos w=10u l=0.2u ng=2       $ 40 uA, gm/gds 12 (nmos_vds0.2, L 0.2)
xncasn OUTN ncas sinkn VSS sg13_lv_nmos w=10u l=0.2u ng=2
xsinkp sinkp CMC VSS VSS sg13_lv_nmos w=32u l=4u ng=8          $ 40 uA at gm/ID 10 (nmos_vds0.6, L 4), long for flicker
xsinkn sinkn CMC VSS VSS sg13_lv_nmos w=32u l=4u ng=8
cwirep OUTP VSS 5f                                             $ wire estimate
cwiren OUTN VSS 5f
.ends ota1_amp

.subckt ota1_cmfb OUTP OUTN CMC VCM VBREF PH1 PH2 VDD VSS
xinv1 ph1b PH1 VDD VSS sg13g2_inv_1
xinv2 ph2b PH2 VDD VSS sg13g2_inv_1

* SENSE CAPACITORS
xsensep CMC OUTP cap_cmim w=8u l=8u                            $ 97 fF, small beside Cint
xsensen CMC OUTN cap_cmim w=8u l=8u
cbotsensep OUTP VSS 3f                                         $ bottom-plate estimate, 3%
cbotsensen OUTN VSS 3f

* REFRESH CAPACITORS
xrefp topp botp cap_cmim w=5.7u l=5.7u                         $ 50 fF, half the sense capacitor
xrefn topn botn cap_cmim w=5.7u l=5.7u
cbotrefp botp VSS 1.5f                                         $ bottom-plate estimate, 3%
cbotrefn botn VSS 1.5f
xs1p OUTP botp PH1 ph1b VDD VSS ota1_gate
xs1n OUTN botn PH1 ph1b VDD VSS ota1_gate
xs2p topp CMC PH1 ph1b VDD VSS ota1_gate
xs2n topn CMC PH1 ph1b VDD VSS ota1_gate
xs3p VCM botp PH2 ph2b VDD VSS ota1_gate
xs3n VCM botn PH2 ph2b VDD VSS ota1_gate
xs4p VBREF topp PH2 ph2b VDD VSS ota1_gate
xs4n VBREF topn PH2 ph2b VDD VSS ota1_gate
.ends ota1_cmfb

.subckt ota1_gate A B EN ENB VDD VSS
xn A EN B VSS sg13_lv_nmos w=1u l=0.13u ng=1                   $ minimum switch, 50 fF loads
xp A ENB B VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends ota1_gate
