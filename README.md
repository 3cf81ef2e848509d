# Wursa

Wursa is a second-order, 3-bit, input-feedforward switched-capacitor
delta-sigma modulator on IHP SG13G2 `sg13_lv` devices at 1.2 V. It digitises
a 20 kHz band at a 5.12 MHz clock (OSR 128) with a 1.6 Vpp differential full
scale, for the motor-current and vibration channels of a drive controller.
The feedforward sum in front of the flash quantizer is passive charge
sharing, made exact by cross-coupled compensation capacitors Cc = Cp/4, as
in "A novel approach to implement summing function for feedforward
delta-sigma AD modulator" (sections 2.1 and 2.2).

Every block is transistors on `sg13_lv`, the data-weighted averaging runs in
the loop as SystemVerilog through d_cosim, and every switch that passes a
level near VCM is an NMOS with its gate boosted to VCM + VDD by one shared
cell, `boost`. The same cell, lifting from XP and XN instead of VCM, gives
the X branch's Cc switches a constant gate-source voltage while they pass
the input in PH1. The core (summing network, seven comparators and their
ladder) is drawn with a short gdstk script on the kit's PCells, and is DRC
and LVS clean. Its extraction is in every run of the IP's configuration
that holds the core, the modulator and test mode among them, and is
checked on its own in the core's configuration.

## Block diagram

```
            PH1 (bottom-plate)          PH2
 VINP/N --> sampler x2 --+--> 8 DAC units (150 fF) --> ota1 + Cint1 (1.2 pF) --> V1 --+
                         |        ^  POS/NEG                                          |
                         |        |                      Cs2 (250 fF) --> ota2 + Cint2 --> V2
                         |        |                                                   |     |
                         +---- X ------------------------------+                      |     |
                                  |                            v                      v     v
                                  |          core: passive sum W' = alpha (X + 2 V1 + V2) / 4
                                  |                with cross-coupled Cc, 7 preamplifier +
                                  |                StrongARM comparators on an rppd ladder
                                  |                            | T1..T7
                                  +---- dwa.sv (d_cosim) <-----+
                                              | D2..D0
 CLK --> clkgen --> PH1 PH1B PH1E PH2 PH2D PQ
```

| top port | use |
|---|---|
| VDD, VSS | supply, 1.08 to 1.32 V |
| VINP, VINN | input, 1.6 Vpp differential full scale about VCM |
| VREFP, VREFM, VCM | 1.0571 V, 0.1429 V and 0.6 V from the bench |
| IBIAS | 10 uA into the IP |
| CLK | 5.12 MHz |
| RST_N | logic reset, low active |
| TM_RST, TM_DACEN | test mode: integrators held in reset, DAC gated |
| D2, D1, D0 | output code k, 0 to 7; y = (2k - 7)/7 |

## Results

