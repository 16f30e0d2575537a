# Gatquill datasheet

## 1. Description

Gatquill is a switched-capacitor delta-sigma modulator for SKY130 (1.8 V devices of `sky130_fd_pr`). A
second-order low-distortion feedforward loop with a 16-level quantizer reaches a third-order noise
transfer function, NTF = (1 - z^-1)^3, by quantization-noise coupling: the quantization error of each
cycle is held on a capacitor branch and subtracted at the summing node one cycle later. The DAC
elements are selected by data-weighted averaging. The modulator samples at 5.12 MHz and is meant for a
160 kHz band (OSR 16). Its output is the quantizer's thermometer code, once a cycle; the DWA, written in
SystemVerilog, takes it into a decision register once the comparators have decided and turns it into
the DAC selection and a 4-bit code.

The blocks and their signals:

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

## 2. Pins

The analog top level `blocks/gatquill.sp` has the following ports.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| inp, inn | input | differential input, 0.6 V peak full scale, about vcm |
| vrefp, vrefn | input | references, 1.2 V and 0.6 V (0.6 V differential) |
| vcm | input | common mode, 0.9 V |
| clk | input | 5.12 MHz; phase 1 while high |
| rst | input | active high; clears both integrators and the DWA |
| t1..t15 | output | thermometer code from the comparators, held through phase 2 |
| s1..s15 | input | DAC selection from the DWA, valid in phase 2 |
| pd | output | DWA clock, rises with phase 1 |
| pq | output | decision register clock: rises 40 to 50 ns into phase 1 at the corners (51 ns at ff, high R and C, 1.9 V), after the last decision |
| orst | input | overload reset from the logic (`rtl/ovld.sv`), active high for one cycle: clears both integrators and the stored error on Cc; the logic raises it with rst and after four outer decisions in a row |

## 3. Timing and reset

Each cycle starts with phase 1 (clk high). OTA2 sums the input, both integrator states and the stored
error onto its output, the comparators latch on pl, and on pq the coupling DAC turns OTA2's output into
the new quantization error. Phase 1 ends in a fixed order: p1e frees Cc's bottom plate, which then
holds the error, p1 takes the summing node off OTA2's virtual ground, and pq falls last, so that no
charge moves on Cc after it floats. pl falls with p1, so the comparators reconnect their gates to OTA2's
output, with their decision-dependent charge, only after Cc's switch is off. In phase 2 the first integrator takes
the input sampled at the end of phase 1 less the DAC level, and the second integrator follows it without
delay. The derived clocks of phase 1 are gated by it and fall with it.

The logic takes the code once a cycle. The decision register (`rtl/decision_register.sv`) takes
t1..t15 as pq rises, at least 2 ns after the last comparator has decided (row
`phase1_decision_margin`, 4.34 ns at ss_cold in the CI run of c30c237). The DWA forms sel from the
registered code, and integ1 first uses sel when phase 2 begins, at least 40 ns after pq (row
`clkgen_pq_window`, 42.2 ns at ss_hot, same run), which leaves the selection logic, the bridges and
the DAC drivers that time. The logic (`rtl/dwa_logic.sv`: the decision register, the DWA and the overload
detector), routed by the kit's stock OpenROAD flow on sky130_fd_sc_hd (`dwa_flow`, `flow/dwa/`), meets
that budget at the library's slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) views with a 5 %
derate: 1.80 ns of setup slack (the thermometer inputs at slow) and 0.27 ns of hold slack (fast), no
routing violation (`make -j2 dwa_flow` on c36354f); the path from pq to sel keeps 27.79 ns of its 40 ns at slow (`signoff sim` of
the flow on 639a3cb). The SDC (`flow/dwa/dwa.sdc`) puts pq 55 ns into phase 1, later than any corner or
crossing does (51.04 ns at ff, high R and C, 1.9 V, doc/failures.md 45), so the paths from pq to the
next pd are timed short. rst is asynchronous and its release is not timed against pd or pq
(`signoff/pending`, `dwa_reset_release`). pd, which rises with the next phase 1, moves the DWA's pointer past the
registered code and clocks the overload detector.

After four decisions in a row at either end of the range (comparator 15 high, or comparator 1 low)
the logic raises orst for one cycle, which clears Ci1, Ci2 and Cc; the loop is then back in range
within tens of cycles: the `overload` bench at tt reads 32 cycles, Y's peak over the final 100 cycles
0.471 V (CI run of c30c237, section 4).

