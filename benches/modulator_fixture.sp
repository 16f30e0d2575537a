* ------------------------------------------------------------------------------------------
* modulator_fixture.sp  the modulator on transistors with the DWA in d_cosim
* ------------------------------------------------------------------------------------------
* The including deck drives inp_src and inn_src, and defines period and reset_cycles.
.include ../blocks/tg.sp
.include ../blocks/bias.sp
.include ../blocks/clkgen.sp
.include ../blocks/ota1.sp
.include ../blocks/ota2.sp
.include ../blocks/integ1.sp
.include ../blocks/integ2.sp
.include ../blocks/qsum.sp
.include ../blocks/comparator.sp
.include ../blocks/ladder.sp
.include ../blocks/quantizer.sp
.include ../blocks/gatquill_wires.sp
.include ../blocks/gatquill.sp

* supplies and references, each through its own wiring
Vdd vdd 0 {vdd}
Vrefp vrefp_src 0 {vrefp}
Rrefp vrefp_src vrefp 5
Vrefn vrefn_src 0 {vrefn}
Rrefn vrefn_src vrefn 5
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 5

* clock and reset with real edges, input through 1 kOhm a side
* Reset lasts 16 cycles because both OTAs' switched-capacitor CMFB starts from 0 V and needs
* about 8 cycles to bring the outputs off the supply rail (see the datasheet's reset timing).
Vclk clk_src 0 pulse(0 {vdd} {period/4} 0.5n 0.5n {period/2 - 0.5n} {period})
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 {vdd} {reset_cycles * period} {vdd} {reset_cycles * period + 1n} 0)
Rrst rst_src rst 50
Rinp inp_src inp 1k
Rinn inn_src inn 1k

Xdut vdd 0 inp inn vrefp vrefn vcm clk rst
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 pd orst gatquill

* Time-point guard. With the decks' 1 ns max step, reltol 1e-3 and trtol 7, ngspice stepped 1 ns
* across the rise of pl in every cycle, so pl, the comparators' sampling switches, their tail and
* the start of regeneration fell into one step and about 1 % of the decisions disagreed with the Y
* that the gates held, by up to 36 mV (a 60-cycle copy of mod_dc at tt, 4a10a81; doc/failures.md
* 36). Each source below puts a breakpoint every 0.5 ns over 2 ns, and after a breakpoint ngspice
* cuts its step to a tenth; together they cover 24 to 44 ns after clk rises, where pl rises at
* every corner and crossing (30-38 ns after p1, clkgen_timing). The same copy with these
* breakpoints (as one PWL source) then took 72 ps steps across pl, and its decisions agreed with Y
* to 0.26 mV, as with a 0.25 ns max step throughout (0 misses) or reltol 1e-4 (0.09 mV), at 1.6
* times the time points of the unguarded run against 2.5 to 2.8 times. The sources drive only
* their own resistors.
Vguard0 guard0 0 pulse(0 1 {period/4 + 24e-9} 0.5n 0.5n 0.5n {period})
Rguard0 guard0 0 1meg
Vguard1 guard1 0 pulse(0 1 {period/4 + 26e-9} 0.5n 0.5n 0.5n {period})
Rguard1 guard1 0 1meg
Vguard2 guard2 0 pulse(0 1 {period/4 + 28e-9} 0.5n 0.5n 0.5n {period})
Rguard2 guard2 0 1meg
Vguard3 guard3 0 pulse(0 1 {period/4 + 30e-9} 0.5n 0.5n 0.5n {period})
Rguard3 guard3 0 1meg
Vguard4 guard4 0 pulse(0 1 {period/4 + 32e-9} 0.5n 0.5n 0.5n {period})
Rguard4 guard4 0 1meg
Vguard5 guard5 0 pulse(0 1 {period/4 + 34e-9} 0.5n 0.5n 0.5n {period})
Rguard5 guard5 0 1meg
Vguard6 guard6 0 pulse(0 1 {period/4 + 36e-9} 0.5n 0.5n 0.5n {period})
Rguard6 guard6 0 1meg
Vguard7 guard7 0 pulse(0 1 {period/4 + 38e-9} 0.5n 0.5n 0.5n {period})
Rguard7 guard7 0 1meg
Vguard8 guard8 0 pulse(0 1 {period/4 + 40e-9} 0.5n 0.5n 0.5n {period})
Rguard8 guard8 0 1meg
Vguard9 guard9 0 pulse(0 1 {period/4 + 42e-9} 0.5n 0.5n 0.5n {period})
Rguard9 guard9 0 1meg

* DWA and overload detector in Icarus: one input vector {therm, rst, pd} and one output vector
* {orst, code, sel}, MSB first
Aread [t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 rst pd]
+ [dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 drst dpd] to_logic
* The decisions reach the DWA together, sampled 55 ns after clk rises: after pq at every corner
* and crossing (40-50 ns after p1, clkgen_timing), so after every decision (phase1_timing), and
* 40 ns before phase 2, where integ1 first uses sel. Fed the comparators' outputs as they resolve,
* one by one within a few hundred ps, the DWA in d_cosim gave a sel one element short of the
* reference DWA's for two cycles in a guarded mod_dc run at tt (db2b3ef, dwa_match), and the DAC
* took it (doc/failures.md 36). In the design sel follows the held code once the bank has decided;
* the bench gives it later in phase 1, before it is used.
Vsample sample_src 0 pulse(0 {vdd} {period/4 + 55e-9} 0.5n 0.5n {period/4} {period})
Asample [sample_src] [dsample] to_logic
Aff1 dt1 dsample null null dq1 null sample
Aff2 dt2 dsample null null dq2 null sample
Aff3 dt3 dsample null null dq3 null sample
Aff4 dt4 dsample null null dq4 null sample
Aff5 dt5 dsample null null dq5 null sample
Aff6 dt6 dsample null null dq6 null sample
Aff7 dt7 dsample null null dq7 null sample
Aff8 dt8 dsample null null dq8 null sample
Aff9 dt9 dsample null null dq9 null sample
Aff10 dt10 dsample null null dq10 null sample
Aff11 dt11 dsample null null dq11 null sample
Aff12 dt12 dsample null null dq12 null sample
Aff13 dt13 dsample null null dq13 null sample
Aff14 dt14 dsample null null dq14 null sample
Aff15 dt15 dsample null null dq15 null sample
.model sample d_dff clk_delay=10p
Adwa [dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 drst dpd]
+ [dorst dc3 dc2 dc1 dc0 ds15 ds14 ds13 ds12 ds11 ds10 ds9 ds8 ds7 ds6 ds5 ds4 ds3 ds2 ds1] dwa
Adrive [ds1 ds2 ds3 ds4 ds5 ds6 ds7 ds8 ds9 ds10 ds11 ds12 ds13 ds14 ds15 dorst]
+ [s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 orst] to_analog
* One threshold at mid-supply: with two, a slow edge passes through X and Icarus sees two rising edges.
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n
.model dwa d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dwa_cosim.vvp"]
