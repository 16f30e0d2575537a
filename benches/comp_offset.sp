comp_offset: offset, memory and threshold scale of one comparator, by bisection of refp - refn
* ------------------------------------------------------------------------------------------
* comp_offset.sp  comparator offset, memory of the last decision, and threshold scale
* ------------------------------------------------------------------------------------------
* Three blocks of cycles, each a bisection of d = refp - refn fed back from outp, which steps d
* by 8, 4, 2 ... 0.125 mV after each test:
*   A: inputs at vcm; each test follows a cycle decided high (d = -30 mV)
*   B: inputs at vcm; each test follows a cycle decided low (d = +30 mV)
*   C: inputs at Y = 560 mV (the outer threshold), d near 560 mV, tests back to back
* The post script brackets each threshold between the d values, read at pl, of the two decisions:
* offset from A and B, memory as A - B, and the scale error from C against them.
.include ../blocks/comparator.sp
.include comparator_fixture.sp

.param period = 195.3125n
.param warm   = 2
.param ntest  = 8
.param step0  = 8m
.param yout   = 0.56
.param cpa    = {2*ntest}
.param tstop  = {(warm + 2*cpa + ntest + 1)*period}
.csparam warm = {warm}
.csparam ntest = {ntest}
.csparam tstop = {tstop}

* supplies
vvdd  vdd  0 {vdd}
vvcm  vcm  0 {vcm}

* pl: 35 ns into phase 1 for 57 ns
xclk  pl vdd 0 comparator_clock

* ---- sequence: cycle n; block 0 (A), 1 (B), 2 (C); in A and B odd cycles are tests, in C all
bn    ncy  0 v = 'floor(time/period)'
bb    blk  0 v = 'v(ncy) < warm + cpa ? 0 : v(ncy) < warm + 2*cpa ? 1 : 2'
bj    jcy  0 v = 'max(0, v(blk) < 1.5 ? v(ncy) - warm - cpa*v(blk) : v(ncy) - warm - 2*cpa)'
bt    tst  0 v = 'v(ncy) < warm ? 0 : v(blk) > 1.5 ? (v(jcy) > 0.5 ? 1 : 0) : (v(jcy) - 2*floor(v(jcy)/2) > 0.5 ? 1 : 0)'
bm    tno  0 v = 'v(blk) > 1.5 ? v(jcy) : floor(v(jcy)/2) + 1'

* bisection state on a 1 pF bench capacitor, stepped 120-140 ns into each test cycle (outp is
* held by the SR latch through phase 2) by +h if outp is high (Y > d), -h if low, h = step0 / 2^(m-1);
* cleared at the start of each block. The post script reads the d actually applied.
.param cst  = 1p
.param twin = 20n
bph   tph  0 v = 'time - v(ncy)*period'
cstate cs  0 {cst}
rcs   cs   0 1T
bst   0    cs i = '(v(tph) > 120n && v(tph) < 120n + twin && v(ncy) >= warm) ?
+ (v(jcy) < 0.5 ? -v(cs)*cst/1n : v(tst) > 0.5 ?
+  (v(outp) > vdd/2 ? 1 : -1)*step0*pow(0.5, v(tno) - 1)*cst/twin : 0) : 0'

* inputs: vcm in A and B, Y = yout in C; refs: d = 0 or yout plus the state in tests, +-30 mV in
* the preset cycles of A (decided high) and B (decided low); all through the real source impedances
by    ya   0 v = 'v(blk) > 1.5 ? yout : 0'
bd    d    0 v = 'v(tst) > 0.5 ? v(ya) + v(cs) : v(blk) < 0.5 ? -30m : v(blk) < 1.5 ? 30m : v(ya)'
bip   inps 0 v = 'vcm + v(ya)/2'
bin   inns 0 v = 'vcm - v(ya)/2'
bp    refps 0 v = 'vcm + v(d)/2'
bn2   refns 0 v = 'vcm - v(d)/2'
* OTA2's closed-loop output resistance in phase 1 (1/(beta gm), blocks/ota2.sp), the ladder's taps
rinp  inps inp  2.6k
rinn  inns inn  2.6k
rrefp refps refp 3.75k
rrefn refns refn 3.75k

xdut  vdd 0 inp inn refp refn pl outp outn comparator

* loads of the quantizer
xload outp outn vdd 0 comparator_load

.save v(outp) v(pl) v(ncy) v(refp) v(refn) v(inp) v(inn)
.control
set num_threads=1
tran 0.2n $&tstop 0 1n
let dref = v(refp) - v(refn)
let yin = v(inp) - v(inn)
set wr_vecnames
option numdgt=7
wrdata comp_offset.txt dref yin v(pl) v(ncy) v(outp)
echo "comp_offset: cycles $&warm $&ntest"
rusage time
.endc
.end
