mod_dc: whole modulator on transistors, DWA in d_cosim, DC input at half of full scale
* ------------------------------------------------------------------------------------------
* mod_dc.sp  the modulator tracking a DC input
* ------------------------------------------------------------------------------------------
.include modulator_fixture.sp

* ngspice's default reltol here: the figure is a mean over 200 codes, and at the configuration's
* 1e-4 the 228-cycle run takes about twice as long (a 3-cycle scratch run: 186 s against 99 s).
* klu: a 30-cycle scratch copy at tt (base 256f7d2) took 245 s with it and 385 s with the default
* sparse solver, at the same 51k Newton iterations.
.options reltol=1e-3 klu
* Not kept: chgtol=1e-12 cut a 30-cycle scratch copy's Newton iterations by a third, but the
* full run moved the figures beyond 2 % of their limits (against the CI run of 256f7d2, tt:
* mean_err_pct 0.0667 to 0.1333, x1_phase1_step_rms_uv 7.46 to 12.13; ff_hot: 25.91 to 22.74).
* In the same scratch copy method=gear took 1.5 times the iterations, abstol=1e-10 no fewer,
* chgtol=1e-13 17 % fewer and a 2 ns max step 13 % fewer (neither of those two run in full).
* Where the time goes (scratch copies of this deck at tt, 16 reset + 4 warm + 10 counted cycles,
* base 4a10a81; times from copies run side by side, as the shared machine moved them by up to 17 %):
* 276-322 s, about 9-10 s a cycle; 1630 Newton iterations and 306 accepted points a cycle, 77 %
* of the time in device evaluation. The 1 ns max step alone sets 195 of the points. Of the
* iterations, 27 % fall in the 10 ns after clk rises and 30 % in the 14 ns after it falls (the
* switched-capacitor network changing phase), 13 % while the comparators decide after pl, 5 %
* after pq, 23 % between edges. A second quantizer hung on the same nodes kept the iterations and
* took 432 s against 299 s: the 15 comparators, 720 of the 1628 transistors, are about 45 % of
* every iteration. The clock generator is not the cause: with ideal sources in its place (its tt
* edges from clkgen_timing) the copy took 54168 iterations against 51371 and 309 s against 276 s,
* and the edges' windows kept their iterations; ideal edges 4 times slower took 51412 iterations,
* 4 times sharper 56719. d_cosim: XSPICE buffers from t to s in place of the DWA took 263 s
* against 279 s, at 2 % fewer iterations.

.param period = 195.3125n
.param vin = 0.3
.param reset_cycles = 16
.param warm_cycles = 10
.param run_cycles = 200
* the run ends in phase 2 of the cycle after the last counted one, once the DWA's selection for the
* last pd edge (sampled 55 ns into phase 1 by the fixture) can be compared in the middle of phase 2
.param tstop = {(reset_cycles + warm_cycles + run_cycles + 2.25) * period}
.csparam period = {period}
.csparam tstop = {tstop}
.csparam vin = {vin}
.csparam reset_cycles = {reset_cycles}
.csparam warm_cycles = {warm_cycles}
.csparam run_cycles = {run_cycles}

* input with a 1 ns edge, applied while reset is held
Vinp inp_src 0 pwl(0 {vcm} 1n {vcm + vin/2})
Vinn inn_src 0 pwl(0 {vcm} 1n {vcm - vin/2})

.save v(vdd) v(vrefp_src) v(vrefn_src) v(vcm_src) i(Vdd) i(Vrefp) i(Vrefn) i(Vcm)
.save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.pl)

.control
set num_threads=1
* XSPICE drops trtol to 1 for the bridges' sake; the analog part needs no such care.
set xtrtol=7
tran 0.2n $&tstop 0 1n
eprvcd dpd drst dorst dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15
+ ds1 ds2 ds3 ds4 ds5 ds6 ds7 ds8 ds9 ds10 ds11 ds12 ds13 ds14 ds15 > mod_dc.vcd

* power from every supply and reference over the counted cycles
let start = (reset_cycles + warm_cycles) * period
let stop = (reset_cycles + warm_cycles + run_cycles) * period
let psupply = -v(vdd) * i(Vdd)
let prefs = -v(vrefp_src) * i(Vrefp) - v(vrefn_src) * i(Vrefn) - v(vcm_src) * i(Vcm)
meas tran p_supply avg psupply from=$&start to=$&stop
meas tran p_refs avg prefs from=$&start to=$&stop
let power_mw = (p_supply + p_refs) * 1e3
echo "power_mw = $&power_mw"

* X1 at the end of phase 2 (as clk rises) and held late in phase 1, every counted cycle
let x1 = v(xdut.x1p) - v(xdut.x1n)
* the quantizer's input, OTA2's output, 1 ns before pl rises: the comparators' gates track it
* until pl and then hold it (blocks/comparator.sp), and the post script compares each decision
let y = v(xdut.x2p) - v(xdut.x2n)
let half = v(vdd)[0]/2
echo "period = $&period" > mod_dc.txt
let n = reset_cycles + warm_cycles
while n < reset_cycles + warm_cycles + run_cycles
  let tend = period/4 + n*period
  let thold = tend + period/2 - 2n
  meas tran x1end find x1 at=$&tend
  meas tran x1held find x1 at=$&thold
  echo "x1 $&n $&x1end $&x1held" >> mod_dc.txt
  let tpl = -1
  meas tran tpl when v(xdut.pl)=$&half rise=1 td=$&tend
  if (tpl < tend) | (tpl > thold)
    echo "error: no pl edge in cycle $&n"
    quit 1
  end
  let tbefore = tpl - 1n
  meas tran ypl find y at=$&tbefore
  echo "ypl $&n $&tpl $&ypl" >> mod_dc.txt
  let n = n + 1
end
echo "vin = $&vin" >> mod_dc.txt
echo "tstop = $&tstop" >> mod_dc.txt
echo "reset_cycles = $&reset_cycles" >> mod_dc.txt
echo "warm_cycles = $&warm_cycles" >> mod_dc.txt
echo "run_cycles = $&run_cycles" >> mod_dc.txt
rusage time
.endc
.end
