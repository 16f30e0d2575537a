settle: first integrator settling after a full-scale step of each sign, under its real next stages
* ------------------------------------------------------------------------------------------
* settle.sp  integ1 step in the analog top level, selection held
* ------------------------------------------------------------------------------------------
* integ1 drives integ2's Cs2 onto OTA2's moving virtual ground and qsum's C1 onto the summing
* node as built, so the whole analog top level runs, with the selection held by the logic's
* own drivers (sky130_fd_sc_hd__buf_2) in place of the DWA.
.include ../blocks/tg.sp
.include ../blocks/bias.sp
.include ../blocks/clkgen.sp
.include ../blocks/ota1.sp
.include ../blocks/ota2.sp
.include ../blocks/integ1.sp
.include ../blocks/integ2.sp
.include ../blocks/qsum.sp
.include ../blocks/comparator.sp
.include ../blocks/ladder.sp
.include ../blocks/quantizer.sp
.include ../blocks/gatquill_wires.sp
.include ../blocks/gatquill.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.options klu
* The warm-up and the second reset run at reltol 1e-3 and each measured cycle, from one cycle
* before its phase 1, at the configuration's 1e-4 (control block). Against 1e-4 throughout, on
* the OTA1 of attempt 1 in doc/failures.md 61 (signoff sim at the four corners on the schematic
* and at ss_hot and ss_cold extracted): every figure 0.05 to 0.21 ns longer, at 41 % of the
* Newton iterations (27840 against 68236, ss_hot, schematic).
.options reltol=1e-3

* supplies and references, each through its own wiring
Vdd vdd 0 {vdd}
Vrefp vrefp_src 0 {vrefp}
Rrefp vrefp_src vrefp 5
Vrefn vrefn_src 0 {vrefn}
Rrefn vrefn_src vrefn 5
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 5

* ---- Timing --------------------------------------------------------------------------------
* Phase 1 while clk is high. Two clock trains in series: the first runs warm cycles under reset
* and one free cycle, whose phase 2 lasts tlong; the second runs reset cycles again and one free
* cycle, whose phase 2 lasts to the end. Each final value is taken at the end of its long phase 2.
* OTA1's CMFB starts from the operating point near 0 V with X1 at the rail: its common mode comes
* within 1 mV of its final value after 12 cycles at ss_hot.
.param tc = 195.3125n
.param tlong = 300n
.param warm = 14
.param again = 2
.param tsecond = {warm*tc + tc/2 + tlong}
.param tstop = {tsecond + again*tc + tc/2 + tlong}
.csparam tc = {tc}
.csparam tlong = {tlong}
.csparam tsecond = {tsecond}
.csparam tstop = {tstop}
Vclka clks clkm pulse(0 {vdd} 0 1n 1n {tc/2 - 1n} {tc} {warm + 1})
Vclkb clkm 0 pulse(0 {vdd} {tsecond} 1n 1n {tc/2 - 1n} {tc} {again + 1})
Rclk clks clk 50

* orst released 5 ns into phase 1 of each measured cycle; code 0 for the first step (X1 by
* +0.6 V), code 15 from 50 ns into the second reset (X1 by -0.6 V)
Vorst orst_src 0 pwl(0 {vdd} {warm*tc + 5n} {vdd} {warm*tc + 6n} 0 {tsecond + 5n} 0
+ {tsecond + 6n} {vdd} {tsecond + again*tc + 5n} {vdd} {tsecond + again*tc + 6n} 0)
Vcode code_src 0 pwl(0 0 {tsecond + 50n} 0 {tsecond + 51n} {vdd})
Xdorst orst_src 0 0 vdd vdd orst sky130_fd_sc_hd__buf_2
Xds1  code_src 0 0 vdd vdd s1  sky130_fd_sc_hd__buf_2
Xds2  code_src 0 0 vdd vdd s2  sky130_fd_sc_hd__buf_2
Xds3  code_src 0 0 vdd vdd s3  sky130_fd_sc_hd__buf_2
Xds4  code_src 0 0 vdd vdd s4  sky130_fd_sc_hd__buf_2
Xds5  code_src 0 0 vdd vdd s5  sky130_fd_sc_hd__buf_2
Xds6  code_src 0 0 vdd vdd s6  sky130_fd_sc_hd__buf_2
Xds7  code_src 0 0 vdd vdd s7  sky130_fd_sc_hd__buf_2
Xds8  code_src 0 0 vdd vdd s8  sky130_fd_sc_hd__buf_2
Xds9  code_src 0 0 vdd vdd s9  sky130_fd_sc_hd__buf_2
Xds10 code_src 0 0 vdd vdd s10 sky130_fd_sc_hd__buf_2
Xds11 code_src 0 0 vdd vdd s11 sky130_fd_sc_hd__buf_2
Xds12 code_src 0 0 vdd vdd s12 sky130_fd_sc_hd__buf_2
Xds13 code_src 0 0 vdd vdd s13 sky130_fd_sc_hd__buf_2
Xds14 code_src 0 0 vdd vdd s14 sky130_fd_sc_hd__buf_2
Xds15 code_src 0 0 vdd vdd s15 sky130_fd_sc_hd__buf_2

