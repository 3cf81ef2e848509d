# Crossings

The locked corners pair slow transistors with a cold, low supply and fast
transistors with a hot, high supply. We also run each block's shortest
bench where the ranges cross: fast and hot at the low supply, and the
passives against the transistors. `make crossings` runs them from
`crossings/wursa.toml`, outside CI. All figures below are schematic, and
the `summing` ones are of the core before Cc was resized from its
extraction. The crossings have not been run again since.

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
| `clkgen`, PQ after PH2 | 5.89 ns | 3.48 ns | 4.40 ns | 4.45 ns |
| `clkgen`, PH2D after PH2 | 14.05 ns | 8.88 ns | 10.10 ns | 12.07 ns |
| `summing`, alpha_err_pct (limit 1.5) | 0.57 | **2.98** | **stopped** | 1.29 |
| `summing`, code_errors | 0 | 0 | stopped | 0 |
| `stability`, ota1 and ota2 PM | 71.5, 81.1 deg | 71.8, 82.3 deg | 68.1, 80.1 deg | 74.9, 83.0 deg |
| `stability`, ota1 and ota2 CM PM | 102.8, 95.2 deg | 108.3, 97.3 deg | 104.3, 95.8 deg | 104.3, 95.7 deg |
| `stability`, ota1 and ota2 DC gain | 63.2, 55.0 dB | **54.2**, 48.7 dB | 63.0, 54.5 dB | **58.8**, 52.6 dB |
| `noise`, noise_uv (limit 18) | 11.00 | 15.86 | 12.02 | 14.66 |
| `sampler`, sfdr_db (stretch 80) | 102.8 | 104.0 | 103.4 | 102.0 |

## Failures

- `summing` at ff_hot_low reads alpha 2.98% off, twice the limit, with
  every code right. Its boosted gates reach 1.54 and 1.49 V. The cause is
  not analysed yet.
- `summing` at ss_bcs stopped with "timestep too small" at 3.62 us,
  "trouble with node vrefp", the same failure the deck's 0.5 ns step and
  reference decoupling mend at ss_cold.
- ota1's DC gain falls to 54.2 dB at ff_hot_low and 58.8 dB at ff_wcs,
  below the 60 dB aimed at. The cause is not analysed yet.

These stand in `signoff/pending` under `crossings` until they are mended.
The `stability`, `noise` and `sampler` runs at the last crossings ran after
the others, once the whole CI run had left the cores free.
