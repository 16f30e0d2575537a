qsum_weight: coupling weight and Cdq/Cu of the passive sum on OTA2, fixed thermometer codes
* ----------------------------------------------------------------
* qsum_weight.sp  coupling weight and coupling-DAC ratio of qsum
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
.include comparator_fixture.sp

* KLU in place of ngspice's default sparse solver: 1375 s against 1631 s at tt, run side by side
* (3115a3d); coupling_err_pct 0.7723 against 0.7701, capture_v_mv -0.0124 against -0.0095,
* cdq_ratio_err_pct 0.1904 against 0.1909, each within 0.1 % of its limit
.options klu
* Not kept: chgtol=1e-13 (ngspice's default 1e-14). At this deck's reltol 1e-4 the LTE tolerance of every
* charge sits on chgtol's floor, so the setting loosens them all: at ff_hot, run side by side on e9cabd7,
* 764 s against 1052 s, but coupling_err_pct 0.9196 against 0.8088 (11 % of its limit) and the fit's
* residual 345 against 40 uV.

.param period = 195.3125n
.param tfirst = 20n
.param ncycles = 36
.param nwarm = 3
* the last cycle only reads: the run ends 10 ns after its phase 1
.param tstop = {tfirst + (ncycles - 0.5)*period + 10n}
* 3 warm-up cycles and the end after the last phase 1, against 6 and a whole last cycle (ff_hot, side
* by side on c026207): 947 s against 1044 s; coupling_err_pct 0.8022 against 0.8053, capture_v_mv
* +0.0011 against -0.0020, cdq_ratio_err_pct 0.2943 against 0.2933. One warm-up cycle (900 s, run
* after them) read cdq_ratio_err_pct -0.054 and coupling_err_pct 0.784: not taken.
* With qsum's and clkgen's estimated wire loads (qsum_wires.sp, clkgen_wires.sp; ff_hot, signoff sim
* of 404d287 beside 3115a3d, side by side): coupling_err_pct 0.8224 -> 0.8818, cdq_ratio_err_pct
* 0.3151 -> 0.0590, u_weight_err_pct 0.3050 -> 0.0499, capture_v_mv -0.0004 -> +0.0023, fit
* residual 103.2 -> 42.6 uV; 1191 -> 1246 s of ngspice. With pq's resistor at 312 um (a042d86, pq
* about 0.5 ns earlier; doc/failures.md 45): coupling_err_pct 0.9017, cdq_ratio_err_pct 0.0693,
* u_weight_err_pct 0.0600, capture_v_mv -0.0008, residual 39.1 uV (1106 s, run alone). At ss_cold,
* 3115a3d -> a042d86 (overlapping runs): coupling_err_pct 0.2279 -> 0.1763, cdq_ratio_err_pct -0.0513
* -> -0.0801, u_weight_err_pct -0.0466 -> -0.0752, capture_v_mv -0.925 -> -0.963, residual 123.0 ->
* 134.4 uV (841 and 1025 s).
.csparam period = {period}
.csparam tfirst = {tfirst}
.csparam ncycles = {ncycles}
.csparam nwarm = {nwarm}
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

* Reset is held for the whole run: Ci2 stays shorted, so X2 is zero in every phase 2 and
* cannot drift, while OTA2, Cs2 and the phase-1 sum run as in the loop.
* The held reset is the source of capture_v_mv's -0.82 mV at ss_cold (scratch copies of the run at
* ss_cold, dbd96f3). When pl falls, the comparators put back on OTA2's output the Y that their gates
* held since pl rose, and Y holds the DAC level then. OTA2 runs open loop from p1 to p2, so Y moves by
* +0.35 V at the full-scale level. In phase 2 the loop closes through integ2's reset nfet, 56 kOhm at
* 0.9 V at ss_cold (scratch .op). Y then decays with a 22-25 ns time constant and is still -1.5 mV at
* full-scale level when p2e falls. C2 samples that into the next sum: 8/15 of -1.5 mV. Cc's stored
* voltage has no level term (+0.001 mV). Scratch copies at ss_cold: with the reset nfets at w=8 the
* figures read -0.003 mV, weight +0.44 % and 55 uV; with rst low, Ci2 in the loop as in the modulator,
* -0.058 mV and +0.41 % (158 uV; X2 drifts). As printed: -0.82 mV, +0.23 % and 56 uV. The copy at
* reltol 1e-5 had breakpoints every 0.25 ns across pl, pq and the falling edges of p1e, p1 and p2e.
* It read -0.82 mV, +0.23 % and 58 uV, so the term is not numerical.
vrst rst_s 0 {vdd}
rrst rst_s rst 50

* bias; iref1 into a copy of OTA1's reference diode
xbias vdd 0 iref1 iref2 bias
xm1ref iref1 iref1 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6

