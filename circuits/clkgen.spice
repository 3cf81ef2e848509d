.subckt clkgen CLK PH1 PH1B PH1E PH2 PH2D PQ VDD VSS

* INPUT
xclkb clkb CLK VDD VSS sg13g2_inv_1

* PHASE 1
* PH1E leads, PH1 follows it down after the lead delay, and PH1B is taken
* before the PH1 driver so that the bootstrap pull-downs release first.
xph1e_gate ph1e_n clkb ph2_late VDD VSS sg13g2_nor2_1
xph1e_drive PH1E ph1e_n VDD VSS sg13g2_buf_2
xph1_gate PH1B PH1E ph1e_late VDD VSS sg13g2_nor2_2
xph1_drive PH1 PH1B VDD VSS sg13g2_inv_4

* PHASE 2
xph2_gate ph2_n CLK ph1_late VDD VSS sg13g2_nor2_1
xph2_drive PH2 ph2_n VDD VSS sg13g2_buf_4

* STROBE AND DAC PHASES
* PQ ends when PH2D rises, and the SR latches hold the code. The latches then
* rest in reset whenever the clock stops, high or low, and through the supply
* ramp, instead of resolving from balance together as VDD rises.
xpq_start pq_n PH2 pq_late VDD VSS sg13g2_nand2_1
xpq_gate PQ pq_n PH2D VDD VSS sg13g2_nor2_2
xph2d_gate PH2D PH2 ph2d_late VDD VSS sg13g2_and2_1

* DELAYS
* Each delay is one rppd into one cap_cmim, read by the next gate at about
* VDD/2. rppd is about 261 ohm/sq with its heads (0.5 um wide).
xr_gap1 PH2 ph2_late VSS rppd w=0.5u l=43u b=0        $ 22.6 kohm, non-overlap into PH1
xc_gap1 ph2_late VSS cap_cmim w=8u l=8u                  $ 97 fF
xr_gap2 PH1 ph1_late VSS rppd w=0.5u l=43u b=0        $ 22.6 kohm, non-overlap into PH2
xc_gap2 ph1_late VSS cap_cmim w=8u l=8u                  $ 97 fF
xr_lead PH1E ph1e_late VSS rppd w=0.5u l=3u b=0       $ 1.6 kohm, PH1E lead
xc_lead ph1e_late VSS cap_cmim w=8u l=8u                 $ 97 fF
xr_pq PH2 pq_late VSS rppd w=0.5u l=80u b=0           $ 42 kohm, strobe delay: the preamplifiers get 3 ns at ff_hot
xc_pq pq_late VSS cap_cmim w=10u l=10u                   $ 152 fF
xr_ph2d PH2 ph2d_late VSS rppd w=0.5u l=122u b=0      $ 64 kohm, DAC phase delay
xc_ph2d ph2d_late VSS cap_cmim w=11.5u l=11.5u           $ 199 fF

.ends clkgen
