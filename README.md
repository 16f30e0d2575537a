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
                              +-- [rtl: DWA, register] <-------+--> code, once a cycle
 clk --> [clkgen: p1 p1e p2 p2e pl pq pd]            [bias: constant-gm, 2 x 20 uA]
```

## 1. Results

The figures below are from the CI run of commit 96e1af9 (`.ci/run` on a clean clone, 63 minutes on
8 cores, 506 CPU-minutes of ngspice) unless a row names another run. "Schematic" figures simulate
every block as its schematic with junction areas and estimated wire loads on every block (`signoff run
signoff/gatquill.toml`). "Extracted" figures simulate the drawn first integrator's C-only extraction
(`signoff run signoff/integ1.toml`, same run). "Model" figures come from the Python loop model
(`model/loop.py`) on parameters that its bench simulates at the corner: `model_thd` runs in CI;
`model_sndr` and `mod_tone` run outside it (`make model_sndr`, `make mod_tone`), as CI's 560
CPU-minutes of ngspice do not hold them, and their figures name their runs. "Worst" is the worst of the
four corners (tt, ss_cold, ss_hot, ff_hot) unless the row names one. In that run `signoff/integ1.toml`
ended `SIGNOFF OPEN` and `signoff/gatquill.toml` `SIGNOFF FAIL`, only because `dwa_flow` failed under
`make` (mended in c36354f, doc/failures.md 60; its figures below are from `make -j2 dwa_flow` on that
commit); every other row that failed is on `signoff/pending`, with its figure.

| Row of the specification | Limit | Worst | Source | Bench, corner, run | Status |
|---|---|---|---|---|---|
| Peak SNDR at <= -5 dBFS (`sndr_peak`) | >= 68 dB | 68.12 dB / 54.42 dB at tt | model: schematic / extracted parameters | `model_sndr`, ff_hot / tt; `signoff sim` of a798299 / eeaf714, outside CI | met / missed (R27); outside CI |
| No quantizer overload at -5 dBFS (`no_overload`) | <= 1 | 0.9639 / 0.9818 at tt | model: schematic / extracted parameters | `model_sndr`, ss_hot / tt; the same runs, outside CI | met; outside CI |
| THD at -6 dBFS, 40 kHz, worst of 40 samples (`thd`) | <= -72 dBc | -91.14 dBc (sample 36) | model on each sample's units | `model_thd`, tt | met |
| In-band noise at 85 C (`noise`) | <= 50 uVrms | 35.3 uVrms / 35.3 uVrms | schematic / extracted | `noise`, ff_hot | met |
| Settling of integ1 to 0.02% (`settling`) | <= 90 ns | 79.8 ns / 81.6 ns | schematic / extracted | `settle`, ss_hot | met |
| Mean code against a half-scale DC input (`dc_accuracy`, `function_tt`) | <= 1 %FS | 0.067 %FS (0 at tt) | schematic | `mod_dc`, ss_cold | met |
| OTA1 DC gain, phase margin, CM margin | 60 dB, 60 deg, 45 deg | 74.4 dB, 75.7 deg, 92.2 deg | schematic | `ota1_ac`, ss_hot / ff_hot / ff_hot | met |
| OTA2 DC gain, phase margin in its phase-1 network, CM margin | 60 dB, 60 deg, 45 deg | 67.0 dB, 68.8 deg, 87.8 deg | schematic | `ota2_ac`, ss_hot / ss_cold / ss_cold | met |
| Start-up of both bias outputs (`startup_iref1`, `startup_iref2`) | 16 to 24 uA | 16.8 / 23.2 uA | schematic | `bias_start`, ss_cold / ff_hot | met |
| Power at typical (`power`) | <= 2.0 mW | 1.61 mW | schematic | `mod_dc`, tt | met |
| Model against transistors (`model_agreement`) | <= 10 % | 15.03 % at ff_hot (tt 13.60, ss_cold 10.86, ss_hot 8.30) | schematic and ideal model | `mod_tone`, 48366cc, outside CI | missed; outside CI |
| DWA bench and reset test (`dwa_bench`, `dwa_reset`) | 0, 0 | 0 / 0 | logic (Icarus) | `dwa_bench` | met |
| DWA routed: setup, hold, violations (`dwa_*_slack`, `dwa_route`) | >= 0, >= 0 ns, 0 | 1.798 / 0.266 ns, 0 (`make -j2 dwa_flow` on c36354f; the CI run's flow failed, doc/failures.md 60) | logic (OpenROAD, sky130_fd_sc_hd slow and fast, 5 % derate) | `dwa_flow` | met |
| Stretch: peak SNDR, SFDR | >= 72 dB, >= 82 dB | 68.12 dB (outside CI) / 89.4 dB | model | `model_sndr` / `model_thd`, tt | not met / met |

The project's own rows answer the design review (`doc/design_review.rst`); the main ones are below,
from the same run.

| Project row | Limit | Worst | Bench, corner |
|---|---|---|---|
| `integ1_phase1_step` (X1's step as phase 1 begins, whole modulator) | <= 50 uV rms | 2.25 uV rms | `mod_dc`, ss_hot |
| `quant_decisions` (decisions against Y in the whole modulator) | <= 3 mV | 5.41 mV (3.81 at tt) | `mod_dc`, ss_cold (missed, listed) |
| `integ1_transfer_rms`, `integ1_transfer_worst` (integ1 alone) | <= 25 / 50 uV | 197 / 1058 uV | `integ1_transfer`, ff_hot (missed, listed) |
| `integ1_offset_sigma` | <= 1.45 mV | 1.19 mV | `integ1_offset`, tt, 40 samples |
| `quant_thresh_static`, `quant_thresh_memory` | <= 3 mV | 1.59 / 0.86 mV | `quant_thresh`, ss_cold / ss_hot |
| `phase1_latch_error`, `phase1_decision_margin`, `y_common_mode` | <= 3 mV, >= 2 ns, <= 1 mV | 1.47 mV, 4.34 ns, 0.39 mV | `phase1_timing`, ss_cold / ss_cold / ff_hot |
| `coupling_weight` | within 1 % | +0.81 % | `qsum_weight`, ff_hot |
| `comp_offset_sigma`, `comparator_memory` | <= 3 mV, within 3 mV | 2.71 mV, 1.56 mV | `comp_offset`, ss_hot / ff_hot, 40 samples |
| `comp_energy` | <= 0.5 pJ | 0.4525 pJ | `comp_speed`, tt |
| `overload_recovery` | <= 50 cycles | 32 | `overload`, tt |
| `dwa_match` (DWA selection against the Python reference) | 0 cycles | 0 | `mod_dc`, every corner |
| `clkgen_order`, `clkgen_pq_window`, `clkgen_power` | 1, >= 40 ns, <= 100 uW | 1, 42.2 ns, 93.2 uW | `clkgen_timing`, ss_hot / tt |
| `sampling_switch_ron` | <= 6 kOhm | 5.04 kOhm | `switch_ron`, ss_cold |
| `ota1_overshoot_p1`, `ota1_cm_overshoot` (extracted) | <= 9 %, <= 23 % | 0.006 %, 0 % | `integ1_step` |

The whole modulator on a -6 dBFS, 40 kHz tone (`mod_tone`, outside CI, 200 counted cycles at each
corner, deck of 48366cc) misses 3 mV in its decisions at ss_cold, ss_hot and ff_hot (5.27 mV worst, at
ss_hot, on both halves of the quantizer; 1.21 mV at tt). An older, longer tone at tt (`make tone`, 512
codes, blocks of 87b9778, before the wire loads and the decision register) gives 84.2 dB SNDR in 160 kHz,
with H3 at -90.4 dBc above the record's per-bin floor of about -95 dBc. The curves are in `doc/` (the
NTF, the model's SNDR against level and spectrum, the tone, a DC run and the drawn first integrator);
the datasheet is `doc/datasheet.md`.

## 2. Set-up and use

The project needs ngspice 45 (with XSPICE and d_cosim), Icarus Verilog, Magic, netgen, KLayout, Yosys and
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the sky130A PDK under `$PDK_ROOT`, Python 3 with numpy, matplotlib, gdstk and pytest, and `signoff`, the project's sign-off
command. The last line of `signoff run` is its verdict: only `SIGNOFF PASS` is signed off, and
`SIGNOFF OPEN` means that every item still failing is on `signoff/pending`.

```
make run     # the whole modulator at typical on transistors: prints its figures, plots doc/mod_dc_tt.png
make test    # what CI runs: pytest, the layout, then signoff run of signoff/gatquill.toml and signoff/integ1.toml
```

One bench at one corner runs as `make BENCH CORNER=ss_cold` (for example `make settle`). Runs too long
for CI are made by hand from `benches/sweeps.toml` and `benches/sweeps_integ1.toml`, with their results
recorded in the datasheet and `signoff/pending`: `make model_sndr CORNER=...` (the loop model
characterised on the schematic, 310 to 484 s of ngspice a corner) and `make model_sndr_integ1
CORNER=...` (on the extracted integ1, 1987 s at tt), `make mod_tone CORNER=...` (the quantizer input
against the loop model and every decision on a -6 dBFS tone, about 2650 s a corner), `make tone` (a
512-code tone, about 100 minutes) and `make crossings` (each block's shortest bench at the four
crossings of transistor and passive corners). `make layout` draws integ1 (`build/layout/integ1.gds`,
never committed) and its picture; `python3 tools/plot_model.py doc --case LABEL=RUN/parameters.json
--tone RUN` draws the model's curves.

`.ci/run` installs the Python packages, checks the tools, runs `make test` with an empty HOME,
prints each bench's ngspice CPU-minutes and their total, and prints `signoff/pending`. On 8 cores it
took 63 minutes for commit 96e1af9 (506 CPU-minutes of ngspice, 185 of them the whole
modulator's DC runs), over the 50 minutes and 400 CPU-minutes that the project sets before the model's
benches come and the 30 minutes that the specification aims at; `signoff/pending` keeps that as
`ci_time`, with each bench's share and the settings tried.

## 3. Layout of the repository

| Folder | Content |
|---|---|
| `blocks/` | one hand-written subcircuit a file; `gatquill.sp` is the analog top; `*_wires.sp` hold estimated wire loads |
| `benches/` | ngspice decks and their post scripts, one a row of the specification or a review finding |
| `rtl/` | the decision register, the DWA and the overload detector in SystemVerilog (`dwa_logic.sv`), and its d_cosim wrapper |
| `model/` | the loop model (`loop.py`, `figures.py`), the Python DWA and overload references, and the measurement code of the benches |
| `layout/` | the gdstk script that draws integ1, and its schematic and empty wire-load files for `integ1.toml` |
| `tests/` | pytest: the loop model, the DWA against its reference, the benches' measurement code, planted faults |
| `tools/` | gm/ID and inverter delay tables built from the kit, and plot scripts |
| `flow/` | the DWA logic's OpenROAD settings and SDC (`dwa_flow`) |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `doc/` | datasheet, plots, design failures (`failures.md`) and the design review table (`design_review.rst`) |
