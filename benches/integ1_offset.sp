integ1_offset: input-referred offset of the first integrator, switches' charge injection included
* ------------------------------------------------------------------------------------------
* integ1_offset.sp  integ1 offset a cycle, input at vcm, codes 7 and 8 in turn
* ------------------------------------------------------------------------------------------
.include integ1_fixture.sp

* KLU in place of ngspice's default sparse solver: 31-39 s a sample against 42-46 s at tt, three
* samples run side by side (3115a3d), the same offsets to the microvolt
.options klu

.param period = 195.3125n
.param first = 2
.param counted = 2
* The run ends with phase 1 of cycle first + counted, where X1 is last read (it ran half a cycle on).
* tt, samples 1-4, side by side on c026207: the same offsets to every printed digit (0.1367, 0.6266,
* -0.2794, 3.2047 mV), 136 s against 148 s. Reset one cycle earlier (first = 1) moved them by 0.09
* to 0.22 mV: not taken.
.csparam period = {period}
.csparam first = {first}
.csparam counted = {counted}
.csparam tstop = {(first + counted + 0.5) * period}

* input at vcm
Vinp  inps 0 {vcm}
Vinn  inns 0 {vcm}

* seven ones and eight in turn, changing 50 ns into phase 1, so the levels cancel over each pair
Vs1   s1  0 {vdd}
Vs2   s2  0 {vdd}
Vs3   s3  0 {vdd}
Vs4   s4  0 {vdd}
Vs5   s5  0 {vdd}
Vs6   s6  0 {vdd}
Vs7   s7  0 {vdd}
Vs8   s8  0 pulse(0 {vdd} {period + 50n} 0.5n 0.5n {period - 0.5n} {2*period})
Vs9   s9  0 0
Vs10  s10 0 0
Vs11  s11 0 0
Vs12  s12 0 0
Vs13  s13 0 0
Vs14  s14 0 0
Vs15  s15 0 0

.control
set num_threads=1
save v(x1p) v(x1n)
tran 0.2n $&tstop

* X1 held at the end of phase 1 before and after an even number of transfers
let x1 = v(x1p) - v(x1n)
let tstart = first*period + period/2 - 1n
let tend = (first + counted)*period + period/2 - 1n
meas tran x1start find x1 at=$&tstart
meas tran x1end find x1 at=$&tend
let offset_mv = 1e3*(x1end - x1start)/counted
print offset_mv
rusage time
.endc
.end
