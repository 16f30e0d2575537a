model_sndr_quant: outer thresholds of the quantizer in operation and their memory, for the loop model
* ------------------------------------------------------------------------------------------
* model_sndr_quant.sp  thresholds of the outer comparators after X2 at either end
* ------------------------------------------------------------------------------------------
* Run by benches/model_sndr.py, which includes the corner's header, cells, the quantizer and
* comparator_fixture.sp ahead of this file, and writes model_sndr_quant_stim.sp (the comparator
* tested in each block). The run is quant_thresh's, for the comparators that the stimulus names
* only: a block of four bisection tests for each of them after X2 = +0.6 V and after -0.6 V.

.param period = 195.3125n
.param tc0    = 0
.param warm   = 2
.param ntest  = 4
.param cpb    = {ntest}
.param step0  = 2m
.param pend   = 0.6
.param tstop  = {tc0 + (warm + nblock*cpb)*period}
.csparam period = {period}
.csparam tc0 = {tc0}
.csparam warm = {warm}
.csparam cpb = {cpb}
.csparam nblock = {nblock}
.csparam tstop = {tstop}

* supplies and references, each through its own wiring
vvdd  vdd   0 {vdd}
vrefp vrefps 0 {vrefp}
rrefp vrefps vrefp 5
vrefn vrefns 0 {vrefn}
rrefn vrefns vrefn 5

* Latch clock from the comparator benches' driver (a 1 kOhm source into two inverters sized as
* clkgen's pl driver), 30 ns into phase 1: the earliest pl of clkgen_timing over the corners
* (30.2 ns at ff_hot), so the gates get the shortest tracking window of Y. The clock generator
* itself is left out: its slow delay edges hold the run to about 760 steps a cycle, 19.5 s a
* cycle with the quantizer at tt against 4.1 s with this driver (scratch runs of ten cycles).
* In the whole modulator at reltol 1e-3 the clock generator is no such limit: ideal sources in
* its place made a mod_dc copy at tt 5 % more iterations and 12 % slower (4a10a81; see mod_dc.sp).
xclk  pl vdd 0 comparator_clock tpl=30n
* p1 as the clock generator gives it: the start of phase 1, where OTA2 leaves X2 for Y
vp1   p1s  0 pulse(0 {vdd} 1n 0.5n 0.5n 92n {period})
rp1   p1s  p1 50
cp1   p1   0 0.25p

* ---- sequence: cycle n, block b (k = b/2 + 1, P = +0.6 V for even b), cycle j of the block;
* X2 in phase 2 belongs to the test that follows it, so P is taken half a cycle ahead
bn    ncy  0 v = 'floor((time - tc0)/period)'
bb    blk  0 v = 'max(0, min((nblock - 1), floor((v(ncy) - warm)/cpb)))'
bj    jcy  0 v = 'max(0, v(ncy) - warm - cpb*v(blk))'
* kth, comparator under test in each block, comes from the stimulus file
bn2   nx2  0 v = 'floor((time - tc0 + period/2)/period)'
bb2   bx2  0 v = 'max(0, min((nblock - 1), floor((v(nx2) - warm)/cpb)))'
bp    pv   0 v = 'v(bx2) - 2*floor(v(bx2)/2) < 0.5 ? pend : (-pend)'
bi    ideal 0 v = '(v(kth) - 8)*80m'

* comparator k's decision, held by its SR latch through phase 2
bsel  sel  0 v = '(abs(v(kth)-1)<0.5)*v(t1) + (abs(v(kth)-2)<0.5)*v(t2) + (abs(v(kth)-3)<0.5)*v(t3) + (abs(v(kth)-4)<0.5)*v(t4)
+ + (abs(v(kth)-5)<0.5)*v(t5) + (abs(v(kth)-6)<0.5)*v(t6) + (abs(v(kth)-7)<0.5)*v(t7) + (abs(v(kth)-8)<0.5)*v(t8)
+ + (abs(v(kth)-9)<0.5)*v(t9) + (abs(v(kth)-10)<0.5)*v(t10) + (abs(v(kth)-11)<0.5)*v(t11) + (abs(v(kth)-12)<0.5)*v(t12)
+ + (abs(v(kth)-13)<0.5)*v(t13) + (abs(v(kth)-14)<0.5)*v(t14) + (abs(v(kth)-15)<0.5)*v(t15)'

