# Design failures

Each entry is a failure met while building the circuit, with its cause and
the fix. Figures are from the schematic unless an entry says the extracted
core, and each entry names the bench that gave them (`signoff sim` at tt,
or the whole `signoff run` for the corner entries).

## PMOS input pair of ota1 out of headroom

- Seen: with a PMOS input pair the first OTA's tail left the pair in the
  linear region at ss_cold and 1.08 V, with the inputs near VCM = 0.6 V.
- Cause: |VTH| of sg13_lv_pmos at -40 C plus the tail's saturation voltage
  is more than VDD - VCM at the low supply.
- Fix: an NMOS input pair (128/1.5 um a side), folded into PMOS sources.
  Its flicker noise is held by area, and the folding sources are made long
  (see below).

## Flicker noise of the folding sources

- Seen: `noise` read 52 uV against 18 uV. The first OTA's own noise from
  10 Hz to 20 kHz was 21 uV, and a per-device .noise breakdown of ota1 alone
at 10 Hz (a side run in ngspice, not kept as a bench) put the
  PMOS top sources (36/0.5 um) first and the NMOS sinks (8/1 um) second,
  ahead of the 192 um2 input devices.
- Cause: short current sources at gm/ID near 10 carry as much gm as the
  input pair, and their flicker noise scales with 1/(W L).
- Fix: top sources 144/2 um, sinks 32/4 um, with the bias diodes at the
  same L. The OTA's in-band noise fell to 7.2 uV and the estimate to 17.0 uV.

## Folding sources pushed into the linear region

- Seen: after the longer sources the output common mode settled at 0.67 V
  in the transient instead of 0.60 V.
- Cause: the cascode gates were 0.15 V from the source gates, which left
  0.16 V across the 2 um top sources, below their saturation voltage, so
  their current no longer matched the sinks.
- Fix: rppd drops of 0.26 V (PMOS cascodes) and 0.37 V (NMOS cascodes).

## Gate current on the 1 Gohm bias paths

- Seen: in `noise` the first OTA's output common mode sat 110 mV off its
  transient value, and its in-band noise rose at 10 Hz from gate shot noise.
  In `stability` the CMFB bisection window of 20 mV no longer reached the
  operating point after the sinks grew.
- Cause: the gate current of the large input pair and sinks drops 100 mV
  or more across 1 Gohm.
- Fix: the noise bench ties the OTA inputs and CMFB nodes through
  noiseless 1 Mohm paths (the rest keep 1 Gohm), and the stability bench
  searches 200 mV either side.

## Stability bench operating point at the corners

- Seen: the first whole `signoff run` gave no phase margin at ss_cold and
  ff_hot. The DC operating point under the .ac runs put the first OTA's
  outputs at 1.01 V (ss_cold) and 0.21 V (ff_hot) against 0.60 V in the
  transient.
- Cause: the bisection on the CMFB source searched 200 mV around the
  transient value on a 1 Gohm path, and the gate current at 125 C moves the
  node further than that. At ss_cold the search converged on the wrong side.
- Fix: the inputs take 10 Mohm to their transient values, and each CMFB
  node first follows vbref plus the output common mode less VCM through
  1 Mohm, as the switched-capacitor CMFB does, then is held at that level.
  The margins now read 80, 107, 86 and 94 deg at ss_cold.

## Mid-rail switches of the core at ss_cold (open)

- Seen: at ss_cold the summing bench read alpha 32% off and 10 of 17 codes
  wrong, against 0.22% at tt.
- Cause: the core's transmission gates pass levels near VCM = 0.6 V. At
  1.08 V and -40 C the NMOS half is off and the PMOS half is weak, so the
  Cs bottom plates and the summing nodes do not settle before PQ.
- Fix: not made yet. The DAC's top-plate switches already use an NMOS gate
  boosted to VCM + VDD for the same reason, and the core's VCM, V1 and V2
  switches are to get the same drive.

## Test-mode transitions at ss_cold (open)

- Seen: sample 3 at ss_cold put the j = -3 transition 0.97 LSB high.
  The three tt samples stay within 0.28 to 0.40 LSB.
- Cause: not established. The summing network of the same core does not
  settle at ss_cold (above), which alone moves the transitions.
- Fix: rerun after the switch fix before changing the comparators.

## In-band noise at ff_hot (open)

- Seen: 21.8 uV at ff_hot against 18 uV (13.7 uV at ss_cold, 17.0 uV at tt).
- Cause: the integrating-phase term is 17.7 uV. It holds the thermal noise
  of the first OTA, whose PMOS top sources carry as much gm as the input
  pair, and the kT/C of the units, both higher at 125 C with bcs capacitors.
- Fix: not made yet. The top sources can run at lower gm/ID for the same
  current, and chopping stays the fallback for flicker.

## Slow comparator preamplifiers

- Seen: the summing bench read the wrong code in 5 of 17 cases, all at
  W = +-0.5 V, 10.7 mV beyond the j = +-2 thresholds at the comparators.
- Cause: the preamplifier output (70 kohm rppd loads) settled with a time
  constant of 1.1 ns and had moved only 60% of the way from its PH1 level
  when PQ fired 4 ns into PH2.
- Fix: loads of 35 kohm with twice the tail current and half the
  degeneration, so the gain stays near 1.3 and the output settles within
  3 ns. The deliberate cap_cmim part of Cp went from 50 to 36 fF to keep
  alpha, because the faster pair loads the summing node more.

## First modulator run out of time

- Seen: the first typical `modulator` run had not finished after its
  60 min budget, and the test-mode samples took 34 min each.
- Cause: the `.tran` step of 0.2 ns also capped the time step, so each
  cycle took about 1,500 points at 12 to 15 ms each.
- Fix: a 2 ns step, which left 886 points a cycle and the same decisions.
  The budgets are 90 min for a modulator corner and 60 min for a test-mode
  sample (see the README).

## Power measures lost to the save list

- Seen: the supply and reference `.meas` lines of `modulator` failed, and
  ngspice then started the transient a second time.
- Cause: the control block saved only the nodes of the output file, so the
  source currents did not exist when the measures ran.
- Fix: the source branches and IBIAS are saved too, and the control block
  ends with `quit`.

## Averaging logic bench reset

- Seen: the first DWA testbench read unknown outputs after reset.
- Cause: `rst_n` started low at time 0, so no falling edge ever fired the
  asynchronous reset, and the pointer stayed unknown until a clock edge.
