phase1_timing: OTA2's sum at the latch instant and the comparators' decisions before pq
* ----------------------------------------------------------------
* phase1_timing.sp  phase-1 timing of integ2, qsum and quantizer
* ----------------------------------------------------------------
.include ../blocks/tg.sp
.include ../blocks/bias.sp
.include ../blocks/clkgen.sp
.include ../blocks/ota2.sp
.include ../blocks/integ2.sp
.include ../blocks/qsum.sp
.include ../blocks/comparator.sp
.include ../blocks/ladder.sp
.include ../blocks/quantizer.sp

.param period = 195.3125n
.param tfirst = 20n
.param ncycles = 16
.param nwarm = 4
* Y's common mode is read after the pattern, in cycles ncm - 4 to ncm - 1 with U = X1 = 0: OTA2's
* CMFB starts some 200 mV high after the reset and closes on its final value by about 0.6 a cycle
* (tt, scratch run). At ff_hot it read -0.668, -0.664, -0.667, -0.667 mV in cycles 16-19 and
* -0.670 to -0.665 mV in cycles 20-23 (scratch copy of c026207), so the run ends at cycle 20, not 24:
* 628 s against 769 s, y_cm_mv 0.6683 against 0.6696, latch error and decision margin unchanged.
* With qsum's and clkgen's estimated wire loads (signoff sim of 404d287 beside 3115a3d, side by side,
* then a042d86, pq's resistor at 312 um, alone), base -> 404d287 -> a042d86: at tt decision_to_pq_ns
* 5.420 -> 5.565 -> 4.934, latch_error_mv 0.570 -> 0.542 -> 0.436, y_cm_mv 0.040 -> 0.049 -> 0.049
* (793, 860, 781 s); at ss_cold, the smallest margin of the four (4.48 ns in the CI run of e345943),
* 4.484 -> 4.963 -> 4.429 ns, 0.428 -> 0.394 -> 0.536 mV, 0.154 -> 0.134 -> 0.134 mV (675, 684,
* 623 s). The pattern's path is not the same in all three: Y at pl in cycle 4 reads 133.7, 133.5 and
* -54.0 mV at tt, so a decision of the warm-up cycles went the other way on a042d86; at ss_cold the
* three start within 4 mV, but cycle 8's Y, 81.7 mV on base and 74.7 mV with the loads, falls on
* either side of comparator 9's threshold (80 mV), and cycle 9 reads 536.8 against 608.9 mV. The
* margins above therefore come from different cycles; not traced further.
.param ncm = 20
.param tstop = {tfirst + ncm*period}
.csparam period = {period}
.csparam tfirst = {tfirst}
.csparam ncycles = {ncycles}
.csparam nwarm = {nwarm}
.csparam ncm = {ncm}
.csparam tstop = {tstop}

* supplies and references, each through its own wiring
vvdd   vdd     0 {vdd}
vvrefp vrefp_s 0 {vrefp}
rvrefp vrefp_s vrefp 5
vvrefn vrefn_s 0 {vrefn}
rvrefn vrefn_s vrefn 5
vvcm   vcm_s   0 {vcm}
rvcm   vcm_s   vcm 5

* clock, phase 1 while clk is high
vclk clk_s 0 pulse(0 {vdd} {tfirst} 0.5n 0.5n {period/2 - 0.5n} {period})
rclk clk_s clk 50
xclk vdd 0 clk rst p1 p1b p1e p1eb p2 p2b p2e p2eb pl pq pqb pd clkgen

* Ci2 is shorted for the warm-up and released in phase 1 of cycle 3
vrst rst_s 0 pwl(0 {vdd} 615n {vdd} 616n 0)
rrst rst_s rst 50

* bias; iref1 into a copy of OTA1's reference diode
xbias vdd 0 iref1 iref2 bias
xm1ref iref1 iref1 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6

* Per cycle n: U and X1 as phase 2 of cycle n tracks them; Y of cycle n + 1 is
* U + X1 + 8/15 X2 - E, X2 += 15/8 X1 in phase 2. The quantizer decides on OTA2's output and
* its thermometer code drives Cdq, so E is the circuit's own. Targets of Y (ideal quantizer):
*   cycle   4     5     6     7     8     9    10    11    12    13    14    15
*   Y     0.04 -0.60  0.04 0.001  0.04  0.60 -0.04 -0.001 0.52 0.561 -0.52 -0.561
*   X2    0.25  0.25  0.25  0.25 -0.25 -0.25 -0.25 -0.25  0     0     0     0    (phase 2 before)
* Cycles 5 and 9 step OTA2's output by 0.85 V from phase 2 to phase 1; cycles 7, 11, 13 and
* 15 put Y 1 mV from a threshold, after a cycle on a level that leaves E near zero.
* U and X1 change 30 ns into phase 1 with 1 ns edges.
vu u 0 pwl(0 0
+ 634.94n 0 635.94n -0.2266
+ 830.25n -0.2266 831.25n -0.7333
+ 1025.56n -0.7333 1026.56n -0.0933
+ 1220.88n -0.0933 1221.88n -0.1323
+ 1416.19n -0.1323 1417.19n 0.4791
+ 1611.50n 0.4791 1612.50n 0.7334
+ 1806.81n 0.7334 1807.81n 0.0934
+ 2002.12n 0.0934 2003.12n 0.1324
+ 2197.44n 0.1324 2198.44n 0.3478
+ 2392.75n 0.3478 2393.75n 0.5611
+ 2588.06n 0.5611 2589.06n -0.4809
+ 2783.38n -0.4809 2784.38n -0.5609
+ 2978.69n -0.5609 2979.69n 0)
vx1 x1 0 pwl(0 0
+ 634.94n 0 635.94n 0.1333
+ 830.25n 0.1333 831.25n 0
+ 1416.19n 0 1417.19n -0.2667
+ 1611.50n -0.2667 1612.50n 0
+ 2197.44n 0 2198.44n 0.1333
+ 2392.75n 0.1333 2393.75n 0)

* input U, through 1 kOhm a side
binp inp_s 0 v = 'v(vcm_s) + v(u)/2'
binn inn_s 0 v = 'v(vcm_s) - v(u)/2'
rinp inp_s inp 1k
rinn inn_s inn 1k

* integ1's output X1, through OTA1's closed-loop output resistance
bx1p x1p_s 0 v = 'v(vcm_s) + v(x1)/2'
bx1n x1n_s 0 v = 'v(vcm_s) - v(x1)/2'
rx1p x1p_s x1p 1k
rx1n x1n_s x1n 1k

* the circuit under test: integ2 with OTA2, the sum, and the quantizer driving Cdq
xinteg2 vdd 0 x1p x1n x2p x2n vgp vgn vcm iref2 rst p1 p1b p2 p2b integ2
xqsum vdd 0 inp inn x1p x1n x2p x2n vgp vgn vrefp vrefn vcm
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ p1 p1b p1e p1eb p2 p2b p2e p2eb pq pqb 0 qsum
xquant vdd 0 x2p x2n vrefp vrefn pl
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 quantizer

* the comparators' latch outputs: one of ya and yb rises when the comparator decides
.save v(vdd) v(x2p) v(x2n) v(pl) v(pq) v(p1e) v(xquant.xcomp8.sw) v(vrefp) v(vrefn)
.save v(xquant.xcomp1.ya) v(xquant.xcomp1.yb) v(xquant.xcomp2.ya) v(xquant.xcomp2.yb) v(xquant.xcomp3.ya) v(xquant.xcomp3.yb) v(xquant.xcomp4.ya) v(xquant.xcomp4.yb) v(xquant.xcomp5.ya) v(xquant.xcomp5.yb) v(xquant.xcomp6.ya) v(xquant.xcomp6.yb) v(xquant.xcomp7.ya) v(xquant.xcomp7.yb) v(xquant.xcomp8.ya) v(xquant.xcomp8.yb) v(xquant.xcomp9.ya) v(xquant.xcomp9.yb) v(xquant.xcomp10.ya) v(xquant.xcomp10.yb) v(xquant.xcomp11.ya) v(xquant.xcomp11.yb) v(xquant.xcomp12.ya) v(xquant.xcomp12.yb) v(xquant.xcomp13.ya) v(xquant.xcomp13.yb) v(xquant.xcomp14.ya) v(xquant.xcomp14.yb) v(xquant.xcomp15.ya) v(xquant.xcomp15.yb)

.control
set num_threads=1
* Max step 0.5 ns. 1 ns (c026207, 20 cycles) held at ff_hot (580 s against 628 s; latch_error_mv
* 0.550 against 0.556) but moved decision_to_pq_ns at ss_cold from 5.376 to 5.431 (423 s against
* 532 s), past 2 % of its row: not taken. Y read at pl's crossing, in the comparators' kick, is not
* resolved at either step: at ff_hot a 0.25 ns copy read single cycles' latch errors 0.1-0.3 mV from
* both (cycle 12: 0.063, 0.370 at 0.5 ns, 0.234 at 1 ns; worst 0.510).
* Not kept: chgtol=1e-13 (default 1e-14), which loosens every charge's LTE tolerance at reltol 1e-4:
* at ss_cold, run side by side on e9cabd7, 543 s against 818 s, but decision_to_pq_ns 3.703 against
* 4.344 (32 % of its 2 ns limit), latch_error_mv 1.417 against 1.466, y_cm_mv 0.092 against 0.121.
tran 0.1n $&tstop 0 0.5n

let half = v(vdd)[0]/2
let tenth = v(vdd)[0]/10
let y = v(x2p) - v(x2n)

* per cycle: Y at pl against Y settled just before pq; the latest decision against pq;
* the middle comparator's gates reconnecting against Cc's switch opening
let latch_err = 0
let latch_worst = 0
let decide_margin = 1
let decide_latest = 0
let reconnect = 1
let n = nwarm
while n < ncycles
  let tstart = tfirst + n*period
  let tend = tstart + period
  let tl = -1
  let tq = -1
  let te = -1
  let tw = -1
  meas tran tl when v(pl)=$&half rise=1 td=$&tstart
  meas tran tq when v(pq)=$&half rise=1 td=$&tstart
  meas tran te when v(p1e)=$&tenth fall=1 td=$&tstart
  if tl < tstart or tq < tl or te < tq or te > tend
    echo "phase1_timing: a clock edge is missing in cycle $&n"
    quit 1
  end
  meas tran tw when v(xquant.xcomp8.sw)=$&tenth rise=1 td=$&te
  if tw < te or tw > tend
    echo "phase1_timing: the comparators' gates do not reconnect in cycle $&n"
    quit 1
  end
  let reconnect = min(reconnect, tw - te)

  let tsettled = tq - 0.3n
  let tprev = tstart - 2n
  meas tran yp find y at=$&tprev
  meas tran yl find y at=$&tl
  meas tran ys find y at=$&tsettled
  let err = abs(yl - ys)
  if err > latch_err
    let latch_err = err
    let latch_worst = n
  end

  * A comparator decides when ya + yb rises through half the supply; one that has not by the
* time p1e falls counts as deciding then.
  let latest = tl
  let second = 0
  foreach node xquant.xcomp1.ya xquant.xcomp1.yb xquant.xcomp2.ya xquant.xcomp2.yb xquant.xcomp3.ya xquant.xcomp3.yb xquant.xcomp4.ya xquant.xcomp4.yb xquant.xcomp5.ya xquant.xcomp5.yb xquant.xcomp6.ya xquant.xcomp6.yb xquant.xcomp7.ya xquant.xcomp7.yb xquant.xcomp8.ya xquant.xcomp8.yb xquant.xcomp9.ya xquant.xcomp9.yb xquant.xcomp10.ya xquant.xcomp10.yb xquant.xcomp11.ya xquant.xcomp11.yb xquant.xcomp12.ya xquant.xcomp12.yb xquant.xcomp13.ya xquant.xcomp13.yb xquant.xcomp14.ya xquant.xcomp14.yb xquant.xcomp15.ya xquant.xcomp15.yb
    if second = 0
      let yfirst = v($node)
      let second = 1
    else
      let yab = yfirst + v($node)
      let tdec = -1
      meas tran tdec when yab=$&half rise=1 td=$&tl
      if tdec < tl or tdec > te
        let tdec = te
      end
      let latest = max(latest, tdec)
      let second = 0
    end
  end
  let decide_margin = min(decide_margin, tq - latest)
  let decide_latest = max(decide_latest, latest - tl)
  let yp_mv = 1e3*yp
  let yl_mv = 1e3*yl
  let err_mv = 1e3*(yl - ys)
  let margin_ns = 1e9*(tq - latest)
  echo "cycle $&n: X2 $&yp_mv mV before, Y $&yl_mv mV at pl, $&err_mv mV from settled, last decision $&margin_ns ns before pq"
  let n = n + 1
end

* Y's common mode against the ladder's at pl: the comparators see a difference as a scale error of
* every threshold (about 2.25 mV at threshold 1 or 15 for each mV, quant_thresh scratch runs, tt);
* the worst of the last four cycles, with the change across them as a check that the CMFB settled
let ycm = (v(x2p) + v(x2n))/2 - (v(vrefp) + v(vrefn))/2
let cm_worst = 0
let cm_first = 0
let cm_last = 0
let n = ncm - 4
while n < ncm
  let tstart = tfirst + n*period
  let tl = -1
  meas tran tl when v(pl)=$&half rise=1 td=$&tstart
  if tl < tstart or tl > tstart + period
    echo "phase1_timing: pl is missing in cycle $&n"
    quit 1
  end
  * read 1 ns before pl rises, as the comparators' gates sample Y, ahead of their switches' kick
  let tcm = tl - 1n
  meas tran ycml find ycm at=$&tcm
  if n = ncm - 4
    let cm_first = ycml
  end
  let cm_last = ycml
  let cm_worst = max(cm_worst, abs(ycml))
  let ycm_mv = 1e3*ycml
  echo "cycle $&n: Y's common mode $&ycm_mv mV from the ladder's at pl"
  let n = n + 1
end
let cm_drift_mv = 1e3*(cm_last - cm_first)
echo "Y's common mode moved $&cm_drift_mv mV over the last four cycles"

let y_cm_mv = 1e3*cm_worst
let latch_error_mv = 1e3*latch_err
let decision_to_pq_ns = 1e9*decide_margin
let decision_ns = 1e9*decide_latest
let reconnect_after_cc_ns = 1e9*reconnect
echo "latch_error_mv = $&latch_error_mv"
echo "latch_error_cycle = $&latch_worst"
echo "decision_ns = $&decision_ns"
echo "decision_to_pq_ns = $&decision_to_pq_ns"
echo "reconnect_after_cc_ns = $&reconnect_after_cc_ns"
echo "y_cm_mv = $&y_cm_mv"
rusage time
.endc
.end
