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
| pq | output | decision register clock: rises 40 to 50 ns into phase 1, after the last decision |
| orst | input | overload reset from the logic (`rtl/ovld.sv`), active high for one cycle: clears both integrators and the stored error on Cc; the logic raises it with rst and after four outer decisions in a row |

## 3. Operation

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
the DAC drivers that time. pd, which rises with the next phase 1, moves the DWA's pointer past the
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

## 4. Performance

Schematic figures below are from the CI run of commit c30c237 (`.ci/run` on a clean clone) and
simulate each block as its schematic with junction areas and estimated wire loads on every block
(`blocks/*_wires.sp`; integ1's are its whole extraction). Extracted figures simulate the drawn first
integrator's C-only extraction, from `signoff run signoff/integ1.toml` in the same run. The conditions
are the four sign-off corners: tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C), ss_hot (1.7 V, 85 C) and
ff_hot (1.9 V, 85 C), with the resistor and capacitor corners that go with them. The bench and the
worst corner are named beside each figure. Two rows miss and are listed in `signoff/pending`:
integ1's transfer error, once integ1 carries its whole extraction (`doc/failures.md` 40), and the
decisions against Y in the whole modulator (`doc/failures.md` 42).

| Parameter | Worst | Limit | Source | Bench, corner |
|---|---|---|---|---|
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

The drawn first integrator is 155,890 um2, clean in the kit's KLayout deck and
Magic's full rules, and matched by netgen against its schematic (`doc/integ1_layout.png`).

## 5. Tone on transistors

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
| H2 / H3 | -94.6 / -90.4 dBc |

The earlier run of commit 0967ae0 (79.1 dB, H2 -92.8, H3 -82.3 dBc) predates the comparator's memory
fix, the overload reset, the changes to OTA2 and the guard, and about one decision in a hundred of its
kind of run was a numerical artefact.

### The quantizer input against the model, and every decision (mod_tone)

`make mod_tone` (benches/mod_tone.sp, outside CI) runs the whole modulator as mod_dc does (16 cycles
of reset, 10 of warm-up, 200 counted, the same options) on the same -6 dBFS, 40 kHz tone, reads Y 1 ns
before pl every cycle and runs the ideal loop model on the same input samples and reset. One run, at
tt (signoff sim of benches/sweeps.toml, commit 48366cc, 2646 s of ngspice):

| Figure | Value |
|---|---|
| Q = Y - U2, rms over 200 cycles: transistors / model | 90.37 / 104.59 mV |
| vq_rms_err_pct (row model_agreement, <= 10 %) | 13.60 %, missed (doc/failures.md 52) |
| Y at the latch, lowest / highest | -494.8 / +477.2 mV (thresholds 2 to 13) |
| Decisions against Y: misses, worst (3 mV budget) | 6 of 3000, 1.21 mV (thresholds 5, 10 and 11) |
| Overload resets: transistors / model | 0 / 0 |

## 6. Crossings

Each block's shortest bench was run once outside CI (`make crossings`, configuration
`benches/sweeps.toml`) at four crossings of the transistor corners with the passive corners:
`bias_start`, `switch_ron`, `ota1_ac`, `settle`, `noise`, `comp_speed` and `ota2_ac` at commits d209e53
and ef7bc77; `clkgen_timing`, `phase1_timing`, `quant_thresh` and `qsum_weight` at commits 4ca46de to
f501048, after pq's RC was shortened by 5%. OTA2's lead network (commit 64a0d67) came later: its
margin at the first crossing is from `ota2_ac` on that commit. Every row that these benches judge holds
at the crossings, with the exceptions in the last column.

| Crossing | Worst figures | Exceptions |
|---|---|---|
| ss, low R and C, -40 C, 1.7 V | settling 52.4 ns, sampling switch 5.04 kOhm, bias 23.5 uA, OTA2 margin after pq 60.02 deg (64a0d67; 42.7 deg before), last decision to pq 2.03 ns, thresholds 1.14 mV, coupling weight +0.74 % (343113c; +1.06 % before OTA2's lead network) | none |
| ff, high R and C, 85 C, 1.7 V | settling 83.9 ns, bias 16.1 uA, window after pq 42.59 ns, latch error 2.92 mV, coupling weight +0.52 % | thresholds beyond 3.75 mV at k = 1-3 and 13-15 (scale about 1 % small) |
| ff, low R and C, 85 C, 1.7 V | settling 84.5 ns, noise 35.4 uVrms, bias 22.6 uA, coupling weight +0.78 % | thresholds beyond 3.75 mV at k = 1-3 and 13-15 (scale about 1 % small) |
| ff, high R and C, 85 C, 1.9 V | settling 79.3 ns, bias 16.6 uA, window after pq 41.2 ns (38.55 ns before pq's RC was shortened), thresholds 1.88 mV, coupling weight +0.52 % | none |

OTA2's CMFB replica and refresh capacitors changed after these runs (merge 2acf3ea). `phase1_timing` was
run again at two crossings on that design (commit a7b4e0e, `signoff sim` of `benches/sweeps.toml`):
at ss, low R and C, -40 C, Y's common mode +0.25 mV, latch error 1.12 mV and 2.29 ns from the last
decision to pq; at ff, high R and C, 85 C, 1.9 V, -0.40 mV, 1.20 mV and 8.59 ns. At the two fast,
1.7 V crossings (commit 415101f, the design of the CI run of a8d0e63): high R and C 0.25 mV, 1.11 mV and
8.11 ns; low R and C 0.48 mV, 1.02 mV and 5.24 ns.

The comparator's energy reads 0.54 to 0.72 pJ at the fast crossings, where its typical-only budget
does not apply.

## 7. Status

The loop model's characterisation bench `model_sndr` has a first cut (`benches/model_sndr.py`). It
simulates the first integrator, the sum and the outer comparators at the corner. On the schematic
(`signoff sim`) it reads the peak SNDR and the largest quantizer input against its range below.

| Corner | Peak SNDR | Quantizer input / range | ngspice CPU | Commit |
|---|---|---|---|---|
| tt | 68.69 dB | 0.9542 | 426 s | 2ee211b |
| ss_cold | 69.36 dB | 0.9606 | 310 s | 2ee211b |
| ss_hot | 69.31 dB | 0.9639 | 384 s | a798299 |
| ff_hot | 68.12 dB | 0.9571 | 484 s | a798299 |

The bench's code is the same at both commits. At tt the first integrator's per-code transfer error
costs 3.9 dB of the SNDR and the in-band noise, taken at its 50 uV limit, 1.9 dB (the model at
-5 dBFS on the same parameters, with one of them left out). The CPU time is over the bench's
budget of 3 minutes a corner. On the extracted first integrator (`signoff/integ1.toml`, tt,
eeaf714) the bench reads 54.42 dB and 0.9818 in 1987 s of ngspice CPU, 1705 s of them in the first
integrator's run: the drawn integrator's per-cycle transfer error, 1704 uV rms after the linear
terms against 245 uV on the schematic, misses the SNDR row.

The THD bench of the model, the model's agreement with the transistors, the DWA's bench and
OpenROAD flow, the sinc3 decimator and the chopped input stage are not built. In the whole modulator the decisions miss their 3 mV at every corner (row
`quant_decisions`, 5.41 mV at ss_cold), which `quant_thresh` does not show; the quantizer's thresholds
miss their 3 mV at the two fast, 1.7 V crossings; CI takes 67 minutes on 8 cores and 544 CPU-minutes
of ngspice (CI run of c30c237). `signoff/pending` lists every item
still open with its figure.
