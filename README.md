# Gatquill

Gatquill is a delta-sigma modulator IP on SKY130 for the receive channel of an ultrasonic ranging
sensor. It aims at 68 dB peak SNDR in a 160 kHz band at an oversampling ratio of 16 (5.12 MS/s). The loop
has two switched-capacitor integrators, a 16-level quantizer with data-weighted averaging, and
quantization-noise coupling: the quantization error is held on a capacitor branch and subtracted one
cycle later at the summing node, which adds a third zero, NTF = (1 - z^-1)^3.

```
            1 kOhm/side                        X1                        X2 (phase 2)
 inp,inn ---/\/\---+--> [integ1: 15-unit DAC, OTA1] ---> [integ2: OTA2] -----------+
                   |          ^ s1..s15                      ^   | Y, then -E      |
                   |          |                              |   | (phase 1)       |
                   +----------|--> [qsum: Cu U + C1 X1 + C2 X2 - Cc E + Cdq V] <---+
                              |                              |   v
                              |                        [quantizer: 15 StrongARM, ladder]
                              |                                  | t1..t15
                              +-------------- [rtl/dwa.sv] <-----+--> code, once a cycle
 clk --> [clkgen: p1 p1e p2 p2e pl pq pd]            [bias: constant-gm, 2 x 20 uA]
```

## 1. Results

The figures below are from the CI run (`.ci/run`, whole `signoff run`) of commit 9001d85, on the
schematics with junction areas; nothing is drawn yet. "Worst" is the worst of the four corners (tt,
ss_cold, ss_hot, ff_hot) unless the row names one. The run ended `SIGNOFF OPEN`: the rows marked not
built, and every other open item, are on `signoff/pending`.

| Row of the specification | Limit | Worst | Bench, corner | Status |
|---|---|---|---|---|
| Peak SNDR at <= -5 dBFS (`sndr_peak`) | >= 68 dB | none | `model_sndr` | not built |
| No quantizer overload at -5 dBFS (`no_overload`) | <= 1 | none | `model_sndr` | not built |
| THD at -6 dBFS, 40 kHz, worst of 40 samples (`thd`) | <= -72 dBc | none | `model_thd` | not built |
| In-band noise at 85 C (`noise`) | <= 50 uVrms | 35.1 uVrms | `noise`, ff_hot | met on the schematic |
| Settling of integ1 to 0.02% (`settling`) | <= 90 ns | 79.1 ns | `settle`, ss_cold | met on the schematic |
| Mean code against a half-scale DC input (`dc_accuracy`) | <= 1 %FS | 0.267 %FS | `mod_dc`, tt | met |
| OTA1 DC gain (`ota1_gain`) | >= 60 dB | 74.0 dB | `ota1_ac`, ss_hot | met |
| OTA1 phase margin, both phases (`ota1_pm`) | >= 60 deg | 79.6 deg | `ota1_ac`, ff_hot | met |
| OTA1 common-mode margin (`ota1_cm_pm`) | >= 45 deg | 93.0 deg | `ota1_ac`, ff_hot | met |
| OTA2 DC gain (`ota2_gain`) | >= 60 dB | 70.7 dB | `ota2_ac`, ss_hot | met |
| OTA2 phase margin, both configurations (`ota2_pm`) | >= 60 deg | 82.5 deg | `ota2_ac`, ss_cold | met |
| OTA2 common-mode margin (`ota2_cm_pm`) | >= 45 deg | 88.2 deg | `ota2_ac`, ss_cold | met |
| Power at typical (`power`) | <= 2.0 mW | 1.22 mW | `mod_dc`, tt | met |
| Model against transistors (`model_agreement`) | <= 10 % | none | `mod_tone` | not built |
| Stretch: peak SNDR, SFDR | >= 72 dB, >= 82 dB | none | `model_sndr`, `model_thd` | not built |

The project's own rows answer the design review; the main ones are below, from the same run.

| Project row | Limit | Worst | Bench, corner |
|---|---|---|---|
| `first_cut_dc_tt` | <= 1 %FS | 0.267 %FS | `mod_dc`, tt |
| `dwa_match` (DWA selection against the Python reference) | 0 cycles | 0 of 212 | `mod_dc`, every corner |
| `comp_offset_sigma` | <= 3 mV | 2.28 mV | `comp_offset`, tt, 40 samples |
| `coupling_weight` | within 1 % | +0.88 % | `qsum_weight`, ff_hot |
| `cdq_ratio` | within 1 % | -0.18 % | `qsum_weight`, ss_cold |
| `sampler_thd` | <= -85 dBc | -89.1 dBc | `sampler_thd`, ss_cold |
| `clkgen_pl_delay` | >= 30 ns | 30.2 ns | `clkgen_timing`, ff_hot |
| `bias_iref1`, `bias_iref2` | 16 to 24 uA | 16.8 / 23.2 uA | `bias_start`, ss_cold / ff_hot |

The codes of the whole modulator at tt are plotted in `docs/mod_dc_tt.png` (same run).

## 2. Set-up and use

The project needs ngspice 45 (with XSPICE and d_cosim), Icarus Verilog, the sky130A PDK under
`$PDK_ROOT`, Python 3 with numpy, matplotlib and pytest, and `signoff`, the project's sign-off
command. The last line of `signoff run` is its verdict: only `SIGNOFF PASS` is signed off, and
`SIGNOFF OPEN` means that every item still failing is on `signoff/pending`.

```
make run     # the whole modulator at typical on transistors: prints its figures, plots docs/mod_dc_tt.png
make test    # what CI runs: pytest, then signoff run signoff/gatquill.toml
```

One bench at one corner runs as `make BENCH CORNER=ss_cold` (for example `make settle`).
`.ci/run` installs the Python packages, checks the tools, runs `make test` with an empty HOME and
prints `signoff/pending`.

## 3. Layout of the repository

| Folder | Content |
|---|---|
| `blocks/` | one hand-written subcircuit a file; `gatquill.sp` is the analog top |
| `benches/` | ngspice decks and their post scripts, one a row of the specification or a review finding |
| `rtl/` | the DWA in SystemVerilog and its d_cosim wrapper |
| `model/` | the Python DWA reference and the measurement code of the benches |
| `tests/` | pytest: the DWA against its reference, the measurement code, planted faults |
| `tools/` | gm/ID and inverter delay tables built from the kit, and plot scripts |
| `signoff/` | the configuration, the locked limits and the pending list |
| `docs/` | datasheet, plots, design failures, the review table |
| `doc/` | the design review record |