The figures below come from the whole `signoff run signoff/wursa.toml` of
`.ci/run` on a clean clone, with the core's Magic extraction in place of
its schematic (three corners, three mismatch samples for test mode), and
the core's own rows from `signoff run signoff/core.toml` in the same run,
unless the run column names another. signoff's tables mark every row of
the IP's configuration "on the schematic", because the other blocks of
each deck are schematics; the core in those decks is the extraction
(`build/signoff/wursa/netlists/core.spice`, "extracted by Magic"). Own
checks are ours, outside the sign-off, and stand only where a run of the
sign-off stopped. Rows that are not met are listed, with their reasons, in
`signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | netlist | run |
|---|---|---|---|---|---|---|
| function_tt, dc_mean (of full scale) | 0.365 to 0.385 | 0.3771 | stopped | 0.3771 | extracted core | `modulator` |
| dc_mean, own checks (of full scale) | 0.365 to 0.385 | | 0.3771 (xtrtol 4), stopped (cshunt 1e-16), stopped (cshunt 1e-17) | | extracted core before the closing ties | `make own-checks` |
| power (mW) | 1.7 at tt | 1.315 | | | extracted core | `modulator` |
| startup (cycles after a 1 us supply ramp) | 20 | 8 | stopped | 9 | extracted core | `modulator` |
| startup, own checks (cycles after a 1 us supply ramp) | 20 | | 7 (xtrtol 4), stopped (cshunt 1e-16), stopped (cshunt 1e-17) | | extracted core before the closing ties | `make own-checks` |
| in_band_noise (uV rms, estimate) | 18 | 13.89 | 11.61 | 16.99 | schematic | `noise` |
| summing_gain_error (%) | 1.5 | 0.24 | 0.73 | 1.02 | extracted core | `summing` |
| summing_gain_error (%) | 1.5 | 0.24 | stopped | 1.01 | extracted core | `summing` in `signoff/core.toml` |
| summing_gain_error, own checks (%) | 1.5 | | 0.67 (cshunt 1e-16), 0.73 (cshunt 1e-17) | | extracted core | `signoff sim` of `summing_cshunt16`, `summing_cshunt17` |
| summing_gain_variation (%, stretch) | 0.2 | 0.12 | 0.14 | **0.22** | extracted core | `summing` |
| testmode_error (LSB, samples 1, 2, 3) | 0.5 | 0.17, 0.21, 0.19 | 0.24, 0.19, 0.16 | 0.17, 0.21, 0.18 | extracted core | `testmode` |
| testmode_transitions (samples 1, 2, 3) | 7 | 7, 7, 7 | 7, 7, 7 | 7, 7, 7 | extracted core | `testmode` |
| ota1_stability (deg) | 60 | 63.9 | 66.2 | 61.4 | schematic | `stability` |
| ota1_cm_stability (deg) | 45 | 104.1 | 102.6 | 109.4 | schematic | `stability` |
| ota2_stability (deg) | 60 | 81.6 | 81.1 | 82.3 | schematic | `stability` |
| ota2_cm_stability (deg) | 45 | 95.5 | 95.2 | 96.3 | schematic | `stability` |
| ota1_output_range (V a side) | 0.18 | 0.252 | 0.203 | 0.206 | schematic | `range` |
| preamp_strobe_gain | 4 | 5.40 | 6.44 | 4.22 | extracted core | `comparator` |
| preamp_strobe_gain | 4 | 5.37 | 6.41 | 4.20 | extracted core | `comparator` in `signoff/core.toml` |
| sampler_sfdr (dB, stretch) | 80 | 108.4 | 102.8 | stopped | schematic | `sampler` |
| boost_gate_level (of VDD above VCM) | 0.9 at ss_cold | 0.898 | 0.906 | 0.884 | schematic | `boost` |
| boost_gate_source (of VDD) | 1.0 | 0.906 | 0.916 | 0.892 | schematic | `boost` |
| model_sndr, model_agreement | | not built | | | | |
| logic_bench, logic_reset, flow rows | | not built | | | | |

"Stopped" marks a run that ngspice ended with "timestep too small" (see
the failure notes): the modulator at ss_cold at 6.961 us, in the 31st cycle
after the supply ramp, the summing bench of the core's configuration at
ss_cold at 17.45 ns, in its supply ramp, and the sampler at ff_hot at
9.18 us (a stretch row). Each stop falls at the same time when the deck is
run again, but moves with any change of the circuit or the settings: the
comparators' closing substrate ties, which changed the extraction only in
VSS wiring, stopped the core's summing run and let test-mode sample 1 at
ss_cold, which had stopped at 0.732 us, run through. The rows that these
runs leave without a figure, `dc_mean` and `startup` of the IP and
`summing_gain_error` of the core, with the core's fault `cc_same_side`
that this row judges, are `tool:` rows in `signoff/pending`. Their own
checks run the same deck with one named setting at ss_cold
(`benches/make_variants.py` writes the variants and their configurations,
`build/variants/own.toml` and `build/variants/own_core.toml`, with the
locked rows' limits; `make own-checks` runs them through `signoff sim`);
they are not signed off.

The core's summing variants with `.options cshunt=1e-16` and
`.options cshunt=1e-17` run through at ss_cold and read 0.67 and 0.73%,
with none of the 20 judged codes wrong (`signoff sim` of each in
`build/variants/own_core.toml`, 9 min each beside the end of an earlier
clean-clone run), where the IP's configuration reads 0.73% from the
signed deck.

The modulator's own checks ran on the drawing before the closing ties,
whose extraction differs from the present one only in VSS wiring, by up to
0.04 fF, and were not run again; the signed ss_cold run stops at the same
6.961 us on both. There the variant with `set xtrtol=4` runs through,
reads a mean of 0.3771 and takes 7 cycles to start (`signoff sim` of
`modulator_xtrtol4`: 74.8 min, 816 points a cycle, its first 38 minutes
beside the test-mode own check; in `make own-checks` beside the
clean-clone run it had not ended within its 110 minutes). The one with
`.options cshunt=1e-16` stops at 22.21 us and the one with
`.options cshunt=1e-17` at 9.513 us (`make own-checks`, beside the
clean-clone run).

The summing row is met by the extracted core at every corner in the IP's
configuration, and at tt and ff_hot in the core's, whose ss_cold run
stops. The bench drives 30 cases, among them each branch alone
down to 0.125 V in all, and takes the gain over every pair of opposite
sign; of its cases it judges the code of the 20 whose W lies at least
0.25 LSB from every threshold, and none of those is decided wrong. The
planted fault `cc_same_side` (each Cc of the V1 and V2 branches returned
to its own side's input in PH1) is planted in the drawn core's
configuration, where the patched netlist is drawn and extracted: in the
clean-clone run its copy reads 138.2, 136.3 and 140.7% at tt, ss_cold and
ff_hot with 6 judged codes wrong, but signoff counts it as catching
nothing, because without the fault the row has no ss_cold figure.

Other block figures from the same runs:

| figure | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| ota1, ota2 DC gain (dB) | 61.2, 54.0 | 62.7, 55.0 | 57.1, 51.7 | `stability` |
| noise terms: sampling, integrating phase, ota1 in band (uV) | 7.25, 10.42, 5.63 | 6.10, 8.57, 4.92 | 8.91, 12.79, 6.75 | `noise` |
| core power with clocks running, IBIAS included, extracted (uW) | 955 | 775 | 1046 | `summing` |
| core boosted gates g1, g2, extracted (V) | 1.59, 1.56 | 1.50, 1.47 | 1.68, 1.63 | `summing` |
| largest gate-source voltage of the switches on g1, on g2, on gxp and gxn, extracted (V) | 1.26, 1.10, 1.17 | 1.17, 1.01, 1.07 | 1.34, 1.17, 1.27 | `summing` |
| ota1 output range a side (V), gain at 0.13 V and peak (dB) | 0.252, 60.4, 61.2 | 0.203, 61.1, 62.7 | 0.206, 56.1, 57.1 | `range` |
| comparators, extracted: PQ after PH2, reset released after PH2, decision after PQ (ns) | 5.96, 1.40, 0.67 | 8.28, 2.19, 2.30 | 4.74, 1.00, 0.37 | `comparator` |
| clkgen non-overlap, PQ and PH2D after PH2, PQ width (ns) | 1.80, 6.09, 10.49, 4.93 | 2.52, 8.53, 14.07, 6.37 | 1.46, 4.80, 8.42, 4.00 | `signoff sim` of `clkgen` |

The largest gate-source voltage on g1, 1.34 V at ff_hot, lies 0.02 V above
that corner's VDD, where the plan keeps a boosted switch at VDD or below.
It comes from the case with V2 alone at 0.5 V, where a Cc switch of the V2
branch passes V2N at 0.35 V under g1 at 1.68 V: the V branches' Cc
switches share g1, lifted from VCM, where the plan gives every Cc cross
switch a constant-VGS drive. `boost_gate_source` bounds a switch passing
VCM only, so no row catches this; see the failure notes.

ota1's output range (`range`: ota1 alone in open loop with its load, the
pair driven differentially about VCM and a follower closing the
common-mode loop) is 0.252, 0.203 and 0.206 V a side at tt, ss_cold and
ff_hot, where the gain stays within 6 dB of its peak. At V1's peak of
0.13 V a side the gain is 60.4, 61.1 and 56.1 dB, within 1.1 dB of each
corner's peak. At ff_hot with 1.08 V (`--at vdd=1.08`, see the crossings)
the range is 0.140 V and the gain at 0.13 V 50.3 dB, short of the 0.25 V a
side the plan aims at there. The wider folding devices that freed this
range cost ota1 phase margin (61.4 deg at ff_hot against 60) and DC gain
(57.1 dB at ff_hot).

The comparators' preamplifiers (`comparator`: the core with the real
clkgen and release, 14 cases 7 mV at W' either side of each threshold)
give an output difference at PQ over the input of 5.40, 6.44 and 4.22 on
the extracted core at tt, ss_cold and ff_hot, for the worst of the seven
(5.37, 6.41 and 4.20 in the core's configuration, whose deck holds no
other block). The reset's boosted gate falls through VDD 1.40, 2.19 and
1.00 ns after PH2, and the latches decide 0.67, 2.30 and 0.37 ns after PQ:
at ss_cold 0.30 ns later than the 2 ns aimed at. Every case decides
right.
The crossings are in `doc/crossings.md`.

The averaging logic's d_cosim delay is the slow library's 4 ns at every
corner (`tb/dwa_cosim.sv`). At ff_hot the unit code then reaches the DAC
after PH2D (PQ 4.6 ns after PH2, the decision 0.1 to 0.4 ns later, the
logic and its bridges about 4.1 ns, PH2D at 8.4 ns), so each unit first
switches with the new pointer and the old level and then settles to its
final state. The charge each unit moves depends on that final state alone,
so this first edge is an artefact of the one delay, costing settling time
only, until the flow gives the delay at each library corner.

The noise figure is an estimate from .noise with the phases held static,
because ngspice has no periodic noise analysis and its devices are silent
in a transient. The sampled noise of each phase is integrated from 10 Hz
to 20 GHz and folded into the band by 1/OSR, and the first OTA's own noise
from 10 Hz to 20 kHz is added at gain 1.

## Drawn core

`make layout` draws `core` from `circuits/core.spice` with the kit's
KLayout PCells, one at a time, in hand-placed rows:

- the four summing branches, with Cs in four units and Cc in two per side,
  common-centroid over two rows with dummies. The lower row is drawn upside
  down, so that both rows and the switches on the summing nodes share one
  channel. The X branch is drawn first, at the left, so that the X plates
  and the gates lifted from them cross no other branch.
- the seven comparators side by side, each as two mirrored halves (the
  devices on ON's side left, those on OP's side right) with the risers of
  the outputs and of the loads' mid-point between the halves. Each
  comparator takes four rows: the pairs with their tails and degeneration,
  the PMOS loads with the NMOS reset, the StrongARM latch with its PMOS and
  the SR latch, and the rhigh loads on top, whose pins face the others.
- the 32 unit rppd of the ladder, with two dummies at each end.
- the seven 1 pF tap capacitors in the row below the ladder, beside the
  capacitors of the five boost cells. The two cells that lift from X are
  drawn first, at the left, so that the release net of the preamplifiers,
  which runs from the third boost cell to the delay right of the ladder,
  passes none of their switches.

The summing nodes, boosted gates, Cc plates and preamplifier outputs keep a
free track on either side of their own, and the guarded nets that rise in
the middle take the lowest tracks of each channel, so no pin's drop reaches
down beside a riser that ends there. VSS takes the last shared track of
each channel, between the shared nets and the local ones.

![drawn core](doc/core_layout.png)

| figure | value | run |
|---|---|---|
| size | 445.3 by 293.6 um (1.307e5 um2), against 200 by 200 um aimed at | `make layout` |
| DRC (kit's KLayout deck), LVS | 0 errors, match | `signoff run signoff/core.toml` |
| Cs, Cc, Cp extracted against drawn | 438.94, 94.69 (95.87 in the X branch), 111.80 fF against 436.22, 94.16 (95.36), 111.80 fF in the schematic, within 0.7% | `make extract` |
| wiring on the summing nodes wp, wn | 127.5, 133.5 fF, 15.3 fF of it between them | `make extract` |
| wiring on the boosted gates g1, g2, and on the X branch's gates gxp, gxn | 107.3, 112.9, 26.7, 22.7 fF | `make extract` |
| wiring on a comparator's outputs OP, ON, latch nodes d1, d2, qp, qn | 17.6, 20.5, 7.8, 8.4, 21.3, 17.4 fF | `make extract` |
| wiring on the reset gate g3 | 82.1 fF | `make extract` |
| couplings from the phases to one side of a pair | PH2 to V1P and V1N none, g1 to XP 5.5 fF (0.24 fF to XN), g2 to the X branch's Cc plates 0.38 and 0.13 fF | `make extract` |
| summing_gain_error, extracted (tt, ss_cold, ff_hot) | 0.24%, stopped, 1.01% with no judged code wrong | `signoff run signoff/core.toml` |
| preamp_strobe_gain, extracted (tt, ss_cold, ff_hot) | 5.37, 6.41, 4.20 with every case right | `signoff run signoff/core.toml` |
| planted faults `tap_via_missing`, `cc_same_side` | caught by LVS; 136.3 to 140.7% in `summing_gain_error`, not counted while that row stops at ss_cold | `signoff run signoff/core.toml` |
| LU.b in true distance | every part of N+ Activ outside NWell within 20 um of a substrate tie; planted `lu_tie_missing` caught | `pytest tests/test_layout.py` |

Cc, the deliberate part of Cp, the boost capacitor and the comparators'
output wire estimates are sized from the extraction. The schematic carries the extracted
wiring of the summing nodes as its estimates, to ground and to the nodes
beside them. The summing bench starts from a supply ramp, because the drawn
core has no operating point at ss_cold. The layout script draws each device
with the schematic's finger count; the comparators' input pairs have one
finger each, because Magic writes every drawn finger as a device and the
whole-IP runs pay for each (see the simulation time). The core is larger
than aimed at. Its shared nets rise and run in the order of their names,
which puts g1 beside XP and leaves the couplings of one side listed in the
table. The one from PH2 to V1N, which moved the mean code by 0.007 to
0.010 of full scale (see the failure notes), is gone since the X branch
lost its inverted phases.

## Tools and set-up

The project needs these tools on the machine:

- `signoff`, the project's sign-off command. It runs the benches of
  `signoff/wursa.toml` at the corners and mismatch samples of
  `signoff/wursa.limits.toml` and holds each figure to its row. Its last line
  is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
  that everything still failing is listed in `signoff/pending`.
- ngspice 45 with OSDI and d_cosim (`ivlng`), and Icarus Verilog.
- `patch`, for the planted faults.
- The IHP SG13G2 kit under `$PDK_ROOT`.
- Python 3 with NumPy, pytest, gdstk and the KLayout module
  (`requirements.txt`), for the measurement code and the core's layout.

Two commands do all the set-up and checking on a fresh machine:

| command | does |
|---|---|
| `make sim-typ` | builds the averaging logic and runs the whole modulator at +0.3 V, 1.2 V and 27 C, then prints the mean output code |
| `make test` | device tables, logic build, pytest, the logic testbench, the pending list, then `signoff run` whole on each configuration in `signoff/`, side by side, each into `build/logs/` and printed at the end |

`.ci/run` installs what is missing and calls `make test`, which draws the
core first. Other targets:

| target | does |
|---|---|
| `make tables` | gm/ID, fT, gm/gds and intrinsic delay of `sg13_lv` into `build/tables/` |
| `make layout` | draws `core` into `build/layout/core.gds`, with its LVS netlist (the schematic less its wire and bottom-plate estimates) |
| `make extract` | extracts the drawn core into `build/extracted/core.spice` and checks each MIM against its drawn area |
| `make crossings` | each block's shortest bench at the crossings of the ranges, outside CI (`doc/crossings.md`) |
| `make own-checks` | the modulator and the core's summing bench (and test mode, where `OWN_TESTMODE_CORNERS` names corners) again with each of their named simulator settings, at the corners where the signed run stopped, outside CI |
| `make testmode`, `make logic-tb` | the test-mode bench at tt, and the averaging logic's own testbench |

`make model` stops with an error until the model exists.

## Simulation time

The whole modulator has 824 MOS devices, 56 rppd and 14 rhigh resistors
and 79 cap_cmim capacitors on the schematic, counted through every
subcircuit of the deck with the standard cells; with the core's extraction
in place it has 875 MOS devices (379 of them in the core), as Magic writes
each drawn finger as its own device. Its time points per clock cycle set
the cost of the two long benches, so we count them on every change of the
benches. The long decks set `xtrtol=5` and KLU (a whole run with
`xtrtol=7` stopped nine of the twelve long runs with "timestep too small",
against five at `xtrtol=5`), and the averaging logic prints every tenth
cycle, which `make sim-typ` shows while it runs.

| run (clean-clone `.ci/run` unless marked) | points a cycle | wall time, one thread, beside the other runs |
|---|---|---|
| `modulator`, tt and ff_hot (221 cycles), extracted core | 733, 712 (whole run) | 78.3, 74.4 min |
| `testmode`, tt samples 1, 2, 3 (105 cycles), extracted core | 706, 708, 704 | 38.9, 38.9, 36.1 min |
| `testmode`, ss_cold samples 1, 2, 3 | 737, 742, 737 | 39.0, 39.2, 38.0 min |
| `testmode`, ff_hot samples 1, 2, 3 | 671, 673, 672 | 31.8, 31.6, 32.6 min |
| earlier run, alone on the machine, with the X branch's transmission gates: `modulator`, tt and ff_hot | 717, 694 | 72.7 min (tt) |

The points a cycle are ngspice's data rows over the cycles simulated, the
supply ramp included; the wall times run from the deck's writing to its
last data row.

About 600 of the 700 points of a modulator cycle fall in two windows of
about 5 and 20 ns: after the rising clock edge (PH2 ending, PH1E and PH1
rising, the boost cells) and from the end of PH1 through PH2, PQ and PH2D
(the comparators, the logic's bridges and the DAC). The quiet parts run at
the 2 ns cap of the `.tran` step. Most of the time goes into evaluating
the devices (177 of 197 s of matrix load in a 3 us cut of the tt modulator
on the schematic core), at about 3.7 Newton iterations a point.

The extraction made each run slower, and we measured why on 3 us cuts of
the tt modulator, three side by side (ngspice `rusage`): the schematic
core took 197 s, the extraction with every drawn finger a device 261 s,
and the extraction with the comparators' input pairs drawn as one finger,
as they are now, 240 s. The coupling capacitors cost nothing measurable
(all 949 couplings under 0.1 fF moved to ground: 257 s against 259 s), and
folding the extraction's fingers back into multi-finger devices, which
took 222 s, changes what PSP simulates (see the failure notes), so it is
not used. Simulator settings do not close the gap either: on 3.05 us cuts
xtrtol 7, chgtol 3e-14 and `method=trap` saved 8 to 25% of the Newton
iterations but each stopped ss_cold cuts that the unchanged decks
finished.

`.ci/run` on a clean clone took 81 min on eight cores (4863 s), alone on
the machine, against the 45 minutes set, with the two configurations side
by side. The tt modulator sets the wall time: it runs 78.3 of them, from
the first minute of the IP's configuration to its end, while the nine
test-mode samples run in two waves beside it and the core's configuration
(27 min: 13 for its rows, 14 for its two faults) and the short benches fit
in between. The clean-clone run of the commit before, with two summing own
checks beside it for about 26 minutes, took 90 min and gave the same
figures. The budgets in `signoff/wursa.toml` are 110 min for a modulator
corner and 60 min for a test-mode sample, 40% over the tt modulator's
78.3 min here.

## Layout of the project

| folder | contents |
|---|---|
| `circuits/` | one block a file: `sampler`, `dac`, `ota1`, `ota2`, `core`, `clkgen`, the shared `boost` cell and the test-mode `reset_drive` (two boosted gates shared by both integrators), the wrappers `integrator1`, `integrator2` and the top `wursa` |
| `layout/` | the core's gdstk script, its kit and netlist helpers, the MIM area check and the picture |
| `rtl/`, `tb/` | the averaging logic, its testbench and the d_cosim wrapper |
| `benches/` | the ngspice decks of the rows, their post scripts, and the generators of the test-mode staircase and of the own checks' variant decks |
| `wursa/` | device tables and the measurement code (raw-file reader, SNDR and SFDR, transition finder, cycle records) |
| `tests/` | pytest tests of the measurement code and the bench generators, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the configurations of the IP and of the drawn core, the locked limits and the pending list |
| `crossings/` | the configuration of the crossings (the blocks' schematics and the extracted core), outside CI |
| `doc/` | the design review table, the design failures, the crossings and the layout picture |
