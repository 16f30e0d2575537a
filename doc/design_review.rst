=============================
Gatquill design review record
=============================

The plan was reviewed before circuit work, once as a whole by three reviewers hunting one kind of
failure each and once against the specification. The first cut and the plan of the later work were
reviewed again, a transistor tone run of the first cut gave two more cases, and a fifth review read
the corners, the drawn first integrator and the modulator in operation. Each case was worked
through by hand, with difference-equation scripts of the loop or with the named run. The tables give the
failing case, its severity, the fix or the reason for none, the test or run that covers it, its status
and its figure. Figures are schematic simulations from the CI run of commit 983dab3 unless the row says
otherwise; figures of the extracted integ1 come from ``signoff run signoff/integ1.toml`` of commit bede9b1,
whose integ1 is that of 983dab3.

1. First review
===============

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 24 16 12 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
     - Figure
   * - R1
     - Comparators on a passive summing node see the sum attenuated by five, so a 5 mV offset is a third of a step at the quantizer input and overloads it at -5 dBFS in every draw.
     - High
     - OTA2 sums in phase 1 and drives the quantizer at full scale; offset sigma <= 3 mV.
     - ``comp_offset`` (40 samples); ``no_overload`` with drawn offsets
     - Comparator part met at the four corners; the model part is not built
     - offset sigma 2.54 mV, tt, 40 samples (2.45 to 2.66 mV at the other corners, signoff sim of e9f085e)
   * - R2
     - Unit and branch capacitors of unlike shape move Cdq/Cu and the threshold scale with the cap corner.
     - Medium
     - Every qsum branch is whole units of one capacitor; the ladder sets the thresholds from the reference.
     - ``qsum_weight`` at every corner
     - Met at the four corners; the model does not read the ratios yet
     - see R14
   * - R3
     - Standard-threshold transmission gates are near 90 kOhm at mid-rail at ss_cold.
     - High
     - Sampling gates of low-threshold devices, with an on-resistance budget per switch class.
     - ``switch_ron``, ``sampler_thd``
     - Met at the four corners
     - sampling gate 5.04 kOhm at ss_cold; sampler -89.2 dBc at ss_cold
   * - R4
     - The signal transfer function is 5 at fs/2, so a step reaches the quantizer three times its size and an unclipped loop diverges.
     - Medium
     - Benches apply their input while reset is held; the model clips at the OTAs' swings. On transistors the stored error on Cc integrated to OTA2's rail and held the loop there, so an overload detector beside the DWA (``rtl/ovld.sv``) clears Ci1, Ci2 and Cc for one cycle after four outer decisions in a row.
     - Model burst tests (``tests/test_loop.py``); overload recovery run at tt
     - Transistor run met; model burst tests pass (pytest on 47b8c36): unclipped, a burst and a tone from its peak diverge; clipped with the detector, the loop recovers. The swings the model clips at are assumed, as no bench measures the OTAs' output swing
     - 32 cycles at tt, Y's final peak 0.471 V (CI run of c30c237; 37 cycles and 0.500 V in that of 87b9778). The 149 of the CI run of a8d0e63 came from decisions that the simulator stepped over (failures.md 35, 36)
   * - R5
     - A capture clock made by delaying p1 runs 13.5 ns into phase 2.
     - High
     - Every derived clock is gated by its phase and falls with it.
     - ``clkgen_timing`` edge order at every corner
     - Met at the four corners
     - order kept every cycle at the four corners; non-overlap 2.28 ns at ff_hot
   * - R6
     - A DWA clock after the decision advances the pointer before phase 2 uses it, and mismatch is no longer shaped; the mean code does not show it.
     - High
     - pd rises with p1; the selection is the held code rotated by the pointer.
     - ``mod_dc`` against the Python DWA, cycle by cycle
     - Met at the four corners
     - 0 of 212 cycles differ at each corner
   * - R7
     - OTA1's feedback factor nearly doubles in its hold phase and its load falls, leaving about 14 degrees.
     - High
     - Both phases judged; a switched dummy load in phase 1.
     - ``ota1_ac``, ``ota2_ac``: a margin for each configuration
     - Met (OTA2 since its lead network, R12)
     - OTA1 75.7 deg (ff_hot); OTA2 68.8 deg (ss_cold, after pq, signoff sim of 64a0d67)
   * - R8
     - Under a switched-capacitor load the OTA benches have no DC operating point.
     - Medium
     - Operating point from a clocked transient, held by bench-only resistors; the bench prints the difference.
     - ``op_dev_mv`` of both OTA benches
     - Met at the four corners
     - 1.16 mV worst (OTA1, ss_hot)
   * - R9
     - The quantizer input on transistors was known only at an unknown scale, so the model agreement could not be measured.
     - Medium
     - The quantizer input is OTA2's output at the latch instant; the model uses the corner's systematic offsets.
     - ``mod_tone`` (outside CI, ``benches/sweeps.toml``, ``make mod_tone``); reversed coupling branch as a planted fault, caught by ``ota2_ac``'s row ``ota2_op_hold`` (OTA2's phase-1 loop cannot hold Y)
     - Fault part: aimed at ota2_op_hold since the CI run of 256f7d2, where ota2_ac with the fault stopped on its own guard and so gave no failing figure. mod_tone built; its model takes the ideal parameters (no bench hands it the corner's systematic offsets yet); missed at tt, ss_cold and ff_hot, met at ss_hot; cause open (failures.md 52)
     - ota2_ac at tt with the fault: Y held up to 1063 mV from its wanted value (limit 20 mV; scratch signoff sim); mod_tone vq_rms_err_pct 13.60 % at tt, 10.86 % at ss_cold, 8.30 % at ss_hot, 15.03 % at ff_hot (limit 10; signoff sim of benches/sweeps.toml, 48366cc)
   * - R10
     - The kT/C term was written four times too small.
     - High
     - 4kT/(Cs OSR), 24.8 uV for 2 pF at 85 C.
     - ``tests/test_noise.py``; ``noise`` prints both terms
     - Met
     - 24.86 uV; noise 35.4 uVrms at ff_hot
   * - R11
     - The drawn integrator had no configuration of its own.
     - Medium
     - ``signoff/integ1.toml`` of kind analog.
     - ``signoff/integ1.toml`` in CI
     - Met: DRC, LVS and C-only extraction pass
     - 155,890 um2; LVS match

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 24 16 12 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
     - Figure
   * - S1
     - pl and pq come from untrimmed on-chip delays. Scaled by 0.7 or 1.5 over the corners, pl can arrive before OTA2 has settled the sum, or pq so late that OTA2 cannot settle to -E.
     - High
     - Earliest and latest pl and pq are measured at every corner and held by rows; pq triggered from the comparators' decision is the intended fix.
     - ``clkgen_timing``: ``pl_min_ns``, ``pq_after_pl_ns``, ``pq_window_ns``
     - Met at the four corners and at the four crossings, judged by function (``phase1_timing``). The issue asked for pq from the bank's decision only where the fixed delays miss at a crossing; they miss at none, so it is not built
     - latch error 0.87 mV worst and last decision to pq 5.38 ns shortest at the corners (CI run of a8d0e63); at the crossings latch error 1.02-1.20 mV, decision to pq 2.29-8.59 ns (signoff sim, a7b4e0e and 415101f)
   * - S2
     - Nothing showed that the self-biased current source leaves its zero-current state; benches that start from an operating point can hide a dead chip.
     - High
     - A bench ramps the supply from 0 V with every node discharged, fast and slow, and rows hold both outputs to 16-24 uA at every corner.
     - ``bias_start``
     - Met at the four corners
     - 16.8 uA at ss_cold, 23.2 uA at ff_hot
   * - S3
     - Comparator offsets of one sigma, with the thresholds' scale error, can drive the quantizer past its range at -5 dBFS, and the no-overload row took no offset samples.
     - High
     - The no-overload figure is to be the largest over many fixed-seed offset and scale draws.
     - ``model_sndr`` (``vq_peak_ratio``), row ``comparator_scale_sigma``
     - First cut: ``model_sndr`` draws 40 fixed seeds of offsets at 3 mV sigma and scale errors at 0.5 % sigma (the bounds of ``comp_offset``'s rows) over its own measured thresholds, memory and coupling; run at the four corners with signoff sim; outside CI (``benches/sweeps.toml``), as CI's ngspice budget does not hold it
     - 0.9542 at tt, 0.9606 at ss_cold (signoff sim of 2ee211b), 0.9639 at ss_hot, 0.9571 at ff_hot (a798299); the model alone with every other parameter ideal read 1.012 (failures.md 48)
   * - S4
     - Rows that require the extracted first integrator could pass on its schematic.
     - High
     - The integrator's own configuration is to judge settling, noise and the model rows on the extracted netlist, and feed the model its parameters.
     - ``signoff/integ1.toml``; ``model_sndr`` of ``benches/sweeps_integ1.toml`` (outside CI)
     - Settling and noise met extracted at the four corners; ``model_sndr`` on the extracted integ1 misses ``sndr_peak`` at tt (signoff sim of eeaf714; other corners not run)
     - settling 81.6 ns, noise 35.3 uVrms (extracted); model 54.42 dB and 0.9818 at tt (extracted, failures.md 58)
   * - S5
     - If pq falls before Cc's bottom plate is free, Cdq's return to vcm moves the summing node and corrupts the stored error.
     - High
     - pq falls after p1; Cdq's bottom plates keep the reference after pq and return to vcm only in phase 2, so pq's falling edge moves no charge. Cc's bottom plate is freed on p1e, before the summing node leaves OTA2 on p1, so OTA2 is never open-loop while Cc is still on its output.
     - ``clkgen_timing`` ``order_ok`` (p1e, then p1, then pq, before phase 2)
     - Met at the four corners
     - pq falls after p1 and pl after p1e, every cycle at the four corners

2. Review of the first cut
==========================

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 24 16 12 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
     - Figure
   * - R12
     - ``ota2_ac`` held 1.2 pF of comparator load through phase 1, with switches unlike qsum's, so OTA2 was never judged in the network it drives once the comparators float their gates.
     - High
     - The bench builds phase 1 from qsum and the quantizer themselves and prints a margin for each frozen state (before pl, after pq, phase 2) at Y = 0 and +-0.3 V. The dip at Y = 0 was real: Cc's output switch is at its highest resistance at mid-rail and delays the feedback near crossover. A lead network across OTA2's outputs (20 kOhm and 0.146 pF) mends it; 0.2 pF alone and 16 kOhm with 0.25 pF (latch error 4.2 mV) were tried and dropped (failures.md 26, 32).
     - ``ota2_ac``; ``phase1_timing`` for the sum's speed
     - Met at the four corners and the ss, low R and C crossing
     - worst 69.1 deg at ss_cold (CI run of a8d0e63); 60.02 deg at the ss, low R and C crossing (signoff sim of 64a0d67)
   * - R13
     - ``settle`` took its final value 1 ns before phase 2 ended, so a slow tail could pass.
     - Medium
     - Phase 2 of the measured cycle is stretched to 500 ns and the final value taken at its end; the overshoot is printed.
     - ``settle``
     - Met at the four corners
     - 87.8 ns at ss_cold; overshoot under 0.01 %
   * - R14
     - ``qsum_weight`` could not tell a capture error that follows the level from a weight error; pl and p1e fell together.
     - Medium
     - Every code with both signs of E, the weight and a level term fitted apart; pl now falls with p1, after Cc floats, and ``order_ok`` checks it.
     - ``qsum_weight`` (row ``capture_v_term``), ``clkgen_timing``
     - Met at the four corners
     - weight +0.81 % (ff_hot), level term -0.82 mV (ss_cold) (CI run of a8d0e63)
   * - R15
     - ``noise`` fixed Cs at 2 pF.
     - Low
     - Cs is read from fifteen of the netlist's units at each corner.
     - ``noise`` (``cs_pf``)
     - Met
     - Cs 1.73 pF (ff_hot) to 2.27 pF (ss corners)
   * - R16
     - OTA1's sink degeneration was said to cut its noise current three times.
     - Low
     - The reason now gives 0.50 of the noise power (1.4 times in current); the resistor stays for its 0.14 V.
     - Reading of ``blocks/ota1.sp``; ``noise``
     - Corrected
     - none
   * - R17
     - OTA1's untrimmed offset reaches the mean code directly.
     - Medium
     - The input pair is three times its old width (72 um2 a device).
     - ``integ1_offset``, 40 samples at tt (row ``integ1_offset_sigma``, 1.45 mV)
     - Met
     - 1.20 mV sigma (1.78 mV before); budget 0.13 %FS + 3 sigma = 0.73 %FS (CI run of a8d0e63)

3. Review of the corner, layout and model work
==============================================

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 24 16 12 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
     - Figure
   * - R18
     - The crossings covered the timing blocks only.
     - Medium
     - Each block's shortest bench at four crossings (``make crossings``).
     - ``benches/sweeps.toml``
     - Run at the four crossings; quant_thresh misses at the two fast, 1.7 V ones (listed)
     - see the datasheet, section 6
   * - R19
     - The extracted OTA1 was judged only in phase 2 with a differential step.
     - High
     - Phase-1 differential step and a vcm step on the extracted integ1, overshoots as rows.
     - ``integ1_step`` on ``integ1.toml``
     - Met at the four corners
     - phase 1 0.006 %, CM 0 %
   * - R20
     - The model could not take a comparator sigma from simulation at three corners.
     - Medium
     - ``comp_offset`` with 40 samples at all four corners, memory and scale error printed.
     - ``comp_offset`` (rows ``comp_offset_sigma``, ``comparator_memory``)
     - Met; the per-comparator scale error is listed
     - memory 0.16 mV worst at tt (0.21 mV at ss_hot, signoff sim of e9f085e)
   * - R21
     - A 16-cycle mean code cannot time an overload recovery.
     - Medium
     - The last cycle at which X1, X2 or Y leaves the range kept over the final 100 cycles; a run whose final cycles still overload counts as not recovered.
     - ``overload`` (row ``overload_recovery``)
     - Met at tt
     - 32 cycles at tt (CI run of c30c237; 37 in that of 87b9778; see R4)
   * - R22
     - integ1's schematic, drawn, would run with no wire loads.
     - Medium
     - ``integ1_wires`` beside integ1, from its extraction (every net, the DAC's bottom plates and OTA1's inner nets included), and ``gatquill_wires`` between the blocks, included by ``gatquill.toml`` only; the blocks not drawn carry their own (``*_wires.sp``) inside.
     - ``settle``, ``noise``, ``mod_dc`` on ``gatquill.toml``
     - Met for settling and noise; every block, qsum and clkgen included, carries its loads since 404d287; ``integ1_transfer`` and ``quant_decisions`` miss (listed, failures.md 40, 42); ``comp_energy`` met again with the comparator of 012b3c0 (failures.md 38, 43)
     - settling 79.8 ns at ss_hot, comp_energy 0.4525 pJ at tt, clkgen_power 93.2 uW at tt (CI run of c30c237)

4. Review of a transistor tone run
==================================

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 24 16 12 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
     - Figure
   * - R23
     - The quantizer's decisions did not follow its thresholds: the comparators remembered X2 and their last decision, and the fifteen gate switches kicked OTA2's output.
     - High
     - p and q equalised in reset; balanced low-threshold gate switches (nfet 0.84 um); OTA2's common mode held to the ladder's by a CMFB that refreshes to a replica of one whole side of OTA2, with 70 fF refresh capacitors (failures.md 33, 34).
     - ``quant_thresh`` at the four corners (rows ``quant_thresh_static``, ``quant_thresh_memory``); ``phase1_timing`` (row ``y_common_mode``); the whole modulator's decisions against Y, ``mod_dc`` (row ``quant_decisions``, with a time-point guard across pl, failures.md 36)
     - Met at the four corners, Y's common mode included. In operation OTA2's output common mode had sat 14 to 23 mV below the ladder's, which scales the outer thresholds by 2.2 mV a mV; row ``y_common_mode`` (at most 1 mV) holds it. Missed at the two ff, 1.7 V crossings (listed, failures.md 37). In the whole modulator at ss_hot, thresholds 10-13 sit up to 4.69 mV high (row ``quant_decisions`` missed, listed; cause not found)
     - static 2.18 mV (ff_hot), memory 0.90 mV (ss_cold), Y's common mode 0.67 mV (ff_hot) (CI run of a8d0e63, same in 87b9778); decisions against Y 4.69 mV (ss_hot), 0.40 mV (tt) (CI run of 87b9778); 3.75 mV at ff, 85 C, 1.7 V crossings (make crossings, f501048)
   * - R24
     - The first integrator stepped by millivolts as phase 1 began: its virtual-ground switch raced the gated reference switches on p2.
     - High
     - The top-plate switches to the virtual grounds run on p2e, before the bottom plates float.
     - ``integ1_transfer`` at the four corners; ``mod_dc`` (row ``integ1_phase1_step``); ``make tone``
     - Met: the transfer bench had counted OTA1's common-mode start-up after reset, which the p/n asymmetry of the wire loads turns into a differential error; it now counts the steady state, guarded by row ``integ1_transfer_settled`` (failures.md 31)
     - mod_dc 17.3 uV rms (ff_hot, CI run of 87b9778); integ1_transfer 8.35 uV rms, 16.9 uV worst (tt) (CI runs of a8d0e63 and 87b9778); tone at tt 84.2 dB SNDR (make tone, 87b9778; datasheet, section 5)


5. Review of the corners, the drawn first integrator and the modulator in operation
===================================================================================

.. list-table::
   :header-rows: 1
   :widths: 5 26 7 24 16 12 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
     - Figure
   * - R25
     - Every whole-modulator run drives a positive input, so thresholds 1 to 8 are never judged in operation, and the ss_hot misses of thresholds 10-13 are unexplained.
     - High
     - Judge the decisions of a tone run (``mod_tone``) at every corner. Found since: the fixture's fixed time-point guard left pl at ss_hot (45.5 ns after clk rises) outside its 24-44 ns window; the guard now follows pl at every corner (failures.md 41).
     - ``mod_dc`` (row ``quant_decisions``); ``mod_tone`` (row ``quant_decisions_tone`` in ``benches/sweeps.toml``, outside CI), which prints each threshold's misses
     - Open: mod_tone run at the four corners outside CI; misses on both halves at ss_cold, ss_hot and ff_hot; cause not found
     - decisions against Y 5.41 mV worst at ss_cold, 3.81 mV at tt (CI run of c30c237; failures.md 42); Y at pl within 0.8 mV of Y 1 ns before it (probe of mod_dc at tt and ss_hot, 3115a3d); mod_tone at tt: 6 of 3000 decisions miss, worst 1.21 mV (threshold 5: 3 up to 1.07 mV; 10: 1, 0.74 mV; 11: 2 up to 1.21 mV), Y from -494.8 to +477.2 mV, so thresholds 2 to 13 (signoff sim of benches/sweeps.toml, 48366cc); the same deck at ss_cold 11 misses up to 5.04 mV (thresholds 3-6 and 10-12), ss_hot 10 up to 5.27 mV (3-7, 12, 13), ff_hot 4 up to 3.56 mV (4, 5, 12, 13)
   * - R26
     - An ideal register between the comparators and the DWA: fifteen XSPICE flip-flops clocked by an ideal pulse 55 ns into phase 1.
     - High
     - ``rtl/decision_register.sv`` takes t1..t15 at pq's rise, ahead of the DWA and the overload detector; the analog top brings pq out to the logic. The fixture holds only the bridges to and from d_cosim. ``dwa_match`` compares the DWA's selection with the reference fed the latches' code read at pq.
     - ``mod_dc`` at the four corners (row ``dwa_match``); ``tests/test_dwa.py`` (the register holds the code taken at pq while the latches move); ``tests/test_measure.py``
     - Met at the four corners; no selection one element short
     - dwa_match 0 of 212 cycles at every corner (CI runs of e345943 and c30c237)
   * - R27
     - The drawn first integrator is placed in netlist order and routed by a channel router; its halves are not mirrored.
     - High
     - A hand floorplan with one half mirrored (next work). Found since: with every net of today's extraction in ``integ1_wires.sp``, couplings kept, the schematic's per-cycle transfer error grows twentyfold (failures.md 40).
     - ``integ1_transfer``; ``integ1.toml``
     - Open: part of the next work; ``integ1_transfer_*`` listed
     - integ1_transfer 197 uV rms, 1058 uV worst at ff_hot (limits 25, 50 uV; CI runs of e345943 and c30c237)
   * - R28
     - CI's time will not hold the model and ``mod_tone``.
     - High
     - Cheaper settings kept only where every figure stays within 2 % of its limit: the pl guard narrowed to 5 ns around pl (15 % off a full mod_dc run; larger max steps, bypass and looser tolerances moved figures and were not kept, ``benches/mod_dc.sp``); a 32-sample ``sampler_thd`` fitted at its phases; shorter runs of ``phase1_timing``, ``qsum_weight``, ``integ1_offset``; a 1 ns max step in ``integ1_transfer``; KLU in ``qsum_weight``, ``integ1_transfer``, ``integ1_offset``, ``settle`` and ``integ1_step`` (16 to 27 % less, figures kept). Not kept: a 2 ns max step (10 % less, the X1 step moved 2.2 % of its limit). ``.ci/run`` prints each bench's CPU-minutes and the total.
     - ``.ci/run`` on a clean clone
     - Missed: listed as ``ci_time``
     - 63 minutes on 8 cores, 506 CPU-minutes of ngspice, against 50 and 400 (CI run of 96e1af9; 67 and 544 in that of c30c237); ``model_sndr`` and ``mod_tone`` run outside CI, as with them CI would need about 860 CPU-minutes
   * - R29
     - 512 codes leave the tone's harmonics at the record's noise floor.
     - Low
     - Quote a harmonic only above the record's stated floor; a longer record or a fit at the harmonics for the rest.
     - ``make tone`` (datasheet, section 6); ``model_thd`` prints its record's floor
     - Met in the datasheet: the floor stated, H2 no longer quoted; no longer transistor record run
     - 512-code record at tt (87b9778): per-bin floor about -95 dBc (84.2 dB over 12 noise bins); H3 -90.4 dBc quoted, H2 (-94.6 dBc, on the floor) not
