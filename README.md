# Wursa

Wursa is a second-order, 3-bit, input-feedforward switched-capacitor
delta-sigma modulator on IHP SG13G2 `sg13_lv` devices at 1.2 V. It digitises
a 20 kHz band at a 5.12 MHz clock (OSR 128) with a 1.6 Vpp differential full
scale, for the motor-current and vibration channels of a drive controller.
The feedforward sum in front of the flash quantizer is passive charge
sharing, made exact by cross-coupled compensation capacitors Cc = Cp/4, as
in "A novel approach to implement summing function for feedforward
delta-sigma AD modulator" (sections 2.1 and 2.2).

This is the first whole circuit: every block is first-cut transistors, the
data-weighted averaging runs in the loop as SystemVerilog through d_cosim,
and the modulator does its job at the typical corner. Nothing is drawn yet.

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

All figures below come from the schematic (no block is drawn yet), from
the whole `signoff run signoff/wursa.toml` of `.ci/run` on a clean clone at
the three corners, which ended in SIGNOFF OPEN. Rows that are not met are listed, with their
reasons, in `signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| function_tt, dc_mean (of full scale) | 0.365 to 0.385 | 0.3771 | 0.3743 | 0.3771 | `modulator` |
| power (mW) | 1.7 at tt | 0.566 | | | `modulator` |
| startup (cycles) | 20 | 11 | 185 | 12 | `modulator` |
| in_band_noise (uV rms, estimate) | 18 | 17.0 | 13.7 | 21.8 | `noise` |
| summing_gain_error (%) | 1.5 | 0.22 | 31.7 | 0.76 | `summing` |
| summing_gain_variation (%, stretch) | 0.2 | 0.32 | 32.3 | 0.28 | `summing` |
| testmode_error (LSB, worst of 3 samples) | 0.5 | 0.40 | 0.97, 2 runs stopped | 0.46 | `testmode` |
| testmode_transitions (of 3 samples) | 7 | 7, 7, 7 | 7, 2 runs stopped | 7, 6, 7 | `testmode` |
| ota1_stability (deg) | 60 | 80.0 | 79.8 | 80.2 | `stability` |
| ota1_cm_stability (deg) | 45 | 108.0 | 106.8 | 111.0 | `stability` |
| ota2_stability (deg) | 60 | 86.4 | 86.1 | 86.9 | `stability` |
| ota2_cm_stability (deg) | 45 | 94.7 | 94.4 | 95.7 | `stability` |
| sampler_sfdr (dB, stretch) | 80 | 105.2 | 105.8 | 101.6 | `sampler` |
| model_sndr, model_agreement | | not built | | | |
| logic_bench, logic_reset, flow rows | | not built | | | |

`make sim-typ` printed a mean output code of 0.37714 at +0.3 V, 1.2 V and
27 C (ideal 0.375). Other block figures at tt from the same runs:

| figure | value | run |
|---|---|---|
| ota1 DC gain, unity-gain frequency, current | 52.8 dB, 61 MHz, 210 uA | `stability` |
| ota2 DC gain, unity-gain frequency, current | 45.2 dB, 73 MHz, 56 uA | `stability` |
| core power with clocks running | 180 uW | `summing` |
| clkgen non-overlap, PQ and PH2D delays after PH2 | 1.81 ns, 4.1 ns, 10.5 ns (ss_cold 2.52, 5.9, 14.1 ns; ff_hot 1.46, 3.2, 8.4 ns) | `clkgen` |
| noise terms: sampling, integrating phase, ota1 in band | 7.3, 13.6, 7.2 uV | `noise` |

The noise figure is an estimate from .noise with the phases held static,
because ngspice has no periodic noise analysis and its devices are silent
in a transient. The sampled noise of each phase is integrated from 10 Hz
to 20 GHz and folded into the band by 1/OSR, and the first OTA's own noise
from 10 Hz to 20 kHz is added at gain 1.

## Tools and set-up

The project needs these tools on the machine:

- `signoff`, the project's sign-off command. It runs the benches of
  `signoff/wursa.toml` at the corners and mismatch samples of
  `signoff/wursa.limits.toml` and holds each figure to its row. Its last line
  is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
  that everything still failing is listed in `signoff/pending`.
- ngspice 45 with OSDI and d_cosim (`ivlng`), and Icarus Verilog.
- The IHP SG13G2 kit under `$PDK_ROOT`.
- Python 3 with NumPy and pytest (`requirements.txt`).

Two commands do all the set-up and checking on a fresh machine:

| command | does |
|---|---|
| `make sim-typ` | builds the averaging logic and runs the whole modulator at +0.3 V, 1.2 V and 27 C, then prints the mean output code |
| `make test` | device tables, logic build, pytest, the logic testbench, the pending list, then `signoff run` whole on each configuration in `signoff/` |

`.ci/run` installs what is missing and calls `make test`. Other targets are
`make tables` (gm/ID, fT, gm/gds and intrinsic delay of `sg13_lv` into
`build/tables/`), `make testmode` and `make logic-tb`. `make layout extract`
and `make model` stop with an error until the drawn core and the model exist.

## Simulation time

The whole modulator has 687 MOS devices, 84 rppd resistors and 65 cap_cmim
capacitors. Its time points per clock cycle set the cost of the two long
benches, so we count them on every change of the benches.

| run | time step cap | points a cycle | wall time, one thread |
|---|---|---|---|
| first typical `modulator` run (226 cycles) | 0.2 ns | about 1,500 | did not finish in 60 min |
| `testmode`, tt, three samples (109 cycles) | 0.2 ns | 1,565 | 34 min each |
| `modulator`, tt (226 cycles) | 2 ns | 886 | 51 min |
| `testmode`, 25-cycle cut | 2 ns | 735 | 4.7 min |

The `.tran` step of ngspice also caps the time step, and at 0.2 ns it set
most of the points. A 2 ns cap leaves the edges to the breakpoints and the
error control, and gave the same comparator decisions and the same
modulator mean as the 0.2 ns and reltol 1e-3 runs we compared. The budget
in `signoff/wursa.toml` is 90 min for a modulator corner and 60 min for a
test-mode sample. With eight cores `.ci/run` on a clean clone took 59 min,
set by the three modulator corners running side by side (ss_cold is the
slowest). The CI aim of 45 minutes is not met yet.

## Layout of the project

| folder | contents |
|---|---|
| `circuits/` | one block a file: `sampler`, `dac`, `ota1`, `ota2`, `core`, `clkgen`, the wrappers `integrator1`, `integrator2` and the top `wursa` |
| `rtl/`, `tb/` | the averaging logic, its testbench and the d_cosim wrapper |
| `benches/` | the ngspice decks of the rows and their post scripts |
| `wursa/` | device tables and the measurement code (raw-file reader, SNDR and SFDR, transition finder, cycle records) |
| `tests/` | pytest tests of the measurement code, with their inputs in `tests/cases/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review table and the design failures |
