# Crossings

The locked corners pair slow transistors with a cold, low supply and fast
transistors with a hot, high supply. We also run each block's shortest
bench where the ranges cross: fast and hot at the low supply, and the
passives against the transistors. `make crossings` runs them from
`crossings/wursa.toml`, outside CI, with the drawn core's Magic extraction
in every bench that holds the core (`summing`, `comparator`) and the other
blocks' schematics. Every row below is of the present circuit. The
`summing` and `comparator` rows, the two benches that hold the core, come
from `signoff sim` of those benches at the four corners after the X
branch's Cc switches were redrawn, and the other rows, whose benches hold
no part of the core, from the `make crossings` run before that change.
ss_cold repeats the locked corner as a check.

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
| `clkgen`, PQ after PH2 | 8.53 ns | 5.21 ns | 6.41 ns | 6.72 ns |
| `clkgen`, PH2D after PH2 | 14.07 ns | 8.89 ns | 10.11 ns | 12.08 ns |
| `clkgen`, PQ width | 6.37 ns | 4.21 ns | 4.53 ns | 5.76 ns |
| `summing`, extracted core, alpha_err_pct (limit 1.5) | 0.73 | 1.04 | **2.91** | 1.15 |
| `summing`, extracted core, alpha_var_pct (stretch 0.2) | 0.13 | 0.12 | 1.81 | 0.23 |
| `summing`, extracted core, code_errors of 20 judged | 0 | 0 | 0 | 0 |
| `stability`, ota1 and ota2 PM | 66.2, 81.1 deg | 61.7, 82.3 deg | **59.1**, 80.1 deg | 68.1, 83.0 deg |
| `stability`, ota1 and ota2 CM PM | 102.6, 95.2 deg | 110.1, 97.3 deg | 105.9, 95.8 deg | 104.1, 95.7 deg |
| `stability`, ota1 and ota2 DC gain | 62.7, 55.0 dB | **55.1**, 48.7 dB | 60.2, 54.5 dB | 60.5, 52.6 dB |
| `noise`, noise_uv (limit 18) | 11.61 | 16.47 | 12.77 | 15.48 |
| `sampler`, sfdr_db (stretch 80) | 102.8 | 104.1 | 103.4 | 102.2 |
| `range`, ota1_range_v a side (row limit 0.18 V at the locked corners) | 0.203 V | **0.140 V** | 0.220 V | 0.182 V |
| `range`, ota1 gain at 0.13 V a side, peak gain | 61.1, 62.7 dB | 50.3, 55.1 dB | 58.9, 60.2 dB | 58.6, 60.5 dB |
| `comparator`, extracted core, strobe_gain (row limit 4 at the locked corners) | 6.45 | **3.98** | 5.49 | 4.81 |
| `comparator`, extracted core, decision_errors of 14 | 0 | 0 | 0 | **1** |
| `comparator`, extracted core, reset released after PH2 | 2.19 ns | 1.22 ns | 1.81 ns | 1.26 ns |
| `comparator`, extracted core, latch decision after PQ | 2.30 ns | 0.57 ns | 2.60 ns | 0.48 ns |

## Failures

- `summing` misses the limit at ss_bcs on the extracted core, 2.91%, with
  every judged code right, and meets it at ff_wcs (1.15%, where the core
  before the X branch's redraw read 1.93%). Cs, Cc and the MIM part of Cp
  scale together with the capacitor corner, by 0.9 at bcs and 1.1 at wcs,
  while the wiring, junction and gate part of Cp does not, so the
  numerator of the gain error, 4Cc - Cp, moves by the change of that scale
  times the fixed part, near 145 fF a side of the 1.9 pF summing node. The
  mend is a part of Cc that does not follow the MIM corner, for instance
  metal fringe capacitance sized to a quarter of the wiring part of Cp, so
  that each part of 4Cc tracks its own part of Cp; it is not drawn yet.
- ota1's phase margin is 59.1 deg at ss_bcs, under the 60 deg of its row
  at the locked corners, and its DC gain 55.1 dB at ff_hot_low, below the
  60 dB aimed at. The wider folding devices of the range fix cost both;
  the cause at ss_bcs is not analysed yet.
- ota1's range at ff_hot_low is 0.140 V a side, with 50.3 dB at V1's peak
  of 0.13 V; the plan aims at 0.25 V there. Its folding sources and sinks
  already run at gm/ID near 10, so the next step is to halve V1's swing
  (Cint1 doubled, V1's weight in the sum doubled).
- The comparators' gain at the strobe is 3.98 at ff_hot_low on the
  extracted core: the window from the release to PQ is 3.9 ns there, as at
  ff_hot, while the low supply costs the preamplifier gain. The extracted
  core decides every case right at ss_bcs, where the schematic had decided
  4 of 14 wrong with its release 1.08 ns after PH2.
- At ff_wcs comparator 1 decides its case 7.5 mV at W' above its threshold
  low. The bench still drives X through a transmission gate in place of
  the samplers, as the summing bench did before the X branch's redraw. A
  side run of the same deck at ff_wcs with the IP's samplers on X, not
  kept, decided all 14 cases right with a strobe gain of 4.81.

These stand in `signoff/pending` under `crossings` until they are mended.
The runs shared the machine with diagnostic runs.
