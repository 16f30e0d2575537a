=============================
Gatquill design review record
=============================

The plan was reviewed twice before circuit work: once as a whole by three reviewers hunting one kind of
failure each, and a second time by reading the plan against the specification. Each case below was
worked through by hand or with difference-equation scripts of the loop; the fix, or the reason for none,
went into the architecture. The status of each case's test is kept in ``docs/review.md``.

1. First review
===============

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Comparators on a passive summing node see the sum attenuated by five, so a 5 mV offset is a
       third of a step at the quantizer input and overloads it at -5 dBFS in every draw.
     - High
     - OTA2 sums in phase 1 and drives the quantizer at full scale; offset sigma <= 3 mV.
     - ``comp_offset`` (40 samples); ``no_overload`` with drawn offsets
   * - R2
     - Unit and branch capacitors of unlike shape move Cdq/Cu and the threshold scale with the cap
       corner.
     - Medium
     - Every qsum branch is whole units of one capacitor; the ladder sets the thresholds from the
       reference.
     - ``qsum_weight`` at every corner
   * - R3
     - Standard-threshold transmission gates are near 90 kOhm at mid-rail at ss_cold.
     - High
     - Sampling gates of low-threshold devices, with an on-resistance budget per switch class.
     - ``switch_ron``, ``sampler_thd``
   * - R4
     - The signal transfer function is 5 at fs/2, so a step reaches the quantizer three times its
       size and an unclipped loop diverges.
     - Medium
     - Benches apply their input while reset is held; the model clips at the OTAs' swings.
     - Model burst test; overload recovery run at tt
   * - R5
     - A capture clock made by delaying p1 runs 13.5 ns into phase 2.
     - High
     - Every derived clock is gated by its phase and falls with it.
     - ``clkgen_timing`` edge order at every corner
   * - R6
     - A DWA clock after the decision advances the pointer before phase 2 uses it, and mismatch is
       no longer shaped; the mean code does not show it.
     - High
     - pd rises with p1; the selection is the held code rotated by the pointer.
     - ``mod_dc`` against the Python DWA, cycle by cycle
   * - R7
     - OTA1's feedback factor nearly doubles in its hold phase and its load falls, leaving about
       14 degrees.
     - High
     - Both phases judged; a switched dummy load in phase 1.
     - ``ota1_ac``, ``ota2_ac``: a margin for each configuration
   * - R8
     - Under a switched-capacitor load the OTA benches have no DC operating point.
     - Medium
     - Operating point from a clocked transient, held by bench-only resistors; the bench prints the
       difference.
     - ``op_dev_mv`` of both OTA benches
   * - R9
     - The quantizer input on transistors was known only at an unknown scale, so the model agreement
       could not be measured.
     - Medium
     - The quantizer input is OTA2's output at the latch instant; the model uses the corner's
       systematic offsets.
     - ``mod_tone``; reversed coupling branch as a planted fault on ``qsum_weight``
   * - R10
     - The kT/C term was written four times too small.
     - High
     - 4kT/(Cs OSR), 24.8 uV for 2 pF at 85 C.
     - ``tests/test_noise.py``; ``noise`` prints both terms
   * - R11
     - The drawn integrator had no configuration of its own.
     - Medium
     - ``signoff/integ1.toml`` of kind analog.
     - That configuration in CI

2. Second review
================

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - pl and pq come from untrimmed on-chip delays. Scaled by 0.7 or 1.5 over the corners, pl can
       arrive before OTA2 has settled the sum, or pq so late that OTA2 cannot settle to -E.
     - High
     - Earliest and latest pl and pq are measured at every corner and held by rows; pq triggered
       from the comparators' decision is the intended fix.
     - ``clkgen_timing``: ``pl_min_ns``, ``pq_after_pl_ns``, ``pq_window_ns``
   * - S2
     - Nothing showed that the self-biased current source leaves its zero-current state; benches
       that start from an operating point can hide a dead chip.
     - High
     - A bench ramps the supply from 0 V with every node discharged, fast and slow, and rows hold
       both outputs to 16-24 uA at every corner.
     - ``bias_start``
   * - S3
     - Comparator offsets of one sigma, with the thresholds' scale error, can drive the quantizer
       past its range at -5 dBFS, and the no-overload row took no offset samples.
     - High
     - The no-overload figure is to be the largest over many fixed-seed offset and scale draws.
     - ``model_sndr`` (``vq_peak_ratio``)
   * - S4
     - Rows that require the extracted first integrator could pass on its schematic.
     - High
     - The integrator's own configuration is to judge settling, noise and the model rows on the
       extracted netlist, and feed the model its parameters.
     - ``signoff/integ1.toml``
   * - S5
     - If pq falls before Cc's bottom plate is free, Cdq's return to vcm moves the summing node and
       corrupts the stored error.
     - High
     - pq falls after p1; Cdq's bottom plates keep the reference after pq and return to vcm only in
       phase 2, so pq's falling edge moves no charge. Cc's bottom plate is freed on p1e, before the
       summing node leaves OTA2 on p1, so OTA2 is never open-loop while Cc is still on its output.
     - ``clkgen_timing`` ``order_ok`` (p1e, then p1, then pq, before phase 2)