- Fix: the bench clocks once while reset is low. In the modulator the clock
  runs for two cycles before RST_N rises, which does the same.

## Post scripts could not import the measurement code

- Seen: every test-mode run ended with `No module named 'wursa'`.
- Cause: `python3 benches/x.py` puts `benches/` first on the module path,
  not the project root.
- Fix: the benches' scripts run as `python3 -m benches.x` from the root.

## Supply ramp stalls with the analog trtol restored

- Seen: a 36-cycle cut of `modulator` at ss_cold with `set xtrtol=7` and
  KLU stopped with "timestep too small" at 2.09 us, in the fifth cycle,
  about 17 ns into PH2 when the DAC bottom plates switch.
- Cause: not found. The same cut with `xtrtol=5` ran through, and without
  KLU it stopped earlier with "time reversal" in the Icarus shim at 0.69 us.
- Fix: the modulator and test-mode decks set `xtrtol=5` with KLU.

## First OTA noise with a longer input pair

- Seen: with a 128/1 um input pair the integrating-phase term rose from
  10.5 to 11.9 uV at ff_hot and the in-band term did not move (`noise`,
  schematic).
- Cause: the folding sources' flicker dominates the in-band term, and the
  longer pair only adds gate capacitance.
- Fix: the input pair is back at L 0.5 um and the folding sources are
  88/4 um at gm/ID 7.3.

## CMFB charge injection with NMOS-only switches

- Seen: with NMOS-only switches on CMC and vbref the OTA output common mode
  rose by 17 to 44 mV (`stability` transient, three corners).
- Cause: the NMOS channel charge lands on the 50 fF refresh capacitors.
- Fix: those two switches pass 0.43 to 0.47 V, so they keep a plain VDD
  gate with their PMOS half, which cancels the injection, and ota1's sink
  ratio is 1.6.

## Boosted gates in the operating point

- Seen: at 125 C the boosted CMFB gates fell 0.6 V on their 1 Gohm paths in
  `.op`, and a 1 Mohm hold left on during the transient drained the boost
  capacitor.
- Cause: junction leakage of the boost cell at ff_hot.
- Fix: the noise and stability benches close 1 Mohm paths only after the
  transient.

## Stability bench common mode

- Seen: gate current through the 1 Mohm CMC pin moved ota1's output common
  mode by 120 mV at ff_hot.
- Fix: one correction step from the transient, which leaves 2.2 mV
  (`op_cm_error_mv`).

## Sampler bench stall at ss_cold

- Seen: with `uic` and a 20 ns supply ramp `sampler` stopped with
  "timestep too small" at 3.71 us (node vrefp).
- Fix: a 100 ns supply ramp.

## Preamplifier outputs clipped in PH1

- Seen: with a gain of 4 the outer comparators' preamplifier outputs, about
  0.8 V in PH1, did not settle before PQ (`summing`, schematic).
- Fix: a PMOS shorts each preamplifier's outputs while PH2 is low.

## Preamplifier gain near 1

- Seen: the first sizing of the new preamplifier gave a gain of about 1.
- Cause: the PMOS load sources drew more than the tails supplied, so they
  sat in triode.
- Fix: mirror ratios of 1.75 for the loads and 1.4 for the tails.

## Summing gain after the new comparators

- Seen: alpha fell to 0.97, and the X branch read about 1.3% higher than
  the V1 and V2 branches (`summing`, schematic).
- Cause: the larger comparator inputs raised Cp, and the X branch's
  transmission gates put more junction on its Cc plates.
- Fix: Cc of 60.4 fF, the deliberate Cp MIM cut to 7.6 fF, and 1.5 um Cc
  switches in the V1 and V2 branches.

## Summing bench stalls at ss_cold

- Seen: the operating point failed with the default solver, and the
  transient then stopped at strobe edges ("trouble with node vrefp").
- Fix: KLU, a 0.5 ns `.tran` step and 10 pF on the bench's reference and
  VCM sources, each with its reason in the deck. itl4 did not help.

## Comparator levels read as failed measures

- Seen: on the extracted core the summing bench stopped with "measure
  failed" although every strobe was found.
- Cause: a low comparator output of about -30 nV fell below the deck's
  sentinel of -1 V test (`level < 0`).
- Fix: the sentinel is 1e30 and the test `level > 1e29`.

## Noise bench lost the test-mode reset

- Seen: every `noise` run stopped with "unknown subckt ... wursa_reset".
- Cause: the reset cell's include moved from the integrators to the top
  cell, and the noise bench includes only `integrator1`.
- Fix: the noise bench includes the reset cell itself.

## Narrow top-plate tab on the smallest MIM

- Seen: KLayout's deck reported eight TM1.a errors at the two 2.2 um Cp
  capacitors after Cp was cut from 3.6 um.
- Cause: the PCell's TopMetal1 plate of a 2.2 um capacitor is 1.26 um wide,
  narrower than TM1.a's 1.64 um, and the tab left a sliver beside it.
- Fix: a plate narrower than 1.84 um is covered whole by its tab.

## Layout first cuts

- Seen, in order: the kit's PCells did not load (`No module named 'cni'`),
  some top plates floated, NBL.a from the n-well tie PCell, about 1,600
  errors on folded resistors (pSD.b, EXTB.b/c, Sal.b), M1.d, M3.d, LU.a and
  LU.b, and LVS opens on single-segment 0.5 um resistors.
- Fix, in order: the PCell API's python folder on the path, the top-plate
  tab moved inward over the plate, no buried layer in the tie, resistor
  segments w + 0.9 um apart, 0.31 um pads, risers of at least 1 um and a
  tie every 14 um, and an even number of resistor segments.

## Substrate ties of the preamplifier tails

- Seen: with LU.b read in true distance, the far top corner of the last
  comparator's xm1tb lay 20.1 um from the nearest substrate tie, against
  20 um. The kit's deck passed it, because it grows the ties in octagon
  steps and keeps every N+ Activ shape that touches the grown ties.
- Cause: a preamplifier half's line of NMOS had its tie only before its
  first device, 1 um tall at the row's foot, and the 15.75 um tails reach
  14.75 um above it. In the other comparators the next one's first tie
  covered the corner.
- Fix: each comparator's OP half ends with a tie, as its ON half starts
  with one; no other device moved. `tests/test_layout.py` reads the rule in
  true distance and catches the planted `lu_tie_missing`.
