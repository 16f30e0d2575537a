model_sndr_sum: the coupling weight, Cdq/Cu and settling of the sum, for the loop model
* ------------------------------------------------------------------------------------------
* model_sndr_sum.sp  coupling weight, coupling-DAC ratio and settling in a few cycles
* ------------------------------------------------------------------------------------------
* Run by benches/model_sndr.py, which includes the corner's header, cells and parent blocks
* ahead of this file and writes model_sndr_sum_stim.sp (U and the code of every cycle).
* The circuit is that of qsum_weight: integ2 held in reset (X2 = 0), X1 at zero, the quantizer as
* OTA2's load, the codes forced. Clocks are ideal sources with 1 ns edges through 50 Ohm, at the
* clock generator's bounds: pl 30 ns after p1 (its earliest over the corners, as in quant_thresh)
* and pq 40 ns before p1e falls (row clkgen_pq_window), so Y and -E get their shortest windows.

* KLU, as qsum_weight
.options klu

* supplies and references, each through its own wiring
vvdd   vdd     0 {vdd}
vvrefp vrefp_s 0 {vrefp}
rvrefp vrefp_s vrefp 5
vvrefn vrefn_s 0 {vrefn}
rvrefn vrefn_s vrefn 5
vvcm   vcm_s   0 {vcm}
rvcm   vcm_s   vcm 5

* clocks, 5.12 MHz; phase 1 of cycle n from n tc + 1 ns, phase 2 from n tc + th + 1 ns
.param tc=195.3125n th=97.65625n
.param tpl=31n
.param tpq={th - 43.5n}
.csparam tc={tc}
Vp1   p1s   0 PULSE(0 {vdd} 1n 1n 1n {th-4n} {tc})
Vp1b  p1bs  0 PULSE({vdd} 0 1n 1n 1n {th-4n} {tc})
Vp1e  p1es  0 PULSE(0 {vdd} 1n 1n 1n {th-5.5n} {tc})
Vp1eb p1ebs 0 PULSE({vdd} 0 1n 1n 1n {th-5.5n} {tc})
Vp2   p2s   0 PULSE(0 {vdd} {th+1n} 1n 1n {th-4n} {tc})
Vp2b  p2bs  0 PULSE({vdd} 0 {th+1n} 1n 1n {th-4n} {tc})
Vp2e  p2es  0 PULSE(0 {vdd} {th+1n} 1n 1n {th-5.5n} {tc})
Vp2eb p2ebs 0 PULSE({vdd} 0 {th+1n} 1n 1n {th-5.5n} {tc})
Vpl   pls   0 PULSE(0 {vdd} {tpl} 1n 1n {th-3n-tpl} {tc})
Vpq   pqs   0 PULSE(0 {vdd} {tpq} 1n 1n {th-1.5n-tpq} {tc})
Vpqb  pqbs  0 PULSE({vdd} 0 {tpq} 1n 1n {th-1.5n-tpq} {tc})
Rp1   p1s   p1   50
Rp1b  p1bs  p1b  50
Rp1e  p1es  p1e  50
Rp1eb p1ebs p1eb 50
Rp2   p2s   p2   50
Rp2b  p2bs  p2b  50
Rp2e  p2es  p2e  50
Rp2eb p2ebs p2eb 50
Rpl   pls   pl   50
Rpq   pqs   pq   50
Rpqb  pqbs  pqb  50

* integ2's reset held: Ci2 shorted, X2 zero in every phase 2 (as qsum_weight)
vrst rst_s 0 {vdd}
rrst rst_s rst 50

* bias; iref1 into a copy of OTA1's reference diode
xbias vdd 0 iref1 iref2 bias
xm1ref iref1 iref1 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6

* input U, through 1 kOhm a side; U and the code come from the stimulus file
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

.save v(vdd) v(code) v(u) v(x2p) v(x2n) v(pl) v(pq) v(p1e)

.control
set num_threads=1
tran 0.1n $&tstop 0 1n

let half = v(vdd)[0]/2
let y = v(x2p) - v(x2n)

* per cycle: Y 1 ns before pl, Y just before pq (settled), -E just before Cc floats on p1e and
* 10 and 20 ns earlier, OTA2's phase-2 output before the cycle, the code at pq, and the U that the cycle's phase 2 samples (the last cycle ends after its phase 1)
echo "period = $&tc" > model_sndr_sum.txt
let n = 0
while n < ncycles
  let tstart = n*tc
  let tend = tstart + tc
  let tl = -1
  let tq = -1
  let te = -1
  meas tran tl when v(pl)=$&half rise=1 td=$&tstart
  meas tran tq when v(pq)=$&half rise=1 td=$&tstart
  meas tran te when v(p1e)=$&half fall=1 td=$&tstart
  if tl < tstart or tq < tl or te < tq or te > tend
    echo "model_sndr_sum: a clock edge is missing in cycle $&n"
    quit 1
  end
  let tl = tl - 1n
  let tq = tq - 0.2n
  let te = te - 0.5n
  let te10 = te - 10n
  let te20 = te - 20n
  let tp = tstart - 2n
  let tu = tend - 5n
  meas tran yl find y at=$&tl
  meas tran yq find y at=$&tq
  meas tran ye find y at=$&te
  meas tran y10 find y at=$&te10
  meas tran y20 find y at=$&te20
  meas tran kc find v(code) at=$&tq
  if n < ncycles - 1
    meas tran us find v(u) at=$&tu
  else
    let us = 0
  end
  if n > 0
    meas tran yp find y at=$&tp
  else
    let yp = 0
  end
  echo "cycle $&n $&yl $&yq $&ye $&yp $&kc $&us" >> model_sndr_sum.txt
  echo "tail $&n $&y20 $&y10 $&ye" >> model_sndr_sum.txt
  let n = n + 1
end
rusage time tranpoints
.endc
.end
