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
* Cost per cycle (30-cycle scratch copies of c026207 as above, Newton iterations, which do not
* depend on the machine's load; CPU times moved by up to 1.6 times with it). At tt:
*   1 ns max step, fixed guard (24-44 ns, 0.5 ns): 64538 iterations, 15528 points, 473 s;
*     X1 step 7.23 uV rms, 1.5976 mW, no miss
*   bypass=1 (ngspice's default is 0; BSIM4 honours it): 67898, 397 s, X1 step 152 uV: not kept
*   4 ns max step: 56569, 12292 points, 7.43 uV, 1.5976 mW, same codes; 8 ns: 55316, 7.20 uV
*   4 ns without the guard: 43784, but 20 misses up to 204 mV; with the guard every 1 ns: 50573
*   4 ns, guard following pl: 46945, 8226 points, 7.38 uV, 1.5984 mW
*   8 ns, guard following pl: 45605, 7768 points, 7.35 uV, 1.5988 mW, same codes
*   the same with xtrtol 14: 34302, but 4.58 uV and other codes: not kept
* At ss_cold: fixed guard 66539 iterations, 4.81 uV, 1.2565 mW; 4 ns 57823, 5.40 uV; 8 ns with
* the guard following pl 48046, 5.59 uV, 1.2571 mW. Each copy has one miss, comparator 12 in cycle 25, whose Y 1 ns
* before pl reads 0.09 mV over the threshold with the fixed guard and 1.71 mV with the 8 ns setting.
* Full runs of the 8 ns setting with the guard following pl (signoff sim, 359e1b9) against this
* deck (c026207), run side by side at tt: tt 2052 s against 2949 s, 1.5983 against 1.5977 mW,
* mean_err_pct 0.0667 both, X1 step 7.27 against 6.24 uV rms (worst 29.9 against 17.0), 2 misses
* up to 1.11 mV against 1 at 0.40; ss_cold 2125 s against 3186 s (the latter run an hour earlier),
* 1.2567 against 1.2564 mW, mean_err_pct 0.0667 against 0, X1 step 8.38 against 1.95 uV rms (15
* cycles over 10 uV, worst 47.3 uV, against 9.0), 4 misses up to 2.95 mV against 3 up to 2.12.
* Not kept: the X1 step moved by 2 % of its limit at tt and 13 % at ss_cold.
* The 8 ns step is the cause: a copy of the full deck at ss_cold with 40 counted cycles (26-65),
* the guard following pl and a 4 ns max step, gave 2.69 uV rms over those cycles (worst 8.3 uV)
* against 2.39 (6.0) in this deck's full run and 9.00 (40.0) in the 8 ns one; 4 ns with the guard
* following pl (46945 against 64538 iterations in the 30-cycle copy at tt) has not been run in full.
* Kept: the guard following pl with the 1 ns max step (the fixed window left pl at ss_hot outside
* it, doc/failures.md 41). With the decision register and the wire loads (scratch copies of 98821e3,
* signoff sim, run side by side): 30-cycle copies 328 s against 378 s at tt, 328 against 375 at
* ss_cold, 293 against 344 at ss_hot, every figure within 2 % of its limit, no miss but one at
* ss_hot (2.51 mV, comparator 11; the fixed window reads none there, with pl outside it). Full
* runs: ss_cold 2439 s against 2858 s, 1.2637 against 1.2636 mW, mean_err_pct 0 both, X1 step 0.70
* against 0.74 uV rms, 10 misses both, worst 4.39 against 4.30 mV; tt 2568 s against 3038 s,
* 1.6059 against 1.6057 mW, mean_err_pct 0 both, X1 step 1.32 against 1.40 uV rms, 5 misses up to
* 3.02 mV against 8 up to 3.31 mV. The same with a 4 ns max step, run beside them:
* tt 2122 s, X1 step 3.43 uV rms (worst 12.4), 12 misses up to 3.08 mV; ss_cold 2022 s, 1.39 uV,
* 13 misses up to 4.64 mV: not kept, as the X1 step at tt moved by 4 % of its limit and the misses grew.
* A 2 ns max step (full runs side by side at tt, signoff sim on 3115a3d): 2894 s against 3223 s,
* 1.6063 against 1.6059 mW, mean_err_pct 0 both, dwa_diff_cycles 0 both, X1 step 2.44 against
* 1.32 uV rms (worst 6.31 against 4.60), 10 misses up to 3.78 mV against 5 up to 3.02: not kept, as
* the X1 step moved by 2.2 % of its limit and the misses grew.
* A shorter reset from an initial state, looked at, not run in full: a probe of this deck's first 20
* cycles at tt (3115a3d) read OTA2's CMFB gate settled to 0.1 mV by cycle 5 of the reset, but OTA1's
* output common mode still moving at cycle 15 (0.8419 V at cycle 10, 0.8395 V at 12, 0.8387 V at 15,
* 0.16 mV a cycle), and every reset cycle costs as much as a counted one (278 s for 20.25 cycles). An .ic of
* both CMFB gates and OTA1's outputs would need each corner's values, and could save at most 10 of
* the 228 cycles (4 %).
* A null change, a 2 ns max step and chgtol=1e-13 (full runs, signoff sim of scratch copies with the blocks
* of c30c237, five at once at tt; times side by side):
*   this deck                        3060 s, mean_err_pct 0,      12 misses up to 3.81 mV, X1 step 1.21 uV rms (worst 3.72), 1.6113 mW
*   tran's step 0.21 ns, not 0.2    3067 s, mean_err_pct 0.0667,  6 misses up to 4.00 mV, X1 step 1.07 uV rms (worst 3.17), 1.6113 mW
*   2 ns max step                    2713 s, mean_err_pct 0.0667,  9 misses up to 3.76 mV, X1 step 0.81 uV rms (worst 2.77), 1.6113 mW
*   chgtol=1e-13                     2537 s, mean_err_pct 0.0667, 10 misses up to 3.09 mV, X1 step 1.96 uV rms (worst 4.84), 1.6122 mW
*   both                             2104 s, mean_err_pct 0.0667,  7 misses up to 3.40 mV, X1 step 4.11 uV rms (worst 17.7), 1.6122 mW
* At ss_cold: this deck 2943 s, 0.0667, 10 misses up to 5.41 mV, 0.58 uV rms; both 2031 s, 0.0667, 12 up to
* 4.48 mV, 2.17 uV rms (worst 9.02); chgtol=1e-13, run later with fewer runs beside it, 2112 s, 0.0667, 15 up to
* 4.74 mV, 1.04 uV rms. The null change, which changes no tolerance, moves mean_err_pct by one code in 200
* (6.7 % of its limit) and the worst miss by 0.19 mV (6 % of its 3 mV), as the loop's codes take another path
* after a first decision goes the other way; those two figures cannot show a setting within 2 % of their limits.
* The X1 step, moved 0.14 uV by the null change, can. Not kept: both together (X1 step +2.9 uV at tt, 5.8 % of
* its limit; +1.6 uV at ss_cold); chgtol=1e-13 alone (X1 step +0.75 and +0.46 uV, within 2 %, but the misses
* at ss_cold grew from 10 to 15 and the worst miss moved by 0.7 mV at both corners, beyond the null change's
* 0.19 mV); the 2 ns step alone was not run at ss_cold, and on 3115a3d it moved the X1 step by 2.2 % at tt.
* chgtol=1e-13 at reltol 1e-4 was also tried on qsum_weight and phase1_timing (their comments): not kept.

.param period = 195.3125n
.param vin = 0.3
.param reset_cycles = 16
.param warm_cycles = 10
.param run_cycles = 200
* the run ends in phase 2 of the cycle after the last counted one, once the DWA's selection from the
* code that the decision register takes at pq can be compared in the middle of phase 2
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
eprvcd dpd dpq drst dorst dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15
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