- After it: the extraction differs only in VSS wiring, by up to 0.04 fF,
  and the ss_cold `summing` run in the core's configuration now stops with
  "timestep too small" at 17.45 ns, in the supply ramp (node vrefp), each
  time it is run. The same bench in the IP's configuration runs through,
  and test-mode sample 1 at ss_cold, which had stopped at 0.732 us, now
  runs through too. The row and the fault `cc_same_side`, which it judges,
  are `tool:` rows; the own checks with `.options cshunt=1e-16` and `1e-17`
  run through.

## Wiring of the drawn summing network

- Seen: the first extracted core read 29.4, 96.3 and 12.3% gain error at
  tt, ss_cold and ff_hot, with 14 codes wrong at each (`summing`, extracted).
- Cause: every shared net rose at the left edge and ran the whole width of
  its rows. The summing nodes carried 130 and 143 fF of wiring against the
  5 fF estimated, and the boosted gates 105 and 160 fF against the 50 fF
  that the boost cell is sized for. g2 also ran beside ph2b across the
  switch row (42 fF), which pulled it down as PH2 rose.
- Fix: the lower capacitor row is drawn upside down, so both rows share one
  channel, and the summing nodes rise in the middle of the branches. The
  boosted gates, inverted phases and X plates keep a free track on either
  side. The core has its own boost cell with twice the capacitor, Cc is
  100 fF, and the schematic carries the extracted wiring as its estimates.

## Cc plate coupling unbalanced the branches

- Seen: the extracted gains of the case pairs spread over 3.1%, against
  0.8% on the schematic.
- Cause: the two Cc plates of a branch rose and ran side by side, 25 fF
  apart (39 fF in the X branch). That coupling adds to its own branch's
  gain, and most in the X branch.
- Fix: a free track beside each Cc plate (5 and 8 fF are left), and the X
  branch's Cc 6 fF below the others. The spread fell to about 0.7%.

## Outer comparators decided before their preamplifiers recovered

- Seen: with the gain within 1%, the extracted core still decided 2 to 7
  cases wrong, all at the j = +-2 and +-3 comparators and 25 to 33 mV beyond
  their thresholds.
- Cause: the preamplifier outputs were released with PH2, while the drawn
  summing nodes settle for another 1 to 2 ns. An outer preamplifier first
  swung toward its tap difference alone (0.15 V at tt) and, with about
  22 fF of output wiring, was still recovering at PQ. The 2 um reset also
  left up to 130 mV from PH1.
- Fix: an 8 um reset, released through a 35 kohm and 50 fF delay and a
  buffer about 1.2 ns after PH2. tt and ff_hot then decide every case.

## Extracted operating point at ss_cold

- Seen: every extracted `summing` run at ss_cold stops before its first
  time step ("Transient op failed, timestep too small"), while the
  schematic finds its operating point by gmin stepping.
- Cause: in the operating point the boosted gate of the phase that is on
  has no DC path, so it floats with its boost capacitor and the Cc plates
  behind its switches. The extracted netlist leaves gmin stepping, source
  stepping and the transient start without a solution. The first drawn core
  got through on the transient start alone.
- Fix: the bench starts from a 20 ns supply ramp with every node at zero
  (`uic`), as the noise and stability benches do. In side runs 10 Gohm from
  every node (`rshunt=1e10`) had found the operating point, but such a shunt
  is an ideal element. The schematic reads the same as from its operating
  point (4.720 against 4.721% at tt), and the extracted core at ss_cold now
  gives a figure (`summing` in `signoff/core.toml`).

## Comparators of the extracted core at ss_cold

- Seen: from the supply ramp the extracted core at ss_cold read 4.50% gain
  error with 14 of 16 codes wrong, the decisions drawn toward mid-scale,
  while tt and ff_hot decided every case (`summing` in `signoff/core.toml`).
- Cause: at ss_cold the preamplifier outputs sat at 0.32 to 0.37 V in the
  extracted core against 0.78 to 0.91 V in the schematic, too low for the
  PMOS reset to conduct and below the StrongARM input pair's threshold. The
  layout script re-fingered each comparator device to its row height, so
  the 10.5 um tails were drawn as one finger where the schematic simulated
  two. One finger carries 7.4 uA a side at ss_cold against 5.6 uA for two,
  and the output level was VDD less 120 kohm times the tails' current less
  the PMOS loads', a difference of two mirrored currents that this 30%
  moved by 0.45 V.
- Tried: an NMOS reset on an inverted copy of the delayed phase beside the
  PMOS left 15 codes wrong at ss_cold and made 5 wrong at ff_hot. X-branch
  gates of 2 and 4 um brought ss_cold to 1.8% but moved tt to 1.8%.
  Drawing the schematic's finger counts made the core 481 um wide and left
  9 and 10 codes wrong at tt and ff_hot.
- Fix: PMOS loads whose gates take the mid-point of the outputs through two
  180 kohm rppd, so the output common mode is VDD less the loads' Vsg
  whatever the tails carry, and the schematic now holds the finger counts
  that are drawn (one-finger tails). The strobe moved from 28 to 42 kohm
  on the PQ delay, 5.8 ns after PH2 at tt (4.5 at ff_hot, 8.1 at ss_cold),
  so the higher-gain preamplifiers have settled when the latches fire.
  The extracted core then read 1.75, 1.95 and 0.74% with no code wrong at
  tt and ss_cold and one at ff_hot (W = -0.11 V decided 4).

## Preamplifier kickback on the summing nodes

- Seen: on the extracted core the sum W' peaked 2 to 3 ns into PH2 and
  then drooped by about 3% (tt case W = 0.8 V: 203.1 mV at 3 ns, 200.3 mV
  at the strobe, 196.8 mV at 15 ns), while the preamplifier outputs swung.
  At ss_cold the droop at the strobe was 3.3%, and the X branch settled
  later than the others, so alpha spread from 0.980 to 1.018 over the
  corners and cases (a side run of `summing` in `signoff/core.toml` with the
  preamplifier nodes saved, not kept).
- Cause: the seven preamplifier input pairs (6/1 um) load W' with their
  gate-drain overlap, so each output swing kicks charge back, and with
  their gate-source capacitance, which the degenerated pair bootstraps by
  an amount that depends on gm and on how hard each pair is driven. The
  X branch's 1 and 2 um transmission gates also settle Cc slowly at ss_cold.
- Fix: input pairs of 3/0.5 um (the same W/L and gm, a quarter of the gate
  area, delvto sigma 3.2 mV), X-branch gates of 2 and 4 um, Cc of 77 fF
  (72 fF in the X branch) and the deliberate Cp MIM raised from 7.6 to
  83 fF, which also makes the device part of Cp a smaller share. The
  extracted core reads 1.16, 0.54 and 0.68% with no code wrong.

