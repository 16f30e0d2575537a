# Gatquill review table

Each finding of the design review is answered by a test or a run of the project. The findings and their
fixes are recorded in `doc/design_review.rst`; this table gives the status of each answer. Figures are
schematic simulations from the CI run (`.ci/run`, whole `signoff run`) of commit 9001d85 unless the
row says otherwise.

## 1. First review

The table below follows the findings R1 to R11 in order.

| Finding | Test or run | Status | Figure |
|---|---|---|---|
| R1 comparator offset overloads the quantizer | `comp_offset`, 40 mismatch samples at tt, row `comp_offset_sigma` (sigma <= 3 mV); `no_overload` with offsets drawn | comparator part met; the model part is not built | sigma 2.28 mV over 40 samples at tt |
| R2 capacitor ratios and threshold scale | `qsum_weight` at every corner, rows `coupling_weight` and `cdq_ratio` (within 1%) | met at the four corners; the model does not read the ratios yet | weight +0.88% (ff_hot), Cdq/Cu -0.18% (ss_cold) |
| R3 transmission gates at mid-rail | `switch_ron` at every corner (rows `sampling_switch_ron`, `switch_ron_default`); `sampler_thd` at every corner (row `sampler_thd`, <= -85 dBc) | met at the four corners | sampling gate 5.04 kOhm at ss_cold; sampler -89.1 dBc at ss_cold, -96.2 dBc at tt |
| R4 a step reaches the quantizer three times its size | model burst test; overload recovery run at tt | open: the model is not built; `mod_dc` applies its input while reset is held | none |
| R5 derived clocks running into the other phase | `clkgen_timing` at every corner, rows `clkgen_order`, `clkgen_nonoverlap` | met at the four corners | order kept every cycle; non-overlap 2.30 ns at ff_hot |
| R6 DWA pointer clock | `mod_dc` compares the selection of each cycle with `model/dwa.py`, row `dwa_match` | met at the four corners | 0 of 212 cycles differ |
| R7 OTA1 margin in its hold phase | `ota1_ac`, `ota2_ac` print `pm_deg` for each feedback configuration | met at the four corners | OTA1 79.6 deg (phase 1, ff_hot); OTA2 82.5 deg (ss_cold) |
| R8 no DC operating point under SC loads | `op_dev_mv` of both OTA benches, rows `ota1_op_dev`, `ota2_op_dev` (<= 10 mV) | met at the four corners | 0.93 mV worst (OTA1, ss_hot) |
| R9 model agreement not measurable | `mod_tone`; the planted fault `qsum_coupling_reversed` must fail `qsum_weight` | fault part met; `mod_tone` is not built | the reversed branch reads -199.7% at tt and -198.5% at ss_cold (fault run of the same CI) |
| R10 kT/C formula | `tests/test_noise.py` (2 pF at 85 C gives 24.86 uV); `noise` prints `vn_ktc_uvrms` and `vn_ota_uvrms` apart | met | 24.86 uV; noise 35.1 uVrms at ff_hot, 85 C |
| R11 the drawn block's own configuration | `signoff/integ1.toml` of kind analog | open: integ1 is not drawn yet | none |

## 2. Second review

The cases S1 to S5 of the second review are answered as follows.

| Case | Test or run | Status | Figure |
|---|---|---|---|
| S1 untrimmed pl and pq delays | `clkgen_timing` at every corner, rows `clkgen_pl_delay`, `clkgen_pq_after_pl`, `clkgen_pq_window` | met at the four corners; missed at crossings of resistor and transistor corners (listed); pq from the decision is not built | pl 30.2 to 37.9 ns; pq after pl 9.55 ns at ff_hot, 10.5 ns at ss_cold; window 41.1 ns at ss_hot |
| S2 bias start-up | `bias_start`, supply ramped from 0 V in 1 us and 1 ms, rows `bias_iref1`, `bias_iref2` (16 to 24 uA) | met at the four corners and four crossings | 16.8 uA at ss_cold, 23.2 uA at ff_hot |
| S3 no_overload without offset samples | `model_sndr` (`vq_peak_ratio`) over offset and scale draws | open: the model is not built | none |
| S4 rows judged on the schematic integrator | `signoff/integ1.toml` on the extracted netlist | open: integ1 is not drawn yet | none |
| S5 pq falling before Cc floats | `clkgen_timing` `order_ok`: p1e, then p1 below 10%, then pq, before phase 2 | met at the four corners | pq falls 0.43 ns (ff_hot) to 0.73 ns (ss_cold) after p1 |