OTA2's output common mode sets the quantizer's scale, since the two-pair comparators read an offset
of Y's common mode from the ladder's as a scale error of the outer thresholds (about 2.2 mV for each
mV). Its switched-capacitor common-mode feedback therefore refreshes to vbr, the gate voltage at
which a replica of one whole side of OTA2's core, in the core's own finger widths and bias voltages,
sinks what its folding source leaves; refresh capacitors of 70 fF keep the switches' charge small
against them (doc/failures.md 33 and 34). A 25 kOhm and 0.146 pF lead network across OTA2's outputs
holds its phase-1 margin against the lag of Cc's output switch, and its pfet cascodes at L = 0.35 um
keep the folding nodes' pole above crossover (doc/failures.md 32 and 39).

Reset must be held for at least 16 cycles after the supply and the clock start. Each OTA's
switched-capacitor common-mode feedback starts from 0 V and needs about 8 cycles to bring its outputs off
the supply rail; until then the quantizer's thresholds are wrong.

## 4. Electrical characteristics

The table below gives every row's worst figure, its source and its run. Schematic figures are from the
CI run of commit 96e1af9 (`.ci/run` on a clean clone; it ended SIGNOFF FAIL only because `dwa_flow` failed
under `make`, mended in c36354f, doc/failures.md 60) and simulate each block as its schematic with
junction areas and estimated wire loads on every block (`blocks/*_wires.sp`; integ1's are its whole
extraction). Extracted figures simulate the drawn first integrator's C-only extraction, from `signoff
run signoff/integ1.toml` in the same run. Model figures come from the Python loop model
(`model/loop.py`) on parameters that its bench simulates at the corner: `model_thd` runs in CI, and
`model_sndr` and `mod_tone` run outside it (`make model_sndr`, `make mod_tone`), as CI's 560
CPU-minutes of ngspice do not hold them (section 8); each of their figures names its own run. The
conditions are the four sign-off corners: tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C), ss_hot (1.7 V,
85 C) and ff_hot (1.9 V, 85 C), with the resistor and capacitor corners that go with them. Rows that
miss are listed in `signoff/pending` with their figures.

| Parameter | Worst | Limit | Source | Bench, corner, run |
|---|---|---|---|---|
| Peak SNDR in 160 kHz at -5 dBFS or less | 68.12 dB | 68 dB | model, schematic parameters | `model_sndr`, ff_hot (tt 68.69, ss_cold 69.36, ss_hot 69.31 dB); `signoff sim` of 2ee211b and a798299, outside CI |
| The same | 54.42 dB at tt (missed) | 68 dB | model, extracted integ1 | `model_sndr` of `benches/sweeps_integ1.toml`, tt only, eeaf714, outside CI (doc/failures.md 58) |
| Largest quantizer input at -5 dBFS over 40 offset and scale draws and coupling errors of -5, 0 and +5 %, against 0.64 V | 0.9639 | 1 | model, schematic parameters | `model_sndr`, ss_hot; same runs |
| The same | 0.9818 at tt | 1 | model, extracted integ1 | `model_sndr`, tt only, eeaf714 |
| THD at -6 dBFS, 40 kHz, worst of 40 samples of the DAC's and the coupling branch's units | -91.14 dBc (sample 36) | -72 dBc | model on each sample's simulated units | `model_thd`, tt |
| SFDR, the same samples (stretch goal) | 89.4 dB | 82 dB | the same | `model_thd`, tt |
| Quantizer input, transistors against the model, rms over 200 cycles | 15.03 % at ff_hot (missed; tt 13.60, ss_cold 10.86, ss_hot 8.30 %) | 10 % | schematic and ideal model | `mod_tone`, 48366cc, outside CI (doc/failures.md 52) |
| Mean code error, half-scale DC input, 200 cycles | 0.067 %FS | 1 %FS | schematic | `mod_dc`, ss_cold (0 at the other three) |
| Power, every supply and reference | 1.61 mW | 2.0 mW | schematic | `mod_dc`, tt |
| In-band input-referred noise at 85 C (estimate from .noise and kT/C) | 35.3 uVrms | 50 uVrms | schematic | `noise`, ff_hot |
| The same | 35.3 uVrms | 50 uVrms | extracted | `noise`, ff_hot |
| integ1 settling to 0.02% of a full-scale step | 79.8 ns | 90 ns | schematic | `settle`, ss_hot |
| The same | 81.6 ns | 90 ns | extracted | `settle`, ss_hot |
| integ1 overshoot, phase-1 step / CM step | 0.006 % / 0 % | 9 % / 23 % | extracted | `integ1_step` |
| X1's step as phase 1 begins, whole modulator | 2.25 uV rms | 50 uV rms | schematic | `mod_dc`, ss_hot |
| Quantizer decisions against Y 1 ns before pl, whole modulator, largest miss | 5.41 mV (missed) | 3 mV | schematic | `mod_dc`, ss_cold (3.81 mV at tt) |
| integ1 transfer error against Cs (U - V) / Ci, rms / worst | 197 / 1058 uV (missed) | 25 / 50 uV | schematic with integ1's extraction | `integ1_transfer`, ff_hot |
| integ1 input-referred offset sigma, 40 samples | 1.19 mV | 1.45 mV | schematic | `integ1_offset`, tt |
| OTA1 DC gain / phase margin / common-mode margin | 74.4 dB / 75.7 deg / 92.2 deg | 60 dB / 60 deg / 45 deg | schematic | `ota1_ac`, ss_hot / ff_hot / ff_hot |
| OTA2 DC gain / phase margin in its phase-1 network / common-mode margin | 67.0 dB / 68.8 deg / 87.8 deg | 60 dB / 60 deg / 45 deg | schematic | `ota2_ac`, ss_hot / ss_cold / ss_cold |
| Input sampler distortion, -6 dBFS, 40 kHz | -89.2 dBc | -85 dBc | schematic | `sampler_thd`, ss_cold |
| Coupling weight error / level term of the capture | +0.81 % (ff_hot) / -0.94 mV (ss_cold) | 1 % / 3 mV | schematic | `qsum_weight` |
| Comparator offset sigma, 40 samples / memory | 2.71 mV (ss_hot) / 1.56 mV (ff_hot) | 3 mV / 3 mV | schematic | `comp_offset` |
| Quantizer threshold error, static / memory of X2 | 1.59 / 0.86 mV | 3 / 3 mV | schematic | `quant_thresh`, ss_cold / ss_hot |
| Error on Y at the latch / last decision to pq / Y's common mode | 1.47 mV (ss_cold) / 4.34 ns (ss_cold) / 0.39 mV (ff_hot) | 3 mV / 2 ns / 1 mV | schematic | `phase1_timing` |
| Comparator decision, 1 mV / energy a decision | 3.89 ns / 0.4525 pJ | 10 ns / 0.5 pJ | schematic | `comp_speed`, ss_cold / tt |
| Bias outputs after a supply ramp from 0 V | 16.8 to 23.2 uA | 16 to 24 uA | schematic | `bias_start` |
| Clock non-overlap / window after pq / clock generator power | 2.57 ns / 42.2 ns / 93.2 uW | 1.5 ns / 40 ns / 100 uW | schematic | `clkgen_timing`, ff_hot / ss_hot / tt |
| Overload recovery, +1.2 FS for 30 cycles then half scale | 32 cycles | 50 cycles | schematic | `overload`, tt |
| Comparator threshold scale error sigma at Y = 560 mV, 40 samples | 0.476 % (ss_cold) | 0.5 % | schematic | `comp_offset` |
| DWA bench: selections against the Python reference / unknown outputs after reset | 0 / 0 | 0 / 0 | logic (Icarus) | `dwa_bench` |
| DWA logic routed: setup / hold slack, routing violations | 1.798 / 0.266 ns, 0 (`make -j2 dwa_flow` on c36354f; the CI run's flow failed, doc/failures.md 60) | >= 0 / >= 0 ns, 0 | logic (OpenROAD, sky130_fd_sc_hd slow and fast, 5 % derate) | `dwa_flow` |

The drawn first integrator is 155,890 um2, clean in the kit's KLayout deck and
Magic's full rules, and matched by netgen against its schematic (`doc/integ1_layout.png`).

## 5. Curves

The main curves are below; `tools/plot_model.py` draws the model's three (generated files, committed
with their generator; the runs they read are named in each line), and the layout picture comes from
`make layout`.

- `doc/ntf.png`: |NTF| of the loop, (1 - z^-1)^3, beside the (1 - z^-1)^2 of the two integrators
  without the coupling branch; analytic.
- `doc/model_sndr.png`: SNDR in 160 kHz against input level, the ideal loop and the loop on
  `model_sndr`'s parameters on the schematic at ff_hot, its worst corner (`make model_sndr CORNER=ff_hot` on
  c36354f: 68.12 dB, 0.9571, as in the runs of section 4); the extracted integ1's curve is not drawn, as
  its run (33 CPU-minutes) was not repeated for its parameters.
- `doc/model_spectrum.png`: the codes' spectrum at -6 dBFS, 39.7 kHz, of the ideal loop model (16384
  codes) and of the transistors in `mod_tone` at ff_hot (200 codes, 48366cc, outside CI). The 200 codes
  hold 1.6 periods of the tone, so the transistors' curve below about 300 kHz is the window's leakage of
  the tone, not the noise floor.
- `doc/integ1_layout.png`: the drawn first integrator.

## 6. The modulator on a tone, on transistors

The whole modulator on transistors at tt with the DWA in d_cosim was run with a -6 dBFS, 40 kHz tone
(`make tone`, 6706 s of ngspice, the blocks and tone deck of commit 87b9778 with its modulator fixture:
the time-point guard across pl and the decisions handed to the DWA at one instant, doc/failures.md 36).
Its 512 codes after 16 cycles of reset and 32 of warm-up, four periods of the tone, were analysed with
a Hann window: the tone takes its bin and the two beside it, bins 0 and 1 are left out, and every other
bin up to 160 kHz (bin 16) counts as noise and distortion. The same analysis gives 81.5 dB on the codes
of an ideal loop (`tests/test_band_sndr.py`, a different code sequence); why the transistors' one
reads 2.7 dB higher is not analysed.

| Figure | Value |
|---|---|
| SNDR in 160 kHz | 84.2 dB |
| Per-bin noise floor of the record (84.2 dB over its 12 noise bins) | about -95 dBc |
| H3 | -90.4 dBc, about 5 dB above the floor |

H2, read at -94.6 dBc, lies on the record's floor and is not quoted as a harmonic (design review
R29); a longer record or a fit at the known harmonics would give it.

The earlier run of commit 0967ae0 (79.1 dB, H2 -92.8, H3 -82.3 dBc) predates the comparator's memory
fix, the overload reset, the changes to OTA2 and the guard, and about one decision in a hundred of its
kind of run was a numerical artefact.

### The quantizer input against the model, and every decision (mod_tone)

`make mod_tone` (`benches/mod_tone.sp`, outside CI) runs the whole modulator as `mod_dc` does (16
cycles of reset, 10 of warm-up, 200 counted, the same options) on a -6 dBFS, 40 kHz tone, reads Y 1 ns
before pl every cycle and runs the ideal loop model on the same input samples and reset. It was run
once at each corner on the deck of commit 48366cc and the post script of b5fe214 (`signoff sim` of
`benches/sweeps.toml`; tt in that commit's worktree, the other three from an archive of it); the table
gives what each printed.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Q = Y - U2, rms over 200 cycles, transistors (model: 104.59 mV) | 90.37 mV | 93.23 mV | 95.91 mV | 88.86 mV |
| vq_rms_err_pct (row model_agreement, <= 10 %) | 13.60 % | 10.86 % | 8.30 % | 15.03 % |
| Decisions that disagree with Y, of 3000 | 6 | 11 | 10 | 4 |
| Largest miss (3 mV budget), at threshold | 1.21 mV, k11 | 5.04 mV, k03 | 5.27 mV, k13 | 3.56 mV, k13 |
| Thresholds with a miss | 5, 10, 11 | 3-6, 10-12 | 3-7, 12, 13 | 4, 5, 12, 13 |
| ngspice CPU | 2646 s | 2617 s | 2548 s | 2732 s |

Y runs from about -495 to +477 mV, so thresholds 2 to 13 are judged. The misses fall on both halves of
the quantizer and are largest at the outer thresholds that Y crosses (design review R25). A fit of the
tt run's rows reads integ1's gain 2.1 % low, which alone puts the model at 12.4 %; the model takes no
measured parameter in this bench yet (doc/failures.md 52).

## 7. Crossings

Each block's shortest bench was run once outside CI (`make crossings`, configuration
`benches/sweeps.toml`) at four crossings of the transistor corners with the passive corners:
`bias_start`, `switch_ron`, `ota1_ac`, `settle`, `noise`, `comp_speed` and `ota2_ac` at commits d209e53
and ef7bc77; `clkgen_timing`, `phase1_timing`, `quant_thresh` and `qsum_weight` at commits 4ca46de to
f501048, after pq's RC was shortened by 5%. OTA2's lead network (commit 64a0d67) came later: its
margin at the first crossing is from `ota2_ac` on that commit. OTA1 changed after these runs, and
`settle` came to step integ1 inside the analog top level, so `ota1_ac`, `settle` and `noise` were run
again on commit d87f2c9 (`signoff sim` of `benches/sweeps.toml`, schematic); their figures below are
from those runs, and OTA1 reads at least 71.2 dB and 81.0 deg there. Every row that these benches
judge holds at the crossings, with the exceptions in the last column.

| Crossing | Worst figures | Exceptions |
|---|---|---|
| ss, low R and C, -40 C, 1.7 V | settling 53.6 ns, sampling switch 5.04 kOhm, bias 23.5 uA, OTA2 margin after pq 60.02 deg (64a0d67; 42.7 deg before), last decision to pq 2.03 ns, thresholds 1.14 mV, coupling weight +0.74 % (343113c; +1.06 % before OTA2's lead network) | none |
| ff, high R and C, 85 C, 1.7 V | settling 86.7 ns, bias 16.1 uA, window after pq 42.59 ns, latch error 2.92 mV, coupling weight +0.52 % | thresholds beyond 3.75 mV at k = 1-3 and 13-15 (scale about 1 % small) |
| ff, low R and C, 85 C, 1.7 V | settling 53.4 ns, noise 36.7 uVrms, bias 22.6 uA, coupling weight +0.78 % | thresholds beyond 3.75 mV at k = 1-3 and 13-15 (scale about 1 % small) |
| ff, high R and C, 85 C, 1.9 V | settling 83.1 ns, bias 16.6 uA, window after pq 41.2 ns (38.55 ns before pq's RC was shortened), thresholds 1.88 mV, coupling weight +0.52 % | none |

OTA2's CMFB replica and refresh capacitors changed after these runs (merge 2acf3ea). `phase1_timing` was
run again at two crossings on that design (commit a7b4e0e, `signoff sim` of `benches/sweeps.toml`):
at ss, low R and C, -40 C, Y's common mode +0.25 mV, latch error 1.12 mV and 2.29 ns from the last
decision to pq; at ff, high R and C, 85 C, 1.9 V, -0.40 mV, 1.20 mV and 8.59 ns. At the two fast,
1.7 V crossings (commit 415101f, the design of the CI run of a8d0e63): high R and C 0.25 mV, 1.11 mV and
8.11 ns; low R and C 0.48 mV, 1.02 mV and 5.24 ns.

The comparator's energy reads 0.54 to 0.72 pJ at the fast crossings, where its typical-only budget
does not apply.

## 8. Design review and what stays open

Every case of the design reviews has its row in `doc/design_review.rst`: its severity, fix, test or run,
status and figure. `signoff/pending` lists every row, cell and item still open with its figure; the main
ones are these.

- The model's rows run outside CI. CI took 63 minutes on 8 cores and 506 CPU-minutes of ngspice
  (96e1af9), against the 50 minutes and 400 CPU-minutes set before the model's benches and the
  specification's aim of 30 minutes; `model_sndr` (27 CPU-minutes at the four schematic corners, about 33
  a corner on the extracted integ1) and `mod_tone` (about 45 a corner) would take it past its 560
  (`ci_time`, design review R28).
- On the extracted first integrator the model reads 54.42 dB at tt: the drawn integrator's per-cycle
  transfer error, 1704 uV rms after its linear terms against 245 uV on the schematic, misses the SNDR
  row (`model_sndr` of eeaf714; doc/failures.md 40 and 58). The mirrored floorplan of design review R27
  is the next step. The schematic, which carries that extraction as integ1's wire load, misses
  `integ1_transfer_*` too.
- In the whole modulator the decisions miss their 3 mV at every corner: `quant_decisions` in `mod_dc`
  (5.41 mV at ss_cold) and in `mod_tone` (5.27 mV at ss_hot), on both halves of the quantizer, while
  `quant_thresh` holds 1.59 mV; the cause is open (R25).
- The quantizer input on transistors reads 8 to 15 % below the ideal model's (`model_agreement`, 10 %).
- The model's parameters not yet simulated by its bench are taken at their rows' bounds or ideal
  (`model_sndr_budgets`); the kit's loaded MIM mismatch is six times below the signoff notes'
  (`mim_mismatch_coefficient`); the OTAs' output swing is not measured (`ota_swing`); the logic's reset
  release is not timed (`dwa_reset_release`).
- The sinc3 decimator and the chopped input stage are not built.