## Schematic and extraction disagree on the summing gain

- Seen: with the extracted wiring as its estimates, the schematic reads
  4.7, 4.7 and 3.2% gain error at tt, ss_cold and ff_hot, all high, and
  decides every case, while the extracted core reads 0.94% at tt and 0.72%
  at ff_hot.
- Cause: not found whole. The extraction's 133 and 139 fF on the summing
  nodes hold 69.7 and 67.5 fF to ground and 14.7 fF between them, which the
  estimates cwp, cwn and cww (70, 68 and 15 fF) already carry. The other
  49 fF a side couple to nodes that move: each branch's own Cs bottom plate
  (3.3 to 3.9 fF, adding to Cs), the Cc plates, the seven preamplifier
  sources (1.4 fF each) and the boosted gate g2 (3.1 fF on wp, 5.3 fF on
  wn). Each Cc top plate also couples 4.1 fF to its own bottom plate and
  4.7 fF to the other. With all of the 118 and 124 fF to ground a side run
  of the schematic at tt read 2.57% instead of 4.72%, still high; the
  drawn one-finger tails (see above) also differ.
- Tried: with the present layout the estimates of the schematic held 123.6
  and 125.6 fF on wp and wn against the extraction's 129.6 and 135.8 fF,
  the rest being couplings under 0.5 fF each. Adding the 6 and 10 fF to
  cwp and cwn moved the schematic's summing bench (wursa.toml) from 2.10,
  1.30 and 1.77% to 1.77, 0.99 and 1.40% at tt, ss_cold and ff_hot, with
  no code wrong; the extraction reads 1.16, 0.54 and 0.68%. The estimates
  keep the extraction's totals.
- Fix: the cause of the remaining 0.4 to 0.5% in the mean pair gain is
  not found. The deliberate
  Cp MIM went from 83 to 96 fF a side, which lowers both gains by about
  0.5% and centres them: the schematic reads 1.24, 0.73 and 0.96% and the
  extracted core 0.63, 1.02 and 1.10% at tt, ss_cold and ff_hot (signoff
  sim of `summing` in each configuration), with no code wrong.

## Whole-IP runs stop with "timestep too small"

- Seen: in a whole `signoff run` of the merged blocks (schematic, clean
  clone), six of the twelve long runs stopped with "timestep too small,
  cause unrecorded": modulator ss_cold at 1.198 us, test mode ss_cold
  samples 1 to 3 at 1.589, 0.614 and 0.606 us, tt sample 1 at 0.403 us and
  ff_hot sample 2 at 12.3 us.
- Tried on the four early cases, each cut to 2.6 us: `abstol=1e-10`,
  `abstol=1e-9`, `chgtol=1e-13`, `maxord=1`, `gmin=1e-10`, `xtrtol=7`, no
  KLU, the enables stepped after the supply ramp, the logic's clock bridge
  delayed by 20 ns, and the logic's unknown outputs forced low. Each option
  moved the stops, mended some runs and stopped others. The clock bridge
  and the unknown outputs left every stop at exactly the same time.
- Taking the d_cosim instance and its bridges out (outputs tied low, which
  test mode drives anyway) let all three test-mode cases run through.
- Cause: not found. The mixed-signal time-step control with the d_cosim
  instance present is the suspect.
- Fix: none yet. With the enables stepped after the supply ramp the whole
  CI run stopped in five runs: the modulator at ss_cold at 1.98 us, test
  mode at ss_cold at 4.03, 5.79 and 0.66 us, and ff_hot sample 2 at the
  same 12.3 us. After the core's resize the same five runs stop, at
  0.714 us, at 0.621, 4.62 and 0.625 us, and at 14.3 us. They are listed
  in the pending list.
- The 2 kohm lead did not hold. After the test-mode reset gates were
  shared between the integrators, the same resistors stopped every early
  case (the ss_cold modulator at 0.712 us, test mode at 0.61 to 1.39 us),
  while the decks without them ran four of five through. They are not in
  the top cell.
- Where the stops sit: during the supply ramp the clock is stopped, each
  comparator's SR latch is held with both inputs high, and at ss_cold with
  no mismatch all seven rest at their balanced point (about 0.45 V) until
  they flip together at 0.711 us, with VDD at 0.77 V. In running cycles the
  stops fall on a clock edge or on the strobe. Two decks that differ only
  in where a constant-low bridge output is tied agreed within 40 uV up to
  that flip, then chose different steps, and only one went on. So the
  stops follow rounding at a fast event, not one device.
- Also tried on the early cases: every rppd replaced by a linear resistor
  (a diagnostic, not a design) let the modulator and sample 3 through and
  stopped sample 1 at 1.107 us. Raising d_cosim's output delay from its
  default 1 ns to 2.5 ns, longer than the 2 ns step so that it never cuts
  back an accepted step to post an output, left the ramp stop where it
  was. With `reltol=1e-3` the tt modulator stopped at 1.30 us.
- A whole run with `xtrtol=7`, which the plan asks for, stopped nine of
  the twelve long runs, the tt and ff_hot modulators among them, where
  `xtrtol=5` had stopped five. Cuts at `xtrtol=3`, at a 1 ns step cap and
  with `itl4=100` moved the early stops but cured none. The long decks keep
  `xtrtol=5`.
- A defined power-up state for the comparators' SR latches (the second
  NAND of each latch a nand2_2, tried on cuts of the CI decks, not kept)
  let the ss_cold modulator run to 4 us and test-mode samples 1 and 3 past
  the ramp, but stopped sample 2 in the ramp at 0.597 us, where it had run
  to 4.62 us before.
- After the preamplifier change the ss_cold modulator cut stopped in the
  ramp at 0.667 us, with VDD at 0.72 V. Each StrongARM latch then has PQ
  high and equal inputs, because clkgen wakes with CLK low and the
  preamplifiers are not yet biased, so all seven sit near their balanced
  point and resolve as VDD rises. A bench clock that follows the supply
  high during the ramp, which holds every latch in reset, let that cut run
  to 3.05 us, but test-mode sample 1 at ss_cold then stopped at 0.698 us.
  A 0.2 us ramp also let the modulator cut through. Neither was kept.
