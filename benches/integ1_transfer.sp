integ1_transfer: per-cycle charge transfer of the first integrator over every code and several levels
* ------------------------------------------------------------------------------------------
* integ1_transfer.sp  integ1 transfer error against Cs (U - V) / Ci
* ------------------------------------------------------------------------------------------
.include integ1_fixture.sp

* KLU in place of ngspice's default sparse solver: 468 s against 575 s at tt, run side by side
* (3115a3d), every printed figure the same to its third digit (transfer_worst_uv 923.82 against 923.76)
.options klu

.param period = 195.3125n
.param fs = 0.6
.param delta = 0.1
* warm-up: reset ends 20 ns into cycle 2; OTA1's output and input common modes then settle over about
* ten cycles (CMFB from its initial condition, and the virtual grounds from the output common mode that
* reset leaves on them), so the counted cycles start at 16 and vg_cm_drift_mv shows they are settled
.param warm = 16
.param ncycles = {warm + 32 + 1}
.csparam period = {period}
.csparam warm = {warm}
.csparam ncycles = {ncycles}
.csparam tstop = {ncycles * period}

* stimulus, cycle m after warm-up: pairs (k ones, U = Vk + d), then (15 - k ones, U = -(Vk + d)), so X1
* returns after each pair; d = -delta, +delta in turn; k = 0..7, so every code meets both signs of U - V
* The warm-up cycles replay the pattern's last pairs (m = n - warm + 32), so X1 stays in its counted range.
* ngspice's floor of a max() can land one below a whole number, so each floor gets a quarter added.
.func mcyc(n) {n - warm + 32*floor((warm - n)/32 + 0.99)}
.func grp(n) {floor(mcyc(n)/2 + 0.25)}
.func pair(n) {mcyc(n) - 2*grp(n)}
.func kcode(n) {floor(grp(n)/2 + 0.25) - 8*floor(grp(n)/16 + 0.01)}
.func count(n) {kcode(n) + pair(n)*(15 - 2*kcode(n))}
.func offs(n) {(2*(grp(n) - 2*floor(grp(n)/2 + 0.25)) - 1)*delta}
.func uin(n) {(1 - 2*pair(n))*((2*kcode(n) - 15)/15*fs + offs(n))}

* input of cycle n: applied 10 ns into phase 2 of cycle n - 1 with a 1 ns edge, through 1 kOhm a side
.func nin() {floor((time - period/2 - 10n)/period) + 1}
.func ramp(t0, width) {min(max((time - t0)/width, 0), 1)}
.func uwave() {uin(nin() - 1) + (uin(nin()) - uin(nin() - 1))*ramp((nin() - 1)*period + period/2 + 10n, 1n)}
Binp  inps 0 V={vcm} + uwave()/2
Binn  inns 0 V={vcm} - uwave()/2

* selection of cycle n: thermometer of count(n), valid 50 ns into phase 1 (the DWA's budget is 75 ns)
.func nsel() {floor((time - 50n)/period)}
.func bit(n, j) {u(count(n) - j + 0.5)}
.func swave(j) {{vdd}*(bit(nsel() - 1, j) + (bit(nsel(), j) - bit(nsel() - 1, j))*ramp(nsel()*period + 50n, 0.5n))}
Bs1  s1  0 V=swave(1)
Bs2  s2  0 V=swave(2)
Bs3  s3  0 V=swave(3)
Bs4  s4  0 V=swave(4)
Bs5  s5  0 V=swave(5)
Bs6  s6  0 V=swave(6)
Bs7  s7  0 V=swave(7)
Bs8  s8  0 V=swave(8)
Bs9  s9  0 V=swave(9)
Bs10 s10 0 V=swave(10)
Bs11 s11 0 V=swave(11)
Bs12 s12 0 V=swave(12)
Bs13 s13 0 V=swave(13)
Bs14 s14 0 V=swave(14)
Bs15 s15 0 V=swave(15)

* ones of the selection, read only by the measurement
Bones selected 0 V=(v(s1)+v(s2)+v(s3)+v(s4)+v(s5)+v(s6)+v(s7)+v(s8)+v(s9)+v(s10)+v(s11)+v(s12)+v(s13)+v(s14)+v(s15))/{vdd}

.control
set num_threads=1
save v(x1p) v(x1n) v(xinteg1.vgp) v(xinteg1.vgn) v(inps) v(inns) v(selected) v(p1) v(p2) v(p1e) v(p2e) v(clk)
* Max step 1 ns (0.1 ns, then 0.5 ns before): at 0.1 ns the max step alone set the step (2440 points
* a cycle in a 12-cycle scratch copy at tt), at 0.5 ns the truncation-error control set it through
* the edges (1050 a cycle). 1 ns against 0.5 ns (tt, side by side on c026207): 312 s against 355 s,
* 43260 against 51234 points; transfer_rms_uv 8.33 against 8.35, transfer_worst_uv 16.41 against
* 16.92, vg_cm_drift_mv 0.161 in both.
* A 12-cycle warm-up in place of 16 left vg_cm_drift_mv at 1.208 (over its row) and
* transfer_worst_uv at 19.95 (tt, c026207): not taken.
tran 0.1n $&tstop 0 1n

* per cycle: X1 held at the end of phase 1, X1 at the end of phase 2, U as sampled, ones in phase 2
let x1 = v(x1p) - v(x1n)
let u = v(inps) - v(inns)
let x1cm = (v(x1p) + v(x1n))/2
let vgcm = (v(xinteg1.vgp) + v(xinteg1.vgn))/2
echo "period = $&period" > integ1_transfer.txt
let n = warm
while n < ncycles
  let th = n*period + period/2 - 1n
  let te = (n + 1)*period - 1n
  let tv = n*period + 0.75*period
  meas tran xh find x1 at=$&th
  meas tran xe find x1 at=$&te
  meas tran uh find u at=$&th
  meas tran oh find v(selected) at=$&tv
  echo "cycle $&n $&xh $&xe $&uh $&oh" >> integ1_transfer.txt
  meas tran xc find x1cm at=$&te
  meas tran gc find vgcm at=$&te
  echo "cm $&n $&xc $&gc" >> integ1_transfer.txt
  let n = n + 1
end
rusage time tranpoints traniter rejected
.endc
.end
