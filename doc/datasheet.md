# Gatquill datasheet

## 1. Description

Gatquill is a switched-capacitor delta-sigma modulator for SKY130 (1.8 V devices of `sky130_fd_pr`). A
second-order low-distortion feedforward loop with a 16-level quantizer reaches a third-order noise
transfer function, NTF = (1 - z^-1)^3, by quantization-noise coupling: the quantization error of each
cycle is held on a capacitor branch and subtracted at the summing node one cycle later. The DAC
elements are selected by data-weighted averaging. The modulator samples at 5.12 MHz and is meant for a
160 kHz band (OSR 16). Its output is the quantizer's thermometer code, once a cycle; the DWA, written in
SystemVerilog, turns it into the DAC selection and a 4-bit code.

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

## 3. Operation

Each cycle starts with phase 1 (clk high). OTA2 sums the input, both integrator states and the stored
error onto its output, the comparators latch on pl, and on pq the coupling DAC turns OTA2's output into
the new quantization error. Phase 1 ends in a fixed order: p1e frees Cc's bottom plate, which then
holds the error, p1 takes the summing node off OTA2's virtual ground, and pq falls last, so that no
charge moves on Cc after it floats. pl falls with p1, so the comparators reconnect their gates to OTA2's
output, with their decision-dependent charge, only after Cc's switch is off. In phase 2 the first integrator takes
the input sampled at the end of phase 1 less the DAC level, and the second integrator follows it without
delay. The derived clocks of phase 1 are gated by it and fall with it.

Reset must be held for at least 16 cycles after the supply and the clock start. Each OTA's
switched-capacitor common-mode feedback starts from 0 V and needs about 8 cycles to bring its outputs off
the supply rail; until then the quantizer's thresholds are wrong.

## 4. Performance

Every figure below is a schematic simulation (sky130 device models, junction areas, no layout) from
the CI run of commit 9001d85; the bench and the worst corner are named beside it. The conditions are the
four sign-off corners: tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C), ss_hot (1.7 V, 85 C) and ff_hot (1.9 V,
85 C), with the resistor and capacitor corners that go with them.

| Parameter | Worst | Limit | Bench, corner |
|---|---|---|---|
| Mean code error, half-scale DC input, 200 cycles | 0.267 %FS | 1 %FS | `mod_dc`, tt |
| Power, every supply and reference | 1.22 mW | 2.0 mW | `mod_dc`, tt |
| In-band input-referred noise at 85 C (estimate from .noise and kT/C) | 35.1 uVrms | 50 uVrms | `noise`, ff_hot |
| integ1 settling to 0.02% of a full-scale step | 79.1 ns | 90 ns | `settle`, ss_cold |
| OTA1 DC gain / phase margin / common-mode margin | 74.0 dB / 79.6 deg / 93.0 deg | 60 dB / 60 deg / 45 deg | `ota1_ac` |
| OTA2 DC gain / phase margin / common-mode margin | 70.7 dB / 82.5 deg / 88.2 deg | 60 dB / 60 deg / 45 deg | `ota2_ac` |
| Input sampler distortion, -6 dBFS, 40 kHz | -89.1 dBc | -85 dBc | `sampler_thd`, ss_cold |
| Coupling weight error / Cdq/Cu error | +0.88 % / -0.18 % | 1 % | `qsum_weight` |
| Comparator offset sigma (40 samples) | 2.66 mV | 3 mV | `comp_offset`, ss_hot (worst of four corners; `signoff sim` of commit e9f085e) |
| Comparator memory of its last decision (40 samples) | 0.21 mV | 3 mV | `comp_offset`, ss_hot (same runs) |
| Quantizer threshold error, static / memory of X2 | 2.18 / 0.90 mV | 3 / 3 mV | `quant_thresh`, ff_hot / ss_cold (same runs) |
| Comparator decision, 1 mV / energy a decision | 3.70 ns / 0.458 pJ | 10 ns / 0.5 pJ | `comp_speed`, ss_cold / tt (same runs) |
| Bias outputs after a supply ramp from 0 V | 16.8 to 23.2 uA | 16 to 24 uA | `bias_start` |
| Clock non-overlap / earliest pl / window after pq | 2.30 ns / 30.2 ns / 41.1 ns | 1.5 ns / 30 ns / 40 ns | `clkgen_timing` |
| Clock generator power with its loads | 63.1 uW | 100 uW | `clkgen_timing`, tt |

The noise, settling and peak SNDR rows of the specification ask for the extracted first integrator; the
figures above are of its schematic.

## 5. Status

The first integrator is not drawn yet, so no figure comes from an extracted netlist. The Python model
of the loop (peak SNDR, overload, THD and the model's agreement with the transistors), the sinc3
decimator and the chopped input stage are not built. `signoff/pending` lists every item still open.