* Per cycle: U tracked in phase 2 (it reaches Y one cycle later) and the code used at pq.
* Cycles 0-2 warm up with U = 0. From cycle 3 every cycle both loads and reads: it stores
* E[n] = V[n] - Y[n] (E in mV below, targets), with every code once for each sign of E in a
* shuffled order, and its Y reads the previous cycle's stored error behind the U sampled one
* cycle before. The last cycle only reads. The fit below separates the weight of the stored
* error from the weight of U and from a term in the level V.
*   cycle     0     1     2     3     4     5     6     7     8     9    10    11    12
*   code      7     8     7    14     4     8     1     2    12     9    13    15    11
*   U      0.00  0.00  0.49 -0.28  0.10 -0.52 -0.50  0.42  0.12  0.38  0.66  0.22 -0.06
*   E         0    40     0    30    30   -30   -30    30   -30   -30    30   -30    30
*   cycle    13    14    15    16    17    18    19    20    21    22    23    24    25
*   code      6    13     0    12     0    14     8     5    11     3     7     6     7
*   U      0.44 -0.66  0.36 -0.54  0.52 -0.02 -0.14  0.28 -0.42  0.02 -0.18 -0.04 -0.22
*   E       -30   -30    30    30   -30   -30    30   -30   -30    30   -30    30    30
*   cycle    26    27    28    29    30    31    32    33    34    35
*   code      4     9     2     1    10     3     5    15    10     8
*   U      0.06 -0.38 -0.58  0.20 -0.30 -0.26  0.60  0.26 -0.03  0.00
*   E       -30    30   -30    30    30   -30    30    30   -30     -
* U changes 30 ns into phase 1, the code 40 ns before phase 1; both with 1 ns edges.
vu u 0 pwl(0 0
+ 439.62n 0 440.62n 0.49
+ 634.94n 0.49 635.94n -0.28
+ 830.25n -0.28 831.25n 0.1
+ 1025.56n 0.1 1026.56n -0.52
+ 1220.88n -0.52 1221.88n -0.5
+ 1416.19n -0.5 1417.19n 0.42
+ 1611.50n 0.42 1612.50n 0.12
+ 1806.81n 0.12 1807.81n 0.38
+ 2002.12n 0.38 2003.12n 0.66
+ 2197.44n 0.66 2198.44n 0.22
+ 2392.75n 0.22 2393.75n -0.06
+ 2588.06n -0.06 2589.06n 0.44
+ 2783.38n 0.44 2784.38n -0.66
+ 2978.69n -0.66 2979.69n 0.36
+ 3174.00n 0.36 3175.00n -0.54
+ 3369.31n -0.54 3370.31n 0.52
+ 3564.62n 0.52 3565.62n -0.02
+ 3759.94n -0.02 3760.94n -0.14
+ 3955.25n -0.14 3956.25n 0.28
+ 4150.56n 0.28 4151.56n -0.42
+ 4345.88n -0.42 4346.88n 0.02
+ 4541.19n 0.02 4542.19n -0.18
+ 4736.50n -0.18 4737.50n -0.04
+ 4931.81n -0.04 4932.81n -0.22
+ 5127.12n -0.22 5128.12n 0.06
+ 5322.44n 0.06 5323.44n -0.38
+ 5517.75n -0.38 5518.75n -0.58
+ 5713.06n -0.58 5714.06n 0.2
+ 5908.38n 0.2 5909.38n -0.3
+ 6103.69n -0.3 6104.69n -0.26
+ 6299.00n -0.26 6300.00n 0.6
+ 6494.31n 0.6 6495.31n 0.26
+ 6689.62n 0.26 6690.62n -0.03
+ 6884.94n -0.03 6885.94n 0)
vcode code 0 pwl(0 7
+ 174.31n 7 175.31n 8
+ 369.62n 8 370.62n 7
+ 564.94n 7 565.94n 14
+ 760.25n 14 761.25n 4
+ 955.56n 4 956.56n 8
+ 1150.88n 8 1151.88n 1
+ 1346.19n 1 1347.19n 2
+ 1541.50n 2 1542.50n 12
+ 1736.81n 12 1737.81n 9
+ 1932.12n 9 1933.12n 13
+ 2127.44n 13 2128.44n 15
+ 2322.75n 15 2323.75n 11
+ 2518.06n 11 2519.06n 6
+ 2713.38n 6 2714.38n 13
+ 2908.69n 13 2909.69n 0
+ 3104.00n 0 3105.00n 12
+ 3299.31n 12 3300.31n 0
+ 3494.62n 0 3495.62n 14
+ 3689.94n 14 3690.94n 8
+ 3885.25n 8 3886.25n 5
+ 4080.56n 5 4081.56n 11
+ 4275.88n 11 4276.88n 3
+ 4471.19n 3 4472.19n 7
+ 4666.50n 7 4667.50n 6
+ 4861.81n 6 4862.81n 7
+ 5057.12n 7 5058.12n 4
+ 5252.44n 4 5253.44n 9
+ 5447.75n 9 5448.75n 2
+ 5643.06n 2 5644.06n 1
+ 5838.38n 1 5839.38n 10
+ 6033.69n 10 6034.69n 3
+ 6229.00n 3 6230.00n 5
+ 6424.31n 5 6425.31n 15
+ 6619.62n 15 6620.62n 10
+ 6814.94n 10 6815.94n 8)