- A study of simulator settings on 3.05 us cuts (tt for speed, the ss_cold
  modulator and test-mode samples 1 and 3 for stops) found 18 of 19 stopped
  runs printing "singular matrix" about six times before the step fell to
  2.5e-21 s, most with rppd voltages beyond the model's limits, and none of
  the 40 runs that ended printing either. The stops follow a Newton step
  that diverges at a fast event and is retried from the diverged values:
  every setting that lengthens the steps at events (xtrtol 6 and 7,
  chgtol, `method=trap`, a longer step cap) brought stops earlier, and the
  unchanged decks also stop test-mode sample 1 at 3.84 us on a 6.9 us cut.
- Two more settings on the long decks, each moved the stops again. Sparse
  1.3 in place of KLU (about 10% slower) took the ss_cold modulator cut
  through the ramp and to its end at 3.9 us, but stopped test-mode sample 1
  at ss_cold at 1.50 us and sample 1 at ff_hot, which ends with KLU, at
  3.34 us. `rshunt=1e12` with KLU took the ss_cold modulator cut through
  the ramp and stopped it at 3.05 us. The kit's PSP source has no `$limit`,
  so no Newton step on these transistors is limited, which fits the
  divergence at fast events.
- A diagnostic, not a design: the kit's cap_cmim is a 55 mohm resistor in
  series with its capacitor, a conductance of 18 S on each plate. With the
  present decks (Cp of 96 fF) the unchanged cuts stop test-mode sample 1
  at ss_cold at 0.715 us, the ff_hot modulator at 2.37 us and the ss_cold
  modulator at 4.81 us, each at the same time on a rerun. With every MIM
  replaced by the bare kit capacitor model the first two ran through, but
  the ss_cold modulator stopped in the same cycle (4.83 us); with only the
  MIMs outside the core replaced, test-mode sample 2 at ss_cold stopped at
  1.50 us, where the unchanged deck runs on. The series resistors are not
  the cause either, and the product keeps cap_cmim.
- Where the present stops sit (every node saved over the last 0.1 us of
  each cut): the ff_hot modulator stops 0.15 ns into a rising CLK edge,
  after a 1.9 ns step onto the edge and two of 50 and 100 ps; the ss_cold
  modulator while ph1_late decays through the threshold of the PH2 gate,
  at steps near 290 ps, with ph2_n at 0.49 V. In both the last accepted
  points are ordinary, and steps down to 2.5e-21 s then fail, so the
  Newton iteration no longer converges from where it starts, whatever the
  step. Both sit at the first gates of clkgen.
- Two more diagnostics on the same cuts, not designs: with clkgen's five
  rppd as linear resistors of the same values, the ff_hot modulator ran
  past 4.9 us, where the cut was ended, and test-mode samples 1 and 2 at
  ss_cold through their 4.1 us cuts, but the ss_cold modulator stopped in
  the supply ramp at 0.665 us; with the OTAs' four
  rppd as linear resistors, the ff_hot modulator and sample 2 ran through,
  the ss_cold modulator stopped at 3.46 us and sample 1 at 1.70 us. No one
  element carries the stops.

## Simulation time over budget (open)

- Seen: the modulator takes about 60 min a corner and a test-mode sample
  about 35 min, against 30 and 12 min, and the whole CI 77 min on
  8 cores. A 3.05 us test-mode cut at tt took 212 s for 7503 accepted and
  2571 rejected points (about 660 a cycle) and 36897 Newton iterations,
  of which matrix load took 190 s (ngspice `rusage`).
- Cause: about 800 PSP transistors evaluated at every iteration, and
  about 200 points in each of the two clock-edge windows of a cycle, at
  steps near 10 ps.
- Tried (same cuts, codes and V1, V2 at every cycle end against the
  unchanged decks): xtrtol 6 and 7 cut iterations by 4 and 8%, chgtol of
  3e-14 by 22% with V2 up to 40 uV off, `method=trap` with xtrtol 7 by 25%
  with the same codes. Each of them stopped ss_cold cuts that the unchanged
  decks finished, and chgtol of 1e-13 or more with breakpoints on the edges
  changed the codes. Splitting the test-mode staircase into parallel
  decks gave the same decisions at tt but saves no CPU time, so it cannot
  shorten the whole CI. The extracted core made the test-mode cut 36%
  slower (289 s).
- Tried again on a 15-cycle cut of the tt modulator, five runs side by
  side (same codes at every cycle end against the unchanged deck, except
  where said): the
  unchanged deck took 287 s for 10607 accepted and 3565 rejected points
  and 52408 Newton iterations (matrix load 262 s); a 10 ns `.tran` step
  275 s; `xtrtol=7` 274 s; `xtrtol=10` 277 s with 18% fewer points but
  V2 52 uV off; `vntol=1e-5` 308 s; `abstol=1e-10` 288 s; the averaging
  logic clocked on PQ instead of PH1, so that its outputs move once a
  cycle, 284 s, with the codes a cycle later; `reltol=3e-4` stopped at 3.06 us. Over two saved cycles,
  the nodes that move most at the shortest steps are the boost cells'
  gates, the clock drivers and the DAC's gating cells: the steps follow
  the sequence of gate edges at the clock edges, PH1E, PH1, PH2, PQ and
  PH2D, about 30 points an edge.
- Fix: none yet. The decks keep `reltol=1e-4`, gear, KLU and `xtrtol=5`,
  and the modulator's configuration keeps the core's schematic. `make
  test` runs the two configurations side by side, so the core's checks
  no longer add to the modulator's wall time.
- After the comparator rework the clean-clone run took 86 min: only three
  of the twelve long runs stopped early, so the modulator corners ran
  whole beside nine test-mode samples and took 76 and 78 min each, against
  the 90 min budget of a corner (720 and 696 points a cycle over the run).
- With the extracted core in every whole-IP run (see the next note) and
  the test-mode staircase trimmed from 118 to 105 cycles, the clean-clone
  run took 82 min: the tt modulator alone ran 82.0 min (717 points a
  cycle), and the nine test-mode samples, which now all run through, 33
  to 41 min each in two waves beside it.


## ota1 out of output range at the fast corner

- Seen: with ota1 alone in open loop (`range`, the CMFB follower of the
  benches, the pair driven differentially about 0.6 V) the gain stayed
  within 6 dB of its peak for 0.166, 0.148 and 0.120 V a side at tt,
  ss_cold and ff_hot, and read 54.2 dB at V1's peak of 0.13 V a side at
  ff_hot against 60.3 dB at tt. At ff_hot with 1.08 V (`--at vdd=1.08`)
  the range was 0.075 V and the gain at 0.13 V 39.3 dB.
