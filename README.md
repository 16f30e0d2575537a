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

The figures below are from the last `signoff run` of `signoff/gatquill.toml` (schematic, with
estimated junction areas; nothing is drawn yet). A row marked unmet is on `signoff/pending`.

RESULTS_TABLE

## 2. Set-up and use

The project needs ngspice 45 (with XSPICE and d_cosim), Icarus Verilog, the sky130A PDK under
`$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib and pytest, and `signoff`, the project's sign-off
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
