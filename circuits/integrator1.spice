.subckt integrator1 VINP VINN XP XN V1P V1N VREFP VREFM VCM IBIAS
+ POS0 POS1 POS2 POS3 POS4 POS5 POS6 POS7 NEG0 NEG1 NEG2 NEG3 NEG4 NEG5 NEG6 NEG7
+ PH1 PH1B PH1E PH2 PH2D RST1 RST2 VDD VSS
* SAMPLERS AND DAC
xsp VINP BPP1 BPP2 BPP3 BPP4 BPP5 BPP6 BPP7 BPP8 XP PH1 PH1B VDD VSS sampler
xsn VINN BPN1 BPN2 BPN3 BPN4 BPN5 BPN6 BPN7 BPN8 XN PH1 PH1B VDD VSS sampler
xdac BPP1 BPP2 BPP3 BPP4 BPP5 BPP6 BPP7 BPP8 BPN1 BPN2 BPN3 BPN4 BPN5 BPN6 BPN7 BPN8 SUMP SUMN
+ VREFP VREFM VCM POS0 POS1 POS2 POS3 POS4 POS5 POS6 POS7 NEG0 NEG1 NEG2 NEG3 NEG4 NEG5 NEG6 NEG7
+ PH1E PH2 PH2D VDD VSS dac

* OTA AND INTEGRATING CAPACITORS
xota SUMN SUMP V1P V1N VCM IBIAS PH1 PH2 VDD VSS ota1
xcip SUMP V1P cap_cmim w=28.25u l=28.25u   $ 1.2 pF, equal to the eight units, gain 1
xcin SUMN V1N cap_cmim w=28.25u l=28.25u
cintp V1P VSS 36f                           $ MIM bottom-plate estimate, 3%
cintn V1N VSS 36f
cwirep SUMP VSS 10f                         $ wire load estimate
cwiren SUMN VSS 10f

* TEST-MODE RESET
xrst1p SUMP RST1 V1P VSS sg13_lv_nmos w=4u l=0.13u ng=2   $ about 1 kohm at VGS = VDD, 1.3 ns into Cint1 at wcs
xrst2p SUMP RST2 V1P VSS sg13_lv_nmos w=4u l=0.13u ng=2
xrst1n SUMN RST1 V1N VSS sg13_lv_nmos w=4u l=0.13u ng=2
xrst2n SUMN RST2 V1N VSS sg13_lv_nmos w=4u l=0.13u ng=2
.ends integrator1