- Cause: the 88/4 um top sources and 6.5/4 um sinks ran at gm/ID 7 to 8,
  so at ff_hot with 1.08 V they took 0.31 and 0.38 V and left about 0.39 V
  for both cascodes and the swing.
- Tried: the sources 192/4 um and the sinks 12.5/4 um at the same bias
  gave 0.222, 0.191 and 0.173 V. At ff_hot the NMOS cascode then ran out
  first, because the sinks still had 0.30 V across them, more than they
  need.
- Fix: the bias diodes keep their ratios to the new widths (35/4 um PMOS,
  7.7/4 um NMOS) and the level-shift resistors are cut (13.5 and
  18.8 kohm), so the sinks have 0.21 V and the top sources 0.19 V at tt.
  `range` reads 0.252, 0.203 and 0.206 V a side and 60.4, 61.1 and
  56.1 dB at 0.13 V; at ff_hot with 1.08 V, 0.140 V and 50.3 dB, still
  short of the 0.25 V the plan aims at there. The wider devices' capacitance
  at the folding nodes cost phase margin: `stability` reads 63.9, 66.2
  and 61.4 deg for ota1 (71.5, 71.5 and 71.4 before, limit 60), and ota1's
  DC gain 61.2, 62.7 and 57.1 dB (63.1, 63.2 and 60.9). `noise` reads
  13.89, 11.61 and 16.99 uV (13.05, 11.00 and 16.01 before, limit 18).

## Range bench with the common mode held

- Seen: a first `range` deck held ota1's CMFB input at its settled value
  while the pair was driven, and read two edges of the range that
  differed from side to side.
- Cause: with the common-mode loop open, the output common mode drifted as
  the pair was driven, so one side reached its cascode before the other,
  which the integrator's CMFB does not allow.
- Fix: the sweep runs with a follower closing the common-mode loop, as the
  CMFB does over a few cycles, and reads each side's edge where the gain
  falls 6 dB below its peak; the two sides now read the same to the
  printed digit at every corner.

## Preamplifier gain at the strobe

- Seen: with the real clkgen and release, the preamplifier's output
  difference at PQ over its input read 1.42 at ff_hot and 2.70 at ss_cold
  (`comparator`, schematic; the tt run stopped with "timestep too small"
  at 1.66 us), and on the extracted core 1.98, 2.77 and 1.44 at tt, ss_cold
  and ff_hot. The extracted core at ff_hot decided 6 of the 14 cases wrong,
  each 7 mV at W' from its threshold, and took 3.4 ns from PQ to a decision
  at ss_cold.
- Cause: a Gm of about 30 uS into an output node that was too slow: 180 kohm
  rppd loads with about 15 fF of their own, 32/1 um PMOS loads (19 fF of
  overlap and junction), the 8 um reset (6 fF) and 26 to 29 fF of wiring
  through five rows. The static gain was 4.0 at ff_hot, with a 5.6 ns time
  constant against 3 ns from release to PQ. The drawn latch was unbalanced:
  d1 18.5 against 16.4 fF of wiring and qp 29.9 against 26.4 fF, with d1
  coupled 4.3 fF to qn but d2 1.1 fF to qp.
- Tried (AC of one preamplifier at ff_hot): wiring of 5 fF and a 3 um reset
  raised the pole from 29 to 41 MHz, rhigh loads in place of rppd to
  62 MHz, and twice the tail current at half the degeneration with
  16/0.5 um loads to 87 MHz at a static gain of 5.3; the transient then read
  3.63 at ff_hot with the release at 0.6 ns. Longer input devices, longer
  loads or longer rhigh raised the static gain and lowered the pole
  together, and gained nothing at the strobe. A first redraw with the latch
  beside the loads left the outputs 37 and 43 fF of wiring, and its
  extraction decided every case below a threshold high at ff_hot.
- Fix: three times the tail current (21 uA) at a third of the degeneration,
  so I R and the linear range stay; 36/0.75 um PMOS loads in three
  fingers; 650 kohm rhigh loads; a small output reset released soon after
  PH2 (12.8 kohm into 50 fF, see below); tails at L = 2 um. Each
  comparator is drawn as two mirrored halves with the risers of the
  outputs and of the load mid-point between them, and the latch shares one
  row with its PMOS, so its inner nodes need no riser: the outputs carry
  17.7 and 21.2 fF of wiring, d1 and d2 7.8 and 8.4 fF. The comparators
  draw 84 uA each, and the core 930 uW at tt against 263 uW before.

## Comparator thresholds wide at the slow corner

- Seen: with the reworked preamplifiers and a 3 um PMOS reset on the
  delayed PH2, the thresholds at ss_cold read about 5% wide of the taps at
  the strobe (+11 to -13 mV input-referred from j = 1 to 7, `comparator`,
  schematic), and 3 of the 14 cases, 7 mV at W' from their thresholds,
  decided wrong. At the ss_bcs crossing 6 decided wrong, and the extracted
  core took 3.1 ns from PQ to a decision at ss_cold.
- Cause: in PH1 the taps pull each preamplifier's outputs apart while W' is
  reset, and the PMOS reset, with its body at VDD and the outputs near
  0.53 V, barely conducts at ss_cold. One comparator alone, with W' stepped
  onto its tap at PH2, left its outputs 0.15 V apart at the release and
  19 mV apart at PQ at ss_cold (27 mV at ss_bcs), against 0.1 mV at tt and
  ff_hot. The operating point with W' on a tap balances exactly, and the
  taps move less than 1 mV at the strobe.
- Tried: a release 1.9 ns after PH2 instead of 1.2 ns at ss_cold cut the
  spread by about 30% and cost 7% of the gain at ff_hot.
- Fix: a 2 um NMOS reset whose gate a third boost cell lifts to VCM + VDD
  from the end of PH2 to the release. Alone, the comparator then leaves
  0.3 mV between its outputs at the strobe at ss_cold and ss_bcs. With the core, every case
  decides right at the three corners on the schematic and on the extracted
  core, the outputs at the strobe centre within 18 mV (about 3 mV at the
  input), and the extracted core decides within 1.82 ns of PQ at ss_cold.

## Summing gain after the preamplifier rework

- Seen: with the new comparators the mean pair gain fell by about 2.2%:
  `summing` read 2.35 and 2.26% at tt and ss_cold (schematic) and 2.46,
  2.52 and 3.31% on the extracted core.
- Cause: the input pairs load W' more. With three times the current at a
  third of the degeneration, each pair's source follows its gate less
  (gm R/2 about 0.7 against 1.1 at tt), so more of each gate's capacitance is
  charged from W'.