* input U, through 1 kOhm a side
binp inp_s 0 v = 'v(vcm_s) + v(u)/2'
binn inn_s 0 v = 'v(vcm_s) - v(u)/2'
rinp inp_s inp 1k
rinn inn_s inn 1k

* integ1's output X1 at zero, through OTA1's closed-loop output resistance
rx1p vcm x1p 1k
rx1n vcm x1n 1k

* thermometer lines t_k = (code >= k), each from an inverter like the comparator's output stage
bd1  d1  0 v = 'v(code) > 0.5  ? 0 : v(vdd)'
bd2  d2  0 v = 'v(code) > 1.5  ? 0 : v(vdd)'
bd3  d3  0 v = 'v(code) > 2.5  ? 0 : v(vdd)'
bd4  d4  0 v = 'v(code) > 3.5  ? 0 : v(vdd)'
bd5  d5  0 v = 'v(code) > 4.5  ? 0 : v(vdd)'
bd6  d6  0 v = 'v(code) > 5.5  ? 0 : v(vdd)'
bd7  d7  0 v = 'v(code) > 6.5  ? 0 : v(vdd)'
bd8  d8  0 v = 'v(code) > 7.5  ? 0 : v(vdd)'
bd9  d9  0 v = 'v(code) > 8.5  ? 0 : v(vdd)'
bd10 d10 0 v = 'v(code) > 9.5  ? 0 : v(vdd)'
bd11 d11 0 v = 'v(code) > 10.5 ? 0 : v(vdd)'
bd12 d12 0 v = 'v(code) > 11.5 ? 0 : v(vdd)'
bd13 d13 0 v = 'v(code) > 12.5 ? 0 : v(vdd)'
bd14 d14 0 v = 'v(code) > 13.5 ? 0 : v(vdd)'
bd15 d15 0 v = 'v(code) > 14.5 ? 0 : v(vdd)'
rd1  d1  e1  1k
rd2  d2  e2  1k
rd3  d3  e3  1k
rd4  d4  e4  1k
rd5  d5  e5  1k
rd6  d6  e6  1k
rd7  d7  e7  1k
rd8  d8  e8  1k
rd9  d9  e9  1k
rd10 d10 e10 1k
rd11 d11 e11 1k
rd12 d12 e12 1k
rd13 d13 e13 1k
rd14 d14 e14 1k
rd15 d15 e15 1k
xt1  t1  e1  vdd 0 benchinv
xt2  t2  e2  vdd 0 benchinv
xt3  t3  e3  vdd 0 benchinv
xt4  t4  e4  vdd 0 benchinv
xt5  t5  e5  vdd 0 benchinv
xt6  t6  e6  vdd 0 benchinv
xt7  t7  e7  vdd 0 benchinv
xt8  t8  e8  vdd 0 benchinv
xt9  t9  e9  vdd 0 benchinv
xt10 t10 e10 vdd 0 benchinv
xt11 t11 e11 vdd 0 benchinv
xt12 t12 e12 vdd 0 benchinv
xt13 t13 e13 vdd 0 benchinv
xt14 t14 e14 vdd 0 benchinv
xt15 t15 e15 vdd 0 benchinv

* the circuit under test: integ2 with OTA2, the sum, and the quantizer as OTA2's load
xinteg2 vdd 0 x1p x1n x2p x2n vgp vgn vcm iref2 rst p1 p1b p2 p2b integ2
xqsum vdd 0 inp inn x1p x1n x2p x2n vgp vgn vrefp vrefn vcm
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ p1 p1b p1e p1eb p2 p2b p2e p2eb pq pqb 0 qsum
xquant vdd 0 x2p x2n vrefp vrefn pl
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 quantizer

.save v(vdd) v(vrefp) v(vrefn) v(code) v(u) v(x2p) v(x2n) v(pl) v(pq) v(p1e)

