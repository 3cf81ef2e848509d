# Crossings

The locked corners pair slow transistors with a cold, low supply and fast
transistors with a hot, high supply. We also run each block's shortest
bench where the ranges cross: fast and hot at the low supply, and the
passives against the transistors. `make crossings` runs them from
`crossings/wursa.toml`, outside CI. All figures below are schematic unless
a row says extracted. The `range` and `comparator` rows are of the present
circuit. The `summing` rows are of the core before the comparator rework
(Cc of 77 fF, deliberate Cp of 96 fF a side) and the `clkgen` rows of the
strobe delay before the PQ gating; the other rows are of the circuit
before the preamplifier change and of ota1 before its range fix. Those have
not been run again.

| corner | process | VDD | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.08 V | -40 C | wcs |
| ff_hot_low | ff | 1.08 V | 125 C | bcs |
| ss_bcs | ss | 1.08 V | -40 C | bcs |
| ff_wcs | ff | 1.32 V | 125 C | wcs |

## Results

| bench, figure | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| `boost`, gate above VCM (fraction of VDD) | 0.906 | 0.880 | 0.887 | 0.903 |
| `boost`, gate-source voltage at VCM (fraction of VDD) | 0.916 | 0.887 | 0.897 | 0.911 |
| `boost`, gate-source voltage 0.2 V below VCM | 1.19 V | 1.16 V | 1.17 V | 1.40 V |
| `clkgen`, non-overlap | 2.52 ns | 1.42 ns | 1.77 ns | 2.16 ns |
| `clkgen`, PQ after PH2 | 8.15 ns | 4.90 ns | 6.00 ns | 6.42 ns |
| `clkgen`, PH2D after PH2 | 14.04 ns | 8.87 ns | 10.09 ns | 12.06 ns |
| `summing`, alpha_err_pct (limit 1.5) | 0.73 | 1.08 | **2.38** | **1.94** |
| `summing`, code_errors | 0 | 0 | 0 | 0 |
| `summing` on the extracted core, alpha_err_pct (limit 1.5) | 1.02 | 1.24 | **2.78** | 1.28 |
| `summing` on the extracted core, code_errors | 0 | 0 | 0 | 0 |
| `stability`, ota1 and ota2 PM | 71.5, 81.1 deg | 71.8, 82.3 deg | 68.1, 80.1 deg | 74.9, 83.0 deg |
| `stability`, ota1 and ota2 CM PM | 102.8, 95.2 deg | 108.3, 97.3 deg | 104.3, 95.8 deg | 104.3, 95.7 deg |
| `stability`, ota1 and ota2 DC gain | 63.2, 55.0 dB | **54.2**, 48.7 dB | 63.0, 54.5 dB | **58.8**, 52.6 dB |
| `noise`, noise_uv (limit 18) | 11.00 | 15.86 | 12.02 | 14.66 |
| `sampler`, sfdr_db (stretch 80) | 102.8 | 104.0 | 103.4 | 102.0 |
| `range`, ota1_range_v a side (row limit 0.18 V at the locked corners) | 0.203 V | **0.140 V** | 0.220 V | 0.182 V |
| `range`, ota1 gain at 0.13 V a side, peak gain | 61.1, 62.7 dB | 50.3, 55.1 dB | 58.9, 60.2 dB | 58.6, 60.5 dB |
| `comparator`, strobe_gain (row limit 4 at the locked corners) | 6.54 | **3.89** | 5.59 | 4.88 |
| `comparator`, decision_errors of 14 | 0 | 0 | **4** | 0 |
| `comparator` on the extracted core, strobe_gain | 6.65 | 4.01 | 5.88 | 4.76 |
| `comparator` on the extracted core, decision_errors of 14 | 0 | 0 | 0 | 0 |
| `comparator` on the extracted core, latch decision after PQ | 1.81 ns | 0.53 ns | 2.31 ns | 0.40 ns |

## Failures

- `summing` misses the limit at ss_bcs, with every code right: the
  extracted core reads 2.78% (`crossings/core.toml`) and the schematic
  2.38%, and the schematic also misses at ff_wcs with 1.94%. The mean
  gain of the schematic is 0.985 at ss_bcs and 1.013 at ff_wcs. Cs, Cc and
  the MIM part of Cp scale together with the capacitor corner, by 0.9 at
  bcs and 1.1 at wcs, while the wiring, junction and gate part of Cp does
  not, so the numerator of the gain error, 4Cc - Cp, moves by the change
  of that scale times the fixed part. At ss the mean gain falls by 1.54%
  from ss_cold (wcs) to ss_bcs, which puts the fixed part near 145 fF a
  side of the 1.9 pF summing node. Before the deliberate Cp MIM was raised
  to 96 fF the extracted core read 2.27 and 1.82%. The mend is
  a part of Cc that does not follow the MIM corner, for instance metal
  fringe capacitance sized to a quarter of the wiring part of Cp, so that
  each part of 4Cc tracks its own part of Cp; it is not drawn yet.
- ota1's DC gain falls to 54.2 dB at ff_hot_low and 58.8 dB at ff_wcs,
  below the 60 dB aimed at. The cause is not analysed yet.

- ota1's range at ff_hot_low is 0.140 V a side, with 50.3 dB at V1's peak
  of 0.13 V; the plan aims at 0.25 V there. Its folding sources and sinks
  already run at gm/ID near 10, so the next step is to halve V1's swing
  (Cint1 doubled, V1's weight in the sum doubled).
- The comparators' gain at the strobe is 3.89 at ff_hot_low on the
  schematic (4.01 extracted): the window from the release to PQ is 3.9 ns
  there, as at ff_hot, while the low supply costs the preamplifier gain.
- At ss_bcs the schematic decides 4 of the 14 cases (7 mV at W' from their
  thresholds) wrong, thresholds wide, while the extracted core decides all
  right. The release there comes 1.08 ns after PH2 on the schematic and
  1.84 ns on the extraction: the bcs RC releases the outputs before the
  slow corner's summing nodes have settled. A release delay that follows
  the transistors rather than the passives would mend it.

These stand in `signoff/pending` under `crossings` until they are mended.
The `stability`, `noise` and `sampler` runs at the last crossings ran after
the others, once the whole CI run had left the cores free.
