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
+ s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 pd pq orst gatquill

* Time-point guard. With the decks' 1 ns max step, reltol 1e-3 and trtol 7, ngspice stepped 1 ns
* across the rise of pl in every cycle, so pl, the comparators' sampling switches, their tail and
* the start of regeneration fell into one step and about 1 % of the decisions disagreed with the Y
* that the gates held, by up to 36 mV (a 60-cycle copy of mod_dc at tt, 4a10a81; doc/failures.md
* 36). Breakpoints every 0.5 ns across pl fixed it: after a breakpoint ngspice cuts its step to a
* tenth of the gap to the next one (72 ps steps across pl, decisions within 0.26 mV of Y).
* The guard follows pl: each bridge below sees pl rise and answers one period later, 2 ns before
* the next pl plus 0.5 ns a bridge, and the DAC bridge puts a breakpoint at each answer and at the
* end of its 0.5 ns ramp, so that breakpoints fall every 0.5 ns from 2 ns before pl to 3 ns after
* it, at any corner. The fixed window it replaces (24 to 44 ns after clk rises) left pl at ss_hot,
* 45.5 ns after clk rises (a 3-cycle probe, scratch copy of c026207), outside it (doc/failures.md
* 41). The fixed sources give the first cycle, before any pl, breakpoints every 1 ns from 24 to 52 ns
* after clk rises. The sources and bridges drive only their own resistors.
Vguard0 guard0 0 pulse(0 1 {period/4 + 24e-9} 1n 1n 1n 1)
Rguard0 guard0 0 1meg
Vguard1 guard1 0 pulse(0 1 {period/4 + 28e-9} 1n 1n 1n 1)
Rguard1 guard1 0 1meg
Vguard2 guard2 0 pulse(0 1 {period/4 + 32e-9} 1n 1n 1n 1)
Rguard2 guard2 0 1meg
Vguard3 guard3 0 pulse(0 1 {period/4 + 36e-9} 1n 1n 1n 1)
Rguard3 guard3 0 1meg
Vguard4 guard4 0 pulse(0 1 {period/4 + 40e-9} 1n 1n 1n 1)
Rguard4 guard4 0 1meg
Vguard5 guard5 0 pulse(0 1 {period/4 + 44e-9} 1n 1n 1n 1)
Rguard5 guard5 0 1meg
Vguard6 guard6 0 pulse(0 1 {period/4 + 48e-9} 1n 1n 1n 1)
Rguard6 guard6 0 1meg
Afollow0 [xdut.pl] [dfollow0] fdelay0
Afollow1 [xdut.pl] [dfollow1] fdelay1
Afollow2 [xdut.pl] [dfollow2] fdelay2
Afollow3 [xdut.pl] [dfollow3] fdelay3
Afollow4 [xdut.pl] [dfollow4] fdelay4
Afollow5 [xdut.pl] [dfollow5] fdelay5
Afollow6 [xdut.pl] [dfollow6] fdelay6
Afollow7 [xdut.pl] [dfollow7] fdelay7
Afollow8 [xdut.pl] [dfollow8] fdelay8
Afollow9 [xdut.pl] [dfollow9] fdelay9
.model fdelay0 adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay={period - 2.0e-9} fall_delay={period - 2e-9}
.model fdelay1 adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay={period - 1.5e-9} fall_delay={period - 2e-9}
.model fdelay2 adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay={period - 1.0e-9} fall_delay={period - 2e-9}
.model fdelay3 adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay={period - 0.5e-9} fall_delay={period - 2e-9}
.model fdelay4 adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay={period + 0.0e-9} fall_delay={period - 2e-9}
.model fdelay5 adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay={period + 0.5e-9} fall_delay={period - 2e-9}
.model fdelay6 adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay={period + 1.0e-9} fall_delay={period - 2e-9}
.model fdelay7 adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay={period + 1.5e-9} fall_delay={period - 2e-9}
.model fdelay8 adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay={period + 2.0e-9} fall_delay={period - 2e-9}
.model fdelay9 adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay={period + 2.5e-9} fall_delay={period - 2e-9}
Afollow [dfollow0 dfollow1 dfollow2 dfollow3 dfollow4 dfollow5 dfollow6 dfollow7 dfollow8 dfollow9]
+ [follow0 follow1 follow2 follow3 follow4 follow5 follow6 follow7 follow8 follow9] fdac
.model fdac dac_bridge out_low=0 out_high=1 t_rise=0.5n t_fall=0.5n
Rfollow0 follow0 0 1meg
Rfollow1 follow1 0 1meg
Rfollow2 follow2 0 1meg
Rfollow3 follow3 0 1meg
Rfollow4 follow4 0 1meg
Rfollow5 follow5 0 1meg
Rfollow6 follow6 0 1meg
Rfollow7 follow7 0 1meg
Rfollow8 follow8 0 1meg
Rfollow9 follow9 0 1meg

* Logic in Icarus (decision register, DWA, overload detector): one input vector {therm, rst, pq, pd}
* and one output vector {orst, code, sel}, MSB first
Aread [t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 rst pq pd]
+ [dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 drst dpq dpd] to_logic
Adwa [dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 drst dpq dpd]
+ [dorst dc3 dc2 dc1 dc0 ds15 ds14 ds13 ds12 ds11 ds10 ds9 ds8 ds7 ds6 ds5 ds4 ds3 ds2 ds1] dwa
Adrive [ds1 ds2 ds3 ds4 ds5 ds6 ds7 ds8 ds9 ds10 ds11 ds12 ds13 ds14 ds15 dorst]
+ [s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 orst] to_analog
* One threshold at mid-supply: with two, a slow edge passes through X and Icarus sees two rising edges.
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n
.model dwa d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dwa_cosim.vvp"]