- Tried: the deliberate Cp MIM cut from 96 to 39 fF centred tt, but left
  the extracted core at 1.57% at ff_hot and 0.75% at ss_cold, because with
  less MIM in Cp the gain follows the capacitor corner more (bcs with
  ff_hot, wcs with ss_cold).
- Fix: Cc from 77 to 94 fF (72 to 88 fF in the X branch) with the MIM part
  of Cp at 100 fF, and the summing nodes' wire estimates set to the new
  extraction (139.7 and 146.6 fF). With the boosted reset above, the
  extracted core reads 0.86, 1.03 and 1.02% and the schematic 1.06, 1.24
  and 0.97% at tt, ss_cold and ff_hot, with no code wrong. One run before
  the reset changed, the schematic at tt, stopped with "timestep too
  small" at 1.87 us; the present deck runs through.

## Comparators at balance while the clock is stopped

- Seen: the whole-IP runs at ss_cold stopped with "timestep too small" in
  the supply ramp or early cycles (test mode sample 1 at 0.715 us), and in
  the ramp each StrongARM latch had PQ high and equal inputs, so all seven
  sat near balance and resolved together as VDD rose.
- Cause: PQ was PH2 AND its delayed copy, high for the rest of PH2, and
  clkgen wakes with CLK low, so PH2 and PQ were high through the ramp and
  whenever the clock stopped low.
- Fix: PQ is NOR(NAND(PH2, PH2 delayed), PH2D), high only from the strobe
  delay to PH2D within PH2, so the latches rest in reset whenever the
  clock stops, high or low, and through the supply ramp; the SR latches
  hold the code. `clkgen` prints the width of PQ (4.93, 6.37 and 4.00 ns at
  tt, ss_cold and ff_hot).
- Effect on the stops (clean-clone `.ci/run`, each against the run before
  the change): test mode at ff_hot sample 2 (4.71 us before) and the ff_hot
  modulator (2.37 us) now run through, and test mode at ss_cold sample 1
  gets past the ramp (0.715 us) to stop at 22.2 us; the ss_cold modulator
  stops at 3.05 us (4.81 us), sample 2 at 5.40 us (3.45 us) and sample 3 at
  2.66 us (11.85 us). The other changes
  of the same run (ota1, the comparators, Cc) move the stops too, so the
  gating is not shown to remove a stop site, only the one in the ramp.

## Summing fault lost to a stopped run

- Seen: in the clean-clone run after the comparator rework, the planted
  fault `cc_same_side` in the schematic's configuration read 38.9 and
  39.9% with 14 codes wrong at ss_cold and ff_hot, but its tt run stopped
  with "timestep too small" at 4.02 us, so the row gave an error, not a
  failure, and signoff counted the fault as not caught.
- Cause: the stops of R22, which move with any change of the netlist,
  and a patched netlist is a change.
- Fix: the fault is planted in the drawn core's configuration, where the
  patched netlist is drawn again and extracted; there its runs end and read
  39.5, 39.7 and 40.9% with 14 codes wrong (`signoff sim` of `summing` in
  `signoff/core.toml` on a patched copy).

## Extracted core a third slower in the whole-IP runs

- Seen: with the drawn core's extraction in the loop, a 3 us cut of the tt
  modulator took 261 s against 197 s on the schematic (three cuts side by
  side, ngspice `rusage`), with 4.5% more Newton iterations and the matrix
  load a third longer (229 s against 177 s).
- Cause: Magic writes each drawn finger as a device of its own, 395
  transistors against the schematic's 314 with their finger counts. The
  2,762 capacitors cost nothing measurable: the same cut with every
  coupling under 0.1 fF moved to ground took 257 s, and under 1 fF 273 s.
- Tried: folding the fingers that share all four terminals back into one
  device with ng, keeping every capacitor and summed junction (222 s). PSP
  does not take a folded device as its fingers: a 3/0.5 um pair of two
  fingers showed 0.6 fF less gate capacitance folded at every gate voltage,
  and the extracted summing gain error at tt moved from 0.86 to 1.20%. Not
  kept, because it changes what is simulated.
- Fix: the comparators' four input pairs are drawn with one 3 um finger
  each, which fits the rows of their 15.75 um tails. The extraction holds
  367 transistors and the cut takes 240 s (22% over the schematic). The
  extracted core reads 0.85, 1.03 and 1.03% for the summing gain error and
  5.36, 6.54 and 4.17 for the strobe gain at tt, ss_cold and ff_hot
  (`signoff sim` of `summing` and `comparator` in `signoff/core.toml`),
  against 0.86, 1.03, 1.02% and 5.40, 6.61, 4.18 with two fingers.

## DC mean shifted by a clock coupled into one side of V1

- Seen: with the extracted core in the loop the modulator's mean code at
  +0.3 V rose from 0.3771 and 0.3757 (schematic core) to 0.3843 at tt and
  0.3857 at ff_hot (clean-clone `.ci/run`), over the limit at ff_hot. The
  200-cycle means are not window noise: over eight 25-cycle windows of the
  same runs, each corrected for its change of V1 (mean(y) plus 1.24
  times the change of V1 in volts over the cycles), tt reads 0.3842 to
  0.3843 and ff_hot 0.3850 to 0.3852.
- Cause: Magic finds 16.1 fF from PH2 to V1N and 0.03 fF to V1P. The
  core's shared nets are ordered by name in the riser column and in each
  channel, so wherever a channel holds PH2 and V1N but neither PQ nor the
  decisions, their tracks lie side by side. Each PH2 edge then moves the
  first integrator's output on one side only, and the charge it sends
  through Cint1 reads as an input offset of about 7 mV. On 45-cycle cuts
  of the tt deck (ngspice alone, the same estimate over cycles 20 to 45)
  the extraction reads 0.3842, the schematic core 0.3761, the extraction
  less its 294 capacitors on the phases and boosted gates 0.3762, less the
  two capacitors from PH2 to V1P and V1N alone 0.3760, and less the 10.6 fF
  from g1 to XP (0.15 fF to XN) alone 0.3842.
