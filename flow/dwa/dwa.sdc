# ------------------------------------------------------------------------------------------
# dwa.sdc  clocks and port budgets of the modulator's logic
# ------------------------------------------------------------------------------------------

# ---- Cycle -------------------------------------------------------------------------------
# 5.12 MHz; phase 1 starts at 0 with p1, and pd rises with it
set period      195.3125
set p1_fall     93.0

# pq rises 40 to 51 ns into phase 1 (51.04 ns at ff, high R and C, 1.9 V: doc/failures.md 45).
# 55 ns leaves the paths from pq to the next pd less time than any corner does.
set pq_rise     55.0

# The selection is used from the start of phase 2, where integ1's select gates open with p2.
# Row clkgen_pq_window holds at least 40 ns from pq to p1e falling, and phase 2 begins only
# after p1 has followed p1e and the 1.5 ns non-overlap has passed, so 40 ns after pq is the
# earliest start of phase 2. The path from the decision register's clock edge (pq) to sel
# therefore gets 40 ns, including the drive of the select lines to integ1.
# pd's own paths to sel take a few ns against the 80 ns or more that they have at the earliest pq.
set pq_budget   40.0
set p2_rise     [expr {$pq_rise + $pq_budget}]

# sel must not move before phase 2 ends, 1.5 ns (row clkgen_nonoverlap) ahead of the next p1
set p2_fall     [expr {$period - 1.5}]

# ---- Clocks ------------------------------------------------------------------------------
create_clock -name pd -period $period -waveform [list 0 $p1_fall] [get_ports pd]
create_clock -name pq -period $period -waveform [list $pq_rise $p1_fall] [get_ports pq]
create_clock -name p2 -period $period -waveform [list $p2_rise $p2_fall]

# both clocks come from clkgen's inverter drivers through about 100 fF of wiring
set_input_transition 0.5 [get_ports {pd pq}]

# ---- Derate ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- Thermometer code --------------------------------------------------------------------
# The last comparator decides at least 2 ns before pq (row phase1_decision_margin). The SR latches
# then hold until the next pl, at most 20 ns ahead of the next pq (pl at 30-38 ns, pq at 40-50 ns).
set therm [get_ports {therm[*]}]
set_input_delay -clock pq -max [expr {$period - 2.0}]  $therm
set_input_delay -clock pq -min [expr {$period - 20.0}] $therm
set_input_transition 0.5 $therm

# ---- Reset -------------------------------------------------------------------------------
# rst is the modulator's asynchronous reset pin and the clocks run through it. Its release is
# not timed against pd or pq: the pin has no timing of its own to time it with.
set_false_path -from [get_ports rst]
set_input_transition 0.5 [get_ports rst]

# ---- Selection, code and overload reset --------------------------------------------------
# Each line runs about 200 um to integ1 (24 fF, gatquill_wires.sp) and meets one unit's select
# gates (about 7 fF). Every output is valid at the start of phase 2 and holds through it.
set_load 0.031 [all_outputs]
set_output_delay -clock p2 -max 0.0 [all_outputs]
set_output_delay -clock p2 -clock_fall -min 0.0 -add_delay [all_outputs]