* input at the common mode through 1 kOhm a side
Rinp vcm inp 1k
Rinn vcm inn 1k

Xdut vdd 0 inp inn vrefp vrefn vcm clk orst
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 pd pq orst gatquill

* OTA2's SC CMFB node has no DC path: it starts at its sinks' nominal gate voltage.
.ic v(xdut.xinteg2.xota.cmfb)=0.72

.save v(xdut.x1p) v(xdut.x1n) v(xdut.p2e) v(vdd)

.control
set num_threads=1
let first = tsecond - tlong - tc
let second = tstop - tlong - tc
stop when time = $&first
stop when time = $&tsecond
stop when time = $&second
tran 0.1n $&tstop 0 1n
option reltol=1e-4
resume
option reltol=1e-3
resume
option reltol=1e-4
resume
let half = v(vdd)[0]/2
let x1 = v(xdut.x1p) - v(xdut.x1n)

* ---- Each step: from p2e's rise to the last exit from 0.02% of full scale (120 uV) ----------
let ends = vector(2)
let ends[0] = tsecond - 1n
let ends[1] = tstop - 1n
let starts = vector(2)
let starts[0] = tsecond - tlong - tc/2
let starts[1] = tstop - tlong - tc/2
let signs = vector(2)
let signs[0] = 1
let signs[1] = -1
let k = 0
while k < 2
  let tfrom = starts[k] - 20n
  let tend = ends[k]
  let tp2e = -1
  meas tran tp2e when v(xdut.p2e)=$&half rise=1 td=$&tfrom
  if (tp2e < tfrom) | (tp2e > tfrom + tc)
    echo "error: no p2e edge before step $&k"
    quit 1
  end
  meas tran p2e_end find v(xdut.p2e) at=$&tend
  if p2e_end < half
    echo "error: phase 2 of step $&k ended before its final value"
    quit 1
  end
  meas tran x1start find x1 at=$&tp2e
  meas tran x1end find x1 at=$&tend

  * the final value holds: X1 moves less than a fifth of the band over the last 100 ns
  let tearlier = tend - 100n
  meas tran x1earlier find x1 at=$&tearlier
  let x1_drift_uv = abs(x1end - x1earlier)*1e6
  print x1_drift_uv
  if x1_drift_uv > 24
    echo "error: X1 still moves at the end of step $&k"
    quit 1
  end
  let x1_step_v = x1end - x1start
  print x1_step_v
  if signs[k]*x1_step_v < 0.55
    echo "error: X1 did not take its 0.6 V step in step $&k"
    quit 1
  end
  let err = abs(x1 - x1end)
  let tset = -1
  meas tran tset when err=120u cross=LAST from=$&tp2e to=$&tend
  if tset < tp2e
    echo "error: no settling crossing in step $&k"
    quit 1
  end
  let settle_ns = (tset - tp2e)*1e9
  let beyond = signs[k]*(x1 - x1end)
  meas tran peak max beyond from=$&tp2e to=$&tend
  let overshoot_pct = 100*peak/abs(x1_step_v)
  print settle_ns overshoot_pct
  let k = k + 1
end
rusage time
.endc
.end