.control
set num_threads=1
* Max step 1 ns (0.5 ns before): the truncation-error control sets the step through the clock,
* code and latch edges anyway, so only the flat stretches gain (8-cycle scratch copies at tt: 1130
* points a cycle at 0.5 ns, 980 at 1 ns); Y per cycle moved by 8 uV at most, and the printed
* figures by far less than 2 % of their limits (full runs at three corners, in the commit's message).
* The configuration's reltol 1e-4 stays: at 1e-3 the fit's residual rose from 26 to 625 uV and
* coupling_err_pct moved from 0.747 to -0.178 at tt; trtol 14 moved Y by up to 60 uV, and KLU took
* more Newton iterations than the default solver (37458 against 25240 in six cycles, tt).
* A 2 ns max step took 955 s against 947 s for the same run (ff_hot, c026207): not taken.
tran 0.1n $&tstop 0 1n

let half = v(vdd)[0]/2
let y = v(x2p) - v(x2n)
let fullscale = mean(v(vrefp) - v(vrefn))

* per cycle: Y just before pq (settled, gates isolated), -E just before Cc floats on p1e,
* the U that the cycle's phase 2 samples, and the level that pq puts on Cdq
let ybefore = vector(ncycles)*0
let yafter = vector(ncycles)*0
let usampled = vector(ncycles)*0
let level = vector(ncycles)*0
let n = 0
while n < ncycles
  let tstart = tfirst + n*period
  let tend = tstart + period
  let tq = -1
  let te = -1
  let t2 = -1
  meas tran tq when v(pq)=$&half rise=1 td=$&tstart
  meas tran te when v(p1e)=$&half fall=1 td=$&tstart
  if tq < tstart or te < tstart or tq > tend or te > tend
    echo "qsum_weight: a clock edge is missing in cycle $&n"
    quit 1
  end
  let tq = tq - 0.2n
  let te = te - 0.5n
  let tu = tend - 5n
  meas tran yq find y at=$&tq
  meas tran ye find y at=$&te
  meas tran kc find v(code) at=$&tq
  let ybefore[n] = yq
  let yafter[n] = ye
  if n < ncycles - 1
    meas tran us find v(u) at=$&tu
    let usampled[n] = us
  end
  let level[n] = (2*floor(kc + 0.5) - 15)/15*fullscale
  let n = n + 1
end

* (a) least squares over the load cycles n: the read Y[n+1] against U[n], the stored -E[n]
* and the level V[n], with an offset. Gram-Schmidt on the centred columns: the coefficient
* of the column taken last is its multiple-regression coefficient.
let last = ncycles - 2
let r = ybefore[nwarm + 1, ncycles - 1]
let su = usampled[nwarm, last]
let ss = yafter[nwarm, last]
let sv = level[nwarm, last]
let rc = r - mean(r)
let uc = su - mean(su)
let sc = ss - mean(ss)
let vc = sv - mean(sv)
let q1 = uc
let q2 = vc - mean(vc*q1)/mean(q1*q1)*q1
let q3 = sc - mean(sc*q1)/mean(q1*q1)*q1 - mean(sc*q2)/mean(q2*q2)*q2
let weight = mean(rc*q3)/mean(q3*q3)
let q2 = sc - mean(sc*q1)/mean(q1*q1)*q1
let q3 = vc - mean(vc*q1)/mean(q1*q1)*q1 - mean(vc*q2)/mean(q2*q2)*q2
let vterm = mean(rc*q3)/mean(q3*q3)
let uweight = mean(uc*(rc - weight*sc - vterm*vc))/mean(uc*uc)
let offset = mean(r) - uweight*mean(su) - weight*mean(ss) - vterm*mean(sv)
let residual = sqrt(mean((r - uweight*su - weight*ss - vterm*sv - offset)^2))
let emin = -vecmax(ss)
let emax = -vecmin(ss)

* (b) Cdq/Cu: the step at pq against the level, every cycle after the first
let stepsize = yafter[1, ncycles - 1] - ybefore[1, ncycles - 1]
let dv = level[1, ncycles - 1] - mean(level[1, ncycles - 1])
let ds = stepsize - mean(stepsize)
let ratio = -mean(dv*ds)/mean(dv*dv)

let coupling_err = 100*(weight - 1)
let capture_v = 1e3*vterm*fullscale
let u_err = 100*(uweight - 1)
let cdq_err = 100*(ratio - 1)
let residual_uv = 1e6*residual
let offset_uv = 1e6*offset
let emin_mv = 1e3*emin
let emax_mv = 1e3*emax
echo "stored_error_min_mv = $&emin_mv"
echo "stored_error_max_mv = $&emax_mv"
echo "coupling_offset_uv = $&offset_uv"
echo "coupling_fit_residual_uv = $&residual_uv"
echo "u_weight_err_pct = $&u_err"
echo "capture_v_mv = $&capture_v"
echo "coupling_err_pct = $&coupling_err"
echo "cdq_ratio_err_pct = $&cdq_err"
rusage time tranpoints traniter rejected
.endc
.end
