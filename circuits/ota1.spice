.include boost.spice

.subckt ota1 INP INN OUTP OUTN VCM IBIAS PH1 PH2 VDD VSS
xamp INP INN OUTP OUTN cmc vbref IBIAS VDD VSS ota1_amp
xcmfb OUTP OUTN cmc VCM vbref PH1 PH2 VDD VSS ota1_cmfb
.ends ota1

.subckt ota1_amp INP INN OUTP OUTN CMC VBREF IBIAS VDD VSS
* BIAS
xbias IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1          $ 5 uA reference, gm/ID 15 (nmos_vds0.6, L 1)
xpsink pcas IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=2          $ 10 uA into the PMOS bias diode
xpdiode pbias pbias VDD VDD sg13_lv_pmos w=35u l=4u ng=2       $ 1:5.5 to the top sources, same L
xrp pbias pcas VSS rppd w=0.5u l=26u b=0                      $ 13.5 kohm, 0.135 V below pbias
xnsource ncas pbias VDD VDD sg13_lv_pmos w=35u l=4u ng=2       $ as xpdiode, 10 uA into the NMOS bias diode
xrn ncas VBREF VSS rppd w=0.5u l=36u b=0                      $ 18.8 kohm, 0.19 V above vbref
xndiode VBREF VBREF VSS VSS sg13_lv_nmos w=7.7u l=4u ng=1       $ 1:1.6 to the sinks, same L, the extra 0.1 cancels the systematic common-mode offset

* INPUT PAIR
* Short and at high gm/ID to keep the gate capacitance at the summing node
* small, which raises the feedback factor to about 0.43.
xtail tail IBIAS VSS VSS sg13_lv_nmos w=32u l=1u ng=16         $ 80 uA, 16 times the reference
xinp foldn INP tail VSS sg13_lv_nmos w=128u l=0.5u ng=16       $ 40 uA at 0.31 uA/um, gm/ID 25 (nmos_vds0.6, L 0.5), 1 mS for 80 MHz into 1.5 pF
xinn foldp INN tail VSS sg13_lv_nmos w=128u l=0.5u ng=16

* FOLDED CASCODE
* The top sources and sinks carry little more than the input current, so
* their thermal noise stays below the input pair's. They run at gm/ID near 10,
* not lower, to leave the cascodes 0.18 V of output swing a side at ff_hot.
xtopp foldp pbias VDD VDD sg13_lv_pmos w=192u l=4u ng=16       $ 60 uA at 0.31 uA/um, gm/ID 10 and 0.19 V across it (tt), long for flicker
xtopn foldn pbias VDD VDD sg13_lv_pmos w=192u l=4u ng=16
xpcasp OUTP pcas foldp VDD sg13_lv_pmos w=36u l=0.5u ng=2       $ 20 uA, gm/ID 17 and gm/gds 40 (pmos_vds0.2, L 0.5)
xpcasn OUTN pcas foldn VDD sg13_lv_pmos w=36u l=0.5u ng=2
xncasp OUTP ncas sinkp VSS sg13_lv_nmos w=8u l=1u ng=1          $ 20 uA, gm/ID 14 and gm/gds 20 (nmos_vds0.2, L 1)
xncasn OUTN ncas sinkn VSS sg13_lv_nmos w=8u l=1u ng=1
xsinkp sinkp CMC VSS VSS sg13_lv_nmos w=12.5u l=4u ng=1        $ 20 uA at 1.6 uA/um, gm/ID 9.4 and 0.21 V across it (tt)
xsinkn sinkn CMC VSS VSS sg13_lv_nmos w=12.5u l=4u ng=1
cwirep OUTP VSS 5f                                             $ wire estimate
cwiren OUTN VSS 5f
.ends ota1_amp

.subckt ota1_cmfb OUTP OUTN CMC VCM VBREF PH1 PH2 VDD VSS
* GATE DRIVE
xboost1 ph1_gate PH1 VCM VDD VSS boost
xboost2 ph2_gate PH2 VCM VDD VSS boost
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

* REFRESH SWITCHES
* The output and VCM switches pass mid-rail levels and take the boosted
* gates. The CMC and vbref switches pass 0.43 to 0.47 V, where VDD on the
* NMOS gate is enough, and a boosted gate would put 1.5 V across the oxide
* at ff_hot. Their PMOS halves only cancel the NMOS channel charge, which
* otherwise lifts the output common mode by 20 to 40 mV.
xs1p OUTP ph1_gate botp VSS sg13_lv_nmos w=1u l=0.13u ng=1    $ about 1 kohm at VGS 1.05 V (nmos_vds0.2, L 0.13), 50 fF loads
xs1n OUTN ph1_gate botn VSS sg13_lv_nmos w=1u l=0.13u ng=1
xs2p topp PH1 CMC VSS sg13_lv_nmos w=1u l=0.13u ng=1           $ about 9 kohm at VGS 0.6 V (nmos_vds0.2, L 0.13), 2 ns into 50 fF
xs2p_p topp ph1b CMC VDD sg13_lv_pmos w=2u l=0.13u ng=1         $ as wide as wursa_switch's PMOS, cancels the NMOS channel charge
xs2n topn PH1 CMC VSS sg13_lv_nmos w=1u l=0.13u ng=1
xs2n_p topn ph1b CMC VDD sg13_lv_pmos w=2u l=0.13u ng=1
xs3p VCM ph2_gate botp VSS sg13_lv_nmos w=1u l=0.13u ng=1     $ as xs1p
xs3n VCM ph2_gate botn VSS sg13_lv_nmos w=1u l=0.13u ng=1
xs4p VBREF PH2 topp VSS sg13_lv_nmos w=1u l=0.13u ng=1         $ as xs2p
xs4p_p VBREF ph2b topp VDD sg13_lv_pmos w=2u l=0.13u ng=1       $ as xs2p_p
xs4n VBREF PH2 topn VSS sg13_lv_nmos w=1u l=0.13u ng=1
xs4n_p VBREF ph2b topn VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends ota1_cmfb