- Tried, outside the product: the shared nets ordered by kind (phases and
  boosted gates, decisions, steady nets, then the sum's inputs) with two
  free tracks between kinds, in the riser column and in every channel.
  PH2 to V1P and V1N falls under 0.5 fF each and g1 to XP and XN to 0.47
  and 0.46 fF; the core grows to 425.9 by 326.1 um and stays DRC and LVS
  clean. The summing node wn gains 8 fF of wiring over wp (153.9 against
  145.6 fF), and the extracted summing gain error reads 0.58, 0.85 and
  1.40% at tt, ss_cold and ff_hot, so the channels need balancing before
  this goes in. On 45-cycle cuts with that trial core the mean reads
  0.3761 at tt and 0.3762 at ff_hot, the schematic core's figure.
- Fix: the redraw of the X branch took its inverted phases away, and with
  them the channel where PH2 ran beside V1N: Magic finds no capacitance
  from PH2 to V1P or V1N, and the mean reads 0.3771 at tt and at ff_hot
  on the extracted core (clean-clone `.ci/run`).

## X branch's Cc switches slow at ss_cold, and the branches' gains apart

- Seen: with the summing cases extended to each branch alone (X at
  +-0.125, 0.25 and 0.375 V, V1 at +-0.125 and 0.25 V, V2 at +-0.25 and
  0.5 V) and every pair counted, the extracted core read 5.05, 6.70 and
  6.56% at tt, ss_cold and ff_hot (`signoff sim` of `summing` in
  `signoff/core.toml`). X alone at 0.125 V read a gain of 0.9595 at
  ss_cold, and the pair W = 0.11 V, where X = -0.3 V and 2 V1 = 0.3 V
  nearly cancel, read 0.9495, 1.0670 and 0.9344.
- Cause: two. At ss_cold the X branch's PH2 transmission gates (2 and
  4 um on PH2 and PH2B) barely conduct near VCM, so its Cc charge arrives
  with a time constant near 8 ns. Read 4 ns before the end of PH2 instead
  of at PQ, the same cases gave 1.0110 for X alone and 1.0039 for V1
  alone. At every corner the X branch's gain also stood 1.3 to 2.1% above
  the others (1.0133 against 0.9947 at tt) and fell by 0.6% from 0.125 to
  0.8 V, because the charge that a transmission gate leaves on a plate
  follows the plate's voltage. The bench's X switch, a transmission gate
  in place of the sampler, added the same kind of charge on the X plates.
- Tried, on the extraction with its netlist edited: the PH2 gates three
  times as wide settled at ss_cold but widened the gap at tt to 2.8%; the
  X branch's Cc switches as NMOS on g1 and g2, as in the other branches,
  left 0.7 to 1.2% with the transmission gate on X and 0.1 to 0.3% with an
  ideal X switch opening with g1; an ideal constant-VGS gate on the PH1
  switches with the real samplers on X left the X branch 0.3% low at
  every corner.
- Fix: the X branch's PH1 Cc switches are 1.5 um NMOS whose gates two
  `boost` cells lift from XP and XN, its PH2 switches 1.5 um NMOS on g2,
  as in the other branches, and the summing bench drives X through the
  IP's samplers. With Cc at 94 fF and the MIM part of Cp at 100 fF the
  redrawn core read 1.76, 2.53 and 1.28%, the X branch 0.46% below the
  others at each corner; with the X branch's Cc at 96 fF and the MIM part
  of Cp at 112 fF it read 0.16, 0.84 and 0.87%.
- Three layout faults of that first redraw, each from the new nets:
  the new cells sat under the release net rst (22 fF more on it), so the
  preamplifiers were released 0.1 to 0.2 ns later and the strobe gain at
  ff_hot fell to 4.02; gxp ran beside the other branches' P bottom plates
  (2.1 fF each); and g2's track lay 1.5 um from the first local lane of
  the branch channel, 2.4 fF to each N bottom plate and 1.9 fF to the X
  branch's cp against 0.13 fF to cn. The summing node read an offset of
  -1.3 to -2.1 mV against -0.2 mV before. The boost cells that lift from X
  are now drawn first, the X branch is drawn first, and VSS takes the last
  shared track of each channel, next to the local lanes. g2 then couples
  0.2 and 0.4 fF to those nets, the offset is -0.6 to -0.8 mV, and with
  the X branch's Cc at 95 fF the core reads 0.24, 0.74 and 1.01% (`signoff
  sim` of `summing` in `signoff/core.toml`), with a strobe gain of 5.37,
  6.41 and 4.20. The redraw also took PH2 away from V1N (no capacitance
  extracted, against 16.15 fF).
- Codes are judged where W lies at least 0.25 LSB from every threshold,
  because in the first redraw W = 0.25 V, 0.09 LSB above one, decided 4 at
  ff_hot in all three branches.

## Summing fault lost to a stopped run, again

- Seen: in the first clean-clone run after the X branch's redraw, the
  planted fault `cc_same_side`, then every branch's Cc returned to its
  own side's input, stopped its ff_hot summing run with "timestep too
  small" at 2.256 us, so signoff counted it as not caught.
- Cause: the stops of R22, which move with any change of the netlist.
- Fix: the fault is planted in the V1 and V2 branches alone, a slip in
  the one subcircuit they share. Its three runs end and read 138.2,
  136.3 and 140.7% at tt, ss_cold and ff_hot with 6 judged codes wrong
  (`signoff sim` of `summing` in `signoff/core.toml` on a patched copy),
  where the pair W = 0.11 V, whose X and V1 parts nearly cancel, shows
  the X branch's gain against the others'.

## Two layouts drawn at once break the kit's PCells

- Seen: in a clean-clone run the planted fault `cc_same_side` counted as
  not caught, because its copy's `make layout` stopped while loading the
  kit's PCells: `SVaricap_code.py` not found. The other fault's copy drew
  its layout at the same moment.
- Cause: the kit's PCell library writes each preprocessed module to one
  fixed name in the temporary folder, loads it and deletes it, so two
  processes loading it at once delete each other's files.
- Fix: `layout/kit.py` loads the library with a temporary folder of its
  own, and a test checks that nothing it removes lies in the shared one.

## The V branches' Cc switches above VDD at ff_hot

- Seen: with V2 alone at 0.5 V, the summing bench reads 1.34 V of
  gate-source voltage on g1 at ff_hot, 0.02 V above that corner's VDD
  (`vgs1_max` on the extracted core, clean-clone run); the largest before that case was 1.21 V.
- Cause: the Cc switches of the V1 and V2 branches take g1, lifted from
  VCM, so a switch passing V2N at 0.35 V sees g1 less 0.35 V. The plan
  gives every Cc cross switch a constant-VGS drive, as the X branch's have.
- Fix: not made yet. A boost cell lifted from each V input, as for X,
  would hold the gate-source voltage at VDD.
