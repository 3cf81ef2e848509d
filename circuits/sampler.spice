.subckt sampler VIN BP1 BP2 BP3 BP4 BP5 BP6 BP7 BP8 XS PH1 PH1B VDD VSS

* SAMPLING SWITCHES
* 2 um at L 0.13 gives about 600 ohm with the boosted gate (nmos_vds0.2,
* 224 uA/um at VGS 1.1 V), so 90 ps into one 150 fF unit.
xsw1 VIN gate BP1 VSS sg13_lv_nmos w=2u l=0.13u ng=2
xsw2 VIN gate BP2 VSS sg13_lv_nmos w=2u l=0.13u ng=2
xsw3 VIN gate BP3 VSS sg13_lv_nmos w=2u l=0.13u ng=2
xsw4 VIN gate BP4 VSS sg13_lv_nmos w=2u l=0.13u ng=2
xsw5 VIN gate BP5 VSS sg13_lv_nmos w=2u l=0.13u ng=2
xsw6 VIN gate BP6 VSS sg13_lv_nmos w=2u l=0.13u ng=2
xsw7 VIN gate BP7 VSS sg13_lv_nmos w=2u l=0.13u ng=2
xsw8 VIN gate BP8 VSS sg13_lv_nmos w=2u l=0.13u ng=2
xsw_x VIN gate XS VSS sg13_lv_nmos w=5u l=0.13u ng=4    $ X branch, about 400 fF

* BOOST CAPACITOR
* 600 fF against about 65 fF of gate and junction load keeps VGS near 0.9 VDD.
xboost boost_top boost_bottom cap_cmim w=20u l=20u   $ 606 fF
cboost_bottom boost_bottom VSS 18f                      $ bottom-plate estimate, 3%

* RECHARGE DURING PH1B
* The PMOS wells sit on boost_top, the highest node, so no junction opens
* when the gate is boosted above VDD.
xcharge boost_top gate VDD boost_top sg13_lv_pmos w=1u l=0.13u ng=1   $ recharges 600 fF in 2 ns (pmos_vds0.2, 26 uA/um at 0.75 V)
xbottom_reset boost_bottom PH1B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1   $ minimum, a whole half cycle to discharge
xgate_cascode gate VDD gate_low VSS sg13_lv_nmos w=1u l=0.13u ng=1   $ splits the boosted gate voltage
xgate_reset gate_low PH1B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1   $ turns the switches off within 0.5 ns (nmos_vds0.2, delay 3.9 ps)

* BOOST DURING PH1
* boost_gate starts low through the PH1 device and is then held at
* boost_bottom by the gate-driven one, so the top PMOS sees VDD at most.
xtop_switch gate boost_gate boost_top boost_top sg13_lv_pmos w=2u l=0.13u ng=2   $ charges the 65 fF gate load in about 0.3 ns
xtop_off boost_gate PH1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1   $ minimum, drives one gate
xtop_start boost_gate PH1 boost_bottom VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ minimum, drives one gate
xtop_hold boost_gate gate boost_bottom VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ minimum, drives one gate
xinput VIN gate boost_bottom VSS sg13_lv_nmos w=1u l=0.13u ng=1   $ lifts the boost capacitor with the input

.ends sampler
