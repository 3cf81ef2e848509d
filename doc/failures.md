# Design failures

Each entry is a failure met while building the first whole circuit, with
its cause and the fix. Figures are from the schematic at the typical corner
unless an entry says otherwise.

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
  10 Hz to 20 kHz was 21 uV, and a per-device breakdown at 10 Hz put the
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