* bisection state: the test's offset from the ideal threshold, on a 1 pF bench capacitor.
* 20-40 ns into phase 2 it steps by -h (decision 1) or +h (decision 0), h = step0 / 2^j, and
* after a block's last test it is cleared. The post script reads the Y actually applied, so the
* step's own accuracy does not enter the figure.
.param cst = 1p
.param twin = 20n
bph   tph  0 v = 'time - tc0 - v(ncy)*period'
cstate cs  0 {cst}
rst0  cs   0 1T
bst   0    cs i = '(v(tph) > (period/2 + 20n) && v(tph) < (period/2 + 20n + twin) && v(ncy) >= warm) ?
+ (v(jcy) > cpb - 1.5 ? -v(cs)*cst/1n :
+  -(v(sel) > (vdd/2) ? 1 : -1)*step0*pow(0.5, v(jcy))*cst/twin) : 0'

* OTA2's output: X2 (= P) in phase 2, Y (the test) from the rise of p1
bx    ys   0 v = 'v(pv) + (v(ideal) + v(cs) - v(pv))*0.5*(1 + tanh((v(p1) - (vdd/2))/0.1))'
bysp  ysp  0 v = 'vcm + v(ys)/2'
bysn  ysn  0 v = 'vcm - v(ys)/2'
* OTA2's closed-loop output resistance in phase 1, 1/(beta gm) = 1/(0.21 x 1.8 mS) from its input
* pair's gm in blocks/ota2.sp; its output settles the comparators' load through it.
.param zout = 2.6k
ryp   ysp  yp  {zout}
ryn   ysn  yn  {zout}

xq    vdd 0 yp yn vrefp vrefn pl t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 quantizer

* each output drives qsum's gating and the DWA's input; tn is internal to the quantizer
xl1  t1  0  vdd 0 comparator_load
xl2  t2  0  vdd 0 comparator_load
xl3  t3  0  vdd 0 comparator_load
xl4  t4  0  vdd 0 comparator_load
xl5  t5  0  vdd 0 comparator_load
xl6  t6  0  vdd 0 comparator_load
xl7  t7  0  vdd 0 comparator_load
xl8  t8  0  vdd 0 comparator_load
xl9  t9  0  vdd 0 comparator_load
xl10  t10  0  vdd 0 comparator_load
xl11  t11  0  vdd 0 comparator_load
xl12  t12  0  vdd 0 comparator_load
xl13  t13  0  vdd 0 comparator_load
xl14  t14  0  vdd 0 comparator_load
xl15  t15  0  vdd 0 comparator_load

.save v(yp) v(yn) v(pl) v(p1) v(ncy) v(sel) v(cs)
.save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)

.control
set num_threads=1
* Max step 1 ns. Larger steps held the figures at ff_hot (c026207; 4 ns 387 s against 570 s, 2.176
* and 0.513 mV against 2.177 and 0.509) but not at ss_cold (4 ns 384 s against 503 s; thresh_err_mv
* 1.229 against 1.096, thresh_memory_mv 0.662 against 0.899): not taken. Single thresholds move by
* the bisection's last step (0.5 mV) with the step size, 0.5 ns against 1 ns as well (ff_hot).
tran 0.2n $&tstop 0 1n
let yd = v(yp) - v(yn)
set wr_vecnames
option numdgt=7
wrdata model_sndr_quant.txt yd v(pl) v(ncy) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)
echo "model_sndr_quant: cycles $&warm $&cpb $&nblock"
rusage time
.endc
.end
