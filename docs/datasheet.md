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
the new quantization error, which is left on Cc when phase 1 ends. In phase 2 the first integrator takes
the input sampled at the end of phase 1 less the DAC level, and the second integrator follows it without
delay. The derived clocks of phase 1 are gated by it and fall with it.

Reset must be held for at least 16 cycles after the supply and the clock start. Each OTA's
switched-capacitor common-mode feedback starts from 0 V and needs about 8 cycles to bring its outputs off
the supply rail; until then the quantizer's thresholds are wrong.

## 4. Performance

Every figure below is a schematic simulation (sky130 device models, estimated junction areas, no
layout); the run that made it is named beside it.

PERFORMANCE_TABLE

## 5. Status

The first integrator is not drawn yet, so no figure comes from an extracted netlist. The Python model
of the loop (peak SNDR, overload, THD and the model's agreement with the transistors), the sinc3
decimator and the chopped input stage are not built. `signoff/pending` lists every item still open.
