.include reset.spice
.include integrator1.spice
.include integrator2.spice

.subckt wursa VDD VSS VINP VINN VREFP VREFM VCM IBIAS CLK RST_N TM_RST TM_DACEN D0 D1 D2
* CLOCKS
xclk CLK PH1 PH1B PH1E PH2 PH2D PQ VDD VSS clkgen

* BIAS SPLIT
* IBIAS sinks 10 uA into the diode. Each OTA and the core get 5 uA, sourced into their own diodes.
xnd IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=2u       $ gm/ID 15 at L 2 (nmos_vds0.6), 10 uA
xnm PBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=2u       $ 1:1 copy feeding the PMOS diode
xpd PBIAS PBIAS VDD VDD sg13_lv_pmos w=4u l=2u       $ gm/ID 15 at L 2 (pmos_vds0.6), 10 uA
xpm1 IBIAS1 PBIAS VDD VDD sg13_lv_pmos w=2u l=2u     $ half width, 5 uA to ota1
xpm2 IBIAS2 PBIAS VDD VDD sg13_lv_pmos w=2u l=2u     $ half width, 5 uA to ota2
xpm3 IBIAS3 PBIAS VDD VDD sg13_lv_pmos w=2u l=2u     $ half width, 5 uA to the core

* TEST-MODE RESET
xrst RST1 RST2 TM_RST PH1 PH2 VCM VDD VSS reset_drive

* INTEGRATORS AND CORE
xint1 VINP VINN XP XN V1P V1N VREFP VREFM VCM IBIAS1
+ POS0 POS1 POS2 POS3 POS4 POS5 POS6 POS7 NEG0 NEG1 NEG2 NEG3 NEG4 NEG5 NEG6 NEG7
+ PH1 PH1B PH1E PH2 PH2D RST1 RST2 VDD VSS integrator1
xint2 V1P V1N V2P V2N VCM IBIAS2 PH1 PH2 RST1 RST2 VDD VSS integrator2
xcore XP XN V1P V1N V2P V2N VREFP VREFM VCM IBIAS3 PH1 PH2 PQ T1 T2 T3 T4 T5 T6 T7 VDD VSS core

* AVERAGING LOGIC
* The logic runs in Icarus through d_cosim. Bridges get the edges of a small standard cell.
abridge_in [PH1 RST_N TM_DACEN T7 T6 T5 T4 T3 T2 T1]
+ [d_clk d_rst_n d_dac_en d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1] wursa_bridge_in
adwa [d_clk d_rst_n d_dac_en d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1]
+ [d_p7 d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0 d_n7 d_n6 d_n5 d_n4 d_n3 d_n2 d_n1 d_n0 d_c2 d_c1 d_c0] wursa_dwa
abridge_out [d_p7 d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0 d_n7 d_n6 d_n5 d_n4 d_n3 d_n2 d_n1 d_n0 d_c2 d_c1 d_c0]
+ [POS7 POS6 POS5 POS4 POS3 POS2 POS1 POS0 NEG7 NEG6 NEG5 NEG4 NEG3 NEG2 NEG1 NEG0 D2 D1 D0] wursa_bridge_out
.model wursa_bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model wursa_bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model wursa_dwa d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dwa_cosim"]
.ends wursa
