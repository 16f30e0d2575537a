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

.param period = 195.3125n
.param tfirst = 20n
.param ncycles = 19
.param tstop = {tfirst + ncycles*period}
.csparam period = {period}
.csparam tfirst = {tfirst}
.csparam ncycles = {ncycles}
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
vrst rst_s 0 {vdd}
rrst rst_s rst 50

* bias; iref1 into a copy of OTA1's reference diode
xbias vdd 0 iref1 iref2 bias
xm1ref iref1 iref1 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6

* Per cycle: U tracked in phase 2 (it reaches Y one cycle later) and the code used at pq.
* Cycles 0-6 warm up. Each load cycle L (7, 9, ... 17) stores E[L] = -30, +30, +30, -30, +30
* and -30 mV at codes 12, 12, 3, 3, 15 and 0; the read cycle L+1 has U = X1 = X2 = 0, so Y[L+1]
* is the charge left on Cc alone.
*   cycle  0  1  2  3  4  5  6     7  8     9  10     11 12     13 14    15 16     17 18
*   code   8  7  8  7  8  7  8    12  8    12  7      3  7      3  8    15  7      0  8
*   U      0  0  0  0  0  0  0.43  0  0.34  0 -0.40   0 -0.34   0 0.58  0 -0.58   0  0
* U changes 30 ns into phase 1, the code 40 ns before phase 1; both with 1 ns edges.
vu u 0 pwl(0 0
+ 1221.88n 0 1222.88n 0.43
+ 1417.19n 0.43 1418.19n 0
+ 1612.50n 0 1613.50n 0.34
+ 1807.81n 0.34 1808.81n 0
+ 2003.12n 0 2004.12n -0.4
+ 2198.44n -0.4 2199.44n 0
+ 2393.75n 0 2394.75n -0.34
+ 2589.06n -0.34 2590.06n 0
+ 2784.38n 0 2785.38n 0.58
+ 2979.69n 0.58 2980.69n 0
+ 3175.00n 0 3176.00n -0.58
+ 3370.31n -0.58 3371.31n 0)
vcode code 0 pwl(0 8
+ 175.31n 8 176.31n 7
+ 370.62n 7 371.62n 8
+ 565.94n 8 566.94n 7
+ 761.25n 7 762.25n 8
+ 956.56n 8 957.56n 7
+ 1151.88n 7 1152.88n 8
+ 1347.19n 8 1348.19n 12
+ 1542.50n 12 1543.50n 8
+ 1737.81n 8 1738.81n 12
+ 1933.12n 12 1934.12n 7
+ 2128.44n 7 2129.44n 3
+ 2323.75n 3 2324.75n 7
+ 2519.06n 7 2520.06n 3
+ 2714.38n 3 2715.38n 8
+ 2909.69n 8 2910.69n 15
+ 3105.00n 15 3106.00n 7
+ 3300.31n 7 3301.31n 0
+ 3495.62n 0 3496.62n 8)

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
+ p1 p1b p1e p1eb p2 p2b p2e p2eb pq pqb qsum
xquant vdd 0 x2p x2n vrefp vrefn pl
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 quantizer

.subckt benchinv y a vdd vss wn=1 wp=2
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends benchinv

.save v(vdd) v(vrefp) v(vrefn) v(code) v(x2p) v(x2n) v(pl) v(pq) v(p1e)

.control
set num_threads=1
tran 0.1n $&tstop 0 0.5n

let half = v(vdd)[0]/2
let y = v(x2p) - v(x2n)
let fullscale = mean(v(vrefp) - v(vrefn))

* per cycle: Y at the latch, Y just before pq, and -E just before Cc floats on p1e
let ylatch = vector(ncycles)*0
let ybefore = vector(ncycles)*0
let yafter = vector(ncycles)*0
let level = vector(ncycles)*0
let n = 0
while n < ncycles
  let tstart = tfirst + n*period
  let tend = tstart + period
  let tl = -1
  let tq = -1
  let te = -1
  meas tran tl when v(pl)=$&half rise=1 td=$&tstart
  meas tran tq when v(pq)=$&half rise=1 td=$&tstart
  meas tran te when v(p1e)=$&half fall=1 td=$&tstart
  if tl < tstart or tq < tstart or te < tstart or tl > tend or tq > tend or te > tend
    echo "qsum_weight: a clock edge is missing in cycle $&n"
    quit 1
  end
  let tq = tq - 0.2n
  let te = te - 0.5n
  meas tran yl find y at=$&tl
  meas tran yq find y at=$&tq
  meas tran ye find y at=$&te
  meas tran kc find v(code) at=$&tq
  let ylatch[n] = yl
  let ybefore[n] = yq
  let yafter[n] = ye
  let level[n] = (2*floor(kc + 0.5) - 15)/15*fullscale
  let n = n + 1
end

* (a) coupling weight: Y of each read cycle against the -E its load cycle left on Cc
let stored = vector(6)*0
let readback = vector(6)*0
let p = 0
while p < 6
  let load = 7 + 2*p
  let stored[p] = yafter[load]
  let readback[p] = ylatch[load + 1]
  let p = p + 1
end
* Fitted through zero: the stored errors are balanced about zero, so an offset barely moves
* it, and a circuit that rails in one direction still reads as a weight far from one.
let weight = mean(stored*readback)/mean(stored*stored)
let offset = mean(readback - weight*stored)
let residual = sqrt(mean((readback - weight*stored - offset)^2))
let emin = -vecmax(stored)
let emax = -vecmin(stored)

* (b) Cdq/Cu: the step at pq against the level, cycles 1 on
let stepsize = yafter[1,18] - ybefore[1,18]
let dv = level[1,18] - mean(level[1,18])
let ds = stepsize - mean(stepsize)
let ratio = -mean(dv*ds)/mean(dv*dv)

let coupling_err = 100*(weight - 1)
let cdq_err = 100*(ratio - 1)
let residual_uv = 1e6*residual
let emin_mv = 1e3*emin
let emax_mv = 1e3*emax
echo "stored_error_min_mv = $&emin_mv"
echo "stored_error_max_mv = $&emax_mv"
let offset_uv = 1e6*offset
echo "coupling_offset_uv = $&offset_uv"
echo "coupling_fit_residual_uv = $&residual_uv"
echo "coupling_err_pct = $&coupling_err"
echo "cdq_ratio_err_pct = $&cdq_err"
rusage time
.endc
.end
