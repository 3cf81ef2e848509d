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
cell, `boost`. The core (summing network, seven comparators and their
ladder) is drawn with a short gdstk script on the kit's PCells, and is DRC
and LVS clean. Its extraction is checked in its own configuration and is
not yet in the modulator's loop, because it makes each long run about half
as slow again (see the simulation time).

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
`.ci/run` on a clean clone (schematic, three corners, three mismatch
samples for test mode), and the extracted core's from
`signoff run signoff/core.toml` in the same run, unless the run column
names a `signoff sim`. Rows that are not met are listed, with their
reasons, in `signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | netlist | run |
|---|---|---|---|---|---|---|
| function_tt, dc_mean (of full scale) | 0.365 to 0.385 | 0.3771 | stopped | 0.3757 | schematic | `modulator` |
| power (mW) | 1.7 at tt | 1.295 | | | schematic | `modulator` |
| startup (cycles) | 20 | 8 | stopped | 9 | schematic | `modulator` |
| in_band_noise (uV rms, estimate) | 18 | 13.89 | 11.61 | 16.99 | schematic | `noise` |
| summing_gain_error (%) | 1.5 | 0.86 | 1.03 | 1.02 | extracted core | `summing` in `signoff/core.toml` |
| summing_gain_error (%) | 1.5 | 1.06 | 1.24 | 0.97 | schematic | `summing` |
| summing_gain_variation (%, stretch) | 0.2 | 1.18 | 1.54 | 1.60 | schematic | `summing` |
| testmode_error (LSB, samples 1, 2, 3) | 0.5 | 0.28, 0.27, 0.17 | stopped, stopped, stopped | 0.28, 0.27, 0.10 | schematic | `testmode` |
| testmode_transitions (samples 1, 2, 3) | 7 | 7, 7, 7 | stopped, stopped, stopped | 7, 7, 7 | schematic | `testmode` |
| ota1_stability (deg) | 60 | 63.9 | 66.2 | 61.4 | schematic | `stability` |
| ota1_cm_stability (deg) | 45 | 104.1 | 102.6 | 109.4 | schematic | `stability` |
| ota2_stability (deg) | 60 | 81.6 | 81.1 | 82.3 | schematic | `stability` |
| ota2_cm_stability (deg) | 45 | 95.5 | 95.2 | 96.3 | schematic | `stability` |
| ota1_output_range (V a side) | 0.18 | 0.252 | 0.203 | 0.206 | schematic | `range` |
| preamp_strobe_gain | 4 | 5.37 | 6.54 | 4.23 | schematic | `comparator` |
| preamp_strobe_gain | 4 | 5.40 | 6.61 | 4.18 | extracted core | `comparator` in `signoff/core.toml` |
| sampler_sfdr (dB, stretch) | 80 | 108.4 | 102.8 | stopped | schematic | `sampler` |
| boost_gate_level (of VDD above VCM) | 0.9 at ss_cold | 0.898 | 0.906 | 0.884 | schematic | `boost` |
| boost_gate_source (of VDD) | 1.0 | 0.906 | 0.916 | 0.892 | schematic | `boost` |
| model_sndr, model_agreement | | not built | | | | |
| logic_bench, logic_reset, flow rows | | not built | | | | |

"Stopped" marks a run that ngspice ended with "timestep too small" (see
the failure notes): the modulator at ss_cold at 3.05 us, test mode at
ss_cold at 22.2, 5.40 and 2.66 us, and the sampler at ff_hot at 9.18 us.
Each stop falls at the same time when the deck is run again, but moves
with any change of the circuit or the settings: before this circuit's
changes to ota1, the comparators and Cc, the ff_hot modulator and ff_hot
test-mode sample 2 stopped and ss_cold sample 1 stopped in the supply
ramp. Every test-mode run that ended is within the limit and finds all
seven transitions; the worst, 0.28 LSB at tt and ff_hot sample 1, is
within the 0.35 LSB aimed at.

The summing row is met by the extracted core and by the schematic at every
corner with no code decided wrong. The schematic reads up to 0.3% above the
extraction with the extracted wiring as its estimates, and the deliberate
part of Cp (100 fF a side) centres the two: the worst case is the schematic
at ss_cold, 1.24%. The modulator's configuration simulates the schematic
until the extracted core fits the time budget of the whole-IP runs. The
planted fault `cc_same_side` (each Cc returned to its own side's input in
PH1) is planted in the drawn core's configuration, where the patched
netlist is drawn and extracted: it reads 39.5, 39.7 and 40.9% with 14 codes
wrong (`signoff sim` of `summing` in `signoff/core.toml` on a patched
copy). In the schematic's configuration the faulted tt run stopped with
"timestep too small" at 4.02 us in the clean-clone run, so the row there
gave no failing figure to catch.

Other block figures from the same runs:

| figure | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| ota1, ota2 DC gain (dB) | 61.2, 54.0 | 62.7, 55.0 | 57.1, 51.7 | `stability` |
| noise terms: sampling, integrating phase, ota1 in band (uV) | 7.25, 10.42, 5.63 | 6.10, 8.57, 4.92 | 8.91, 12.79, 6.75 | `noise` |
| core power with clocks running, IBIAS included, schematic (uW) | 931 | 728 | 1031 | `summing` |
| the same on the extracted core (uW) | 932 | 728 | 1033 | `summing` in `signoff/core.toml` |
| core boosted gates g1, g2 (V) | 1.60, 1.57 | 1.51, 1.49 | 1.68, 1.65 | `summing` |
| largest gate-source voltage on g1, g2 (V) | 1.11, 1.11 | 1.02, 1.02 | 1.19, 1.18 | `summing` |
| ota1 output range a side (V), gain at 0.13 V and peak (dB) | 0.252, 60.4, 61.2 | 0.203, 61.1, 62.7 | 0.206, 56.1, 57.1 | `range` |
| comparators: PQ after PH2, reset released after PH2, decision after PQ (ns) | 5.74, 0.89, 0.25 | 7.90, 1.37, 1.03 | 4.58, 0.67, 0.14 | `comparator` |
| clkgen non-overlap, PQ and PH2D after PH2, PQ width (ns) | 1.80, 6.09, 10.49, 4.93 | 2.52, 8.53, 14.07, 6.37 | 1.46, 4.80, 8.42, 4.00 | `signoff sim` of `clkgen` |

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
give an output difference at PQ over the input of 5.37, 6.54 and 4.23 on
the schematic and 5.40, 6.61 and 4.18 on the extracted core at tt,
ss_cold and ff_hot, for the worst of the seven (`signoff sim` of
`comparator` in each configuration). The reset's boosted gate falls
through VDD 0.89, 1.37 and 0.67 ns after PH2 (1.41, 2.21 and 1.00 ns
extracted), and the latches decide 0.25, 1.03 and 0.14 ns after PQ (0.59,
1.82 and 0.34 ns extracted, against 2 ns aimed at for ss_cold). Every case
decides right on both. At the crossings, ff_hot at 1.08 V reads 3.89 and
ss_bcs decides 4 of the 14 cases wrong (see the crossings).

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
  channel.
- the seven comparators side by side, each as two mirrored halves (the
  devices on ON's side left, those on OP's side right) with the risers of
  the outputs and of the loads' mid-point between the halves. Each
  comparator takes four rows: the pairs with their tails and degeneration,
  the PMOS loads with the NMOS reset, the StrongARM latch with its PMOS and
  the SR latch, and the rhigh loads on top, whose pins face the others.
- the 32 unit rppd of the ladder, with two dummies at each end.
- the seven 1 pF tap capacitors in the row below the ladder, beside the two
  boost capacitors.

The summing nodes, boosted gates, Cc plates and preamplifier outputs keep a
free track on either side of their own, and the guarded nets that rise in
the middle take the lowest tracks of each channel, so no pin's drop reaches
down beside a riser that ends there.

![drawn core](doc/core_layout.png)

| figure | value | run |
|---|---|---|
| size | 433.2 by 308.1 um (1.335e5 um2), against 200 by 200 um aimed at | `make layout` |
| DRC (kit's KLayout deck), LVS | 0 errors, match | `signoff run signoff/core.toml` |
| Cs, Cc, Cp extracted against drawn | 438.94, 94.69 (88.88 in the X branch), 99.71 fF against 436.22, 94.16 (88.32), 99.71 fF in the schematic, within 0.7% | `make extract` |
| wiring on the summing nodes wp, wn | 139.7, 146.6 fF, 15.8 fF of it between them | `make extract` |
| wiring on the boosted gates g1, g2 | 90.6, 90.3 fF | `make extract` |
| wiring on a comparator's outputs OP, ON, latch nodes d1, d2, qp, qn | 17.7, 21.2, 7.8, 8.4, 21.7, 17.8 fF | `make extract` |
| wiring on the reset gate g3 | 77.1 fF | `make extract` |
| summing_gain_error, extracted (tt, ss_cold, ff_hot) | 0.86, 1.03, 1.02% with no code wrong | `signoff sim signoff/core.toml summing` |
| preamp_strobe_gain, extracted (tt, ss_cold, ff_hot) | 5.40, 6.61, 4.18 with every case right | `signoff sim signoff/core.toml comparator` |
| planted fault `tap_via_missing` | caught by LVS | `signoff run signoff/core.toml` |

Cc, the deliberate part of Cp, the boost capacitor and the comparators'
output wire estimates are sized from the extraction. The schematic carries the extracted
wiring of the summing nodes as its estimates, to ground and to the nodes
beside them. The summing bench starts from a supply ramp, because the drawn
core has no operating point at ss_cold. The layout script draws each device
with the schematic's finger count, and the core is larger than aimed at.

## Tools and set-up

The project needs these tools on the machine:

- `signoff`, the project's sign-off command. It runs the benches of
  `signoff/wursa.toml` at the corners and mismatch samples of
  `signoff/wursa.limits.toml` and holds each figure to its row. Its last line
  is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
  that everything still failing is listed in `signoff/pending`.
- ngspice 45 with OSDI and d_cosim (`ivlng`), and Icarus Verilog.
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
| `make testmode`, `make logic-tb` | the test-mode bench at tt, and the averaging logic's own testbench |

`make model` stops with an error until the model exists.

## Simulation time

The whole modulator has 799 MOS devices, 70 rppd resistors and 76 cap_cmim
capacitors. Its time points per clock cycle set the cost of the two long
benches, so we count them on every change of the benches. The long decks
set `xtrtol=5` and KLU (a whole run with `xtrtol=7` stopped nine of the
twelve long runs with "timestep too small", against five at `xtrtol=5`),
and the averaging logic prints every tenth cycle, which `make sim-typ`
shows while it runs.

| run (clean-clone `.ci/run` unless marked) | points a cycle | wall time, one thread, beside the other runs |
|---|---|---|
| `modulator`, tt and ff_hot (221 cycles) | 720, 696 (whole run) | 78, 76 min |
| `testmode`, tt samples 1, 2, 3 (118 cycles) | 674, 679, 675 (whole run) | 42, 43, 40 min |
| `testmode`, ff_hot samples 1, 2, 3 (118 cycles) | 641, 645, 643 (whole run) | 37, 37, 36 min |
| earlier run: `modulator`, tt (221 cycles) | 657 (after settling) | 55 min |
| first circuit: `modulator`, tt, trtol 1 | 886 (after settling) | 51 min |

The points a cycle of the present runs are ngspice's data rows over the
cycles simulated, the supply ramp included; the wall times are of runs that
shared eight cores with eleven others.

About 450 of the 600 points of a modulator cycle fall in the first 10 ns
of PH1 and in the 25 ns from the end of PH1 to PH2D, where the clock edges,
the boost cells, the comparators and the logic's bridges all move. The
quiet parts run at the 2 ns cap of the `.tran` step. Most of the time goes
into evaluating the devices (187 of 206 s in a 4 us cut of the tt
modulator), at about 3.8 Newton iterations a point, and a quarter of the
points are rejected by the truncation error. Neither `xtrtol=7` (8% fewer
points) nor taking the d_cosim instance out changed this much.

Simulator settings do not close the gap. On 3.05 us cuts at tt, xtrtol 7
saved 8% of the Newton iterations, chgtol of 3e-14 22% and `method=trap`
with xtrtol 7 25%, with the same codes, but each of them stopped ss_cold
cuts that the unchanged decks finished (see the failure notes), so the decks
keep their settings.

`.ci/run` on a clean clone took 86 min on eight cores (5176 s), against
the 45 minutes set, with the two configurations side by side. Three of the
twelve long runs stopped early, against five or six before, so more of
them ran whole, and the two modulator corners, each 76 to 78 min beside
the test-mode samples, set the time. That run failed on one check only:
the summing fault, then planted in the schematic's configuration, whose
faulted tt run stopped with "timestep too small" (see the summing row
above); the fault now sits in the drawn core's configuration, and a
clean-clone `signoff run signoff/core.toml` catches it. With the extracted
core in the loop each run would be slower again: a 4 us cut of the tt
modulator took 338 s with the extraction against 221 s on the schematic
(11,267 points against 9,775, and the device evaluation half as long
again, as the drawn transistors carry their junctions), which would put a
modulator corner near 90 minutes. The extraction stays out of the modulator's
configuration until the runs are faster. The budgets in
`signoff/wursa.toml` are 90 min for a modulator corner and 60 min for a
test-mode sample.

## Layout of the project

| folder | contents |
|---|---|
| `circuits/` | one block a file: `sampler`, `dac`, `ota1`, `ota2`, `core`, `clkgen`, the shared `boost` cell and the test-mode `reset_drive` (two boosted gates shared by both integrators), the wrappers `integrator1`, `integrator2` and the top `wursa` |
| `layout/` | the core's gdstk script, its kit and netlist helpers, the MIM area check and the picture |
| `rtl/`, `tb/` | the averaging logic, its testbench and the d_cosim wrapper |
| `benches/` | the ngspice decks of the rows and their post scripts |
| `wursa/` | device tables and the measurement code (raw-file reader, SNDR and SFDR, transition finder, cycle records) |
| `tests/` | pytest tests of the measurement code, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the configurations of the IP and of the drawn core, the locked limits and the pending list |
| `crossings/` | the configurations of the crossings (the blocks' schematics, and the extracted core), outside CI |
| `doc/` | the design review table, the design failures, the crossings and the layout picture |
