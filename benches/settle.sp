settle: first integrator settling after a full-scale step, clocks from clkgen
* ----------------------------------------------------------------
* settle.sp  integ1 charge transfer of a full-scale step
* ----------------------------------------------------------------
.include ../blocks/tg.sp
.include ../blocks/bias.sp
.include ../blocks/ota1.sp
.include ../blocks/integ1.sp
.include ../blocks/clkgen.sp

* KLU in place of ngspice's default sparse solver: 65 s against 71 s at tt, run side by side
* (3115a3d), the same figures. KLU was slower elsewhere, so the decks that gain from it set it
* themselves: the KLU runs of phase1_timing, quant_thresh and sampler_thd at tt, stopped unfinished,
* had taken 1.3 to 1.55 times the default's whole run, and comp_offset's first sample 400 s against
* 5 s. KLU also breaks .noise (noise.sp).
.options klu

* supplies and bias
Vdd   vdd   0 {vdd}
Vcm   vcm   0 {vcm}
Vrp   vrefp 0 {vrefp}
Vrn   vrefn 0 {vrefn}
Xbias vdd 0 iref iref_other bias
* the other output into a copy of OTA2's reference diode
XMother iref_other iref_other 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6

* clock and reset; reset ends 20 ns into phase 1 of cycle 3
* The clock stops low after four cycles, so phase 2 of cycle 3 lasts 500 ns: the final value is
* taken at its end, where a slow tail has died away, not at the end of a 93 ns phase.
.param tc=195.3125n
.param tlong=500n
.param tstop={3*tc + tc/2 + tlong}
.csparam tstop={tstop}
Vclk  clks 0 PULSE(0 {vdd} 0 1n 1n {tc/2-1n} {tc} 4)
Rclk  clks clk 50
Vrst  rst 0 PWL(0 {vdd} {3*tc+20n} {vdd} {3*tc+21n} 0)
Xclk  vdd 0 clk rst p1 p1b p1e p1eb p2 p2b p2e p2eb pl pq pqb pd clkgen

* full-scale input (+0.6 V differential) stepped in while reset is held, 1 ns edge, 1 kOhm per side
Vinp  inps 0 PWL(0 {vcm} {2*tc} {vcm} {2*tc+1n} {vcm+0.3})
Vinn  inns 0 PWL(0 {vcm} {2*tc} {vcm} {2*tc+1n} {vcm-0.3})
Rinp  inps inp 1k
Rinn  inns inn 1k

* DAC code 7 of 15 (V = -0.04 V), so X1 steps by U - V = 0.64 V, more than full scale
Vsel  shi 0 {vdd}
Xinteg1 vdd 0 inp inn vrefp vrefn vcm x1p x1n
+ shi shi shi shi shi shi shi 0 0 0 0 0 0 0 0
+ iref rst p1 p1b p1e p1eb p2 p2b p2e p2eb integ1
* estimated wire loads of integ1 (empty beside the extracted integ1)
Xinteg1w 0 x1p x1n xinteg1.vgp xinteg1.vgn xinteg1.tp xinteg1.tn inp inn vrefp vrefn vcm p1 p1b
+ p1e p1eb p2 p2b p2e p2eb rst iref xinteg1.xu1.bp xinteg1.xu2.bp xinteg1.xu3.bp xinteg1.xu4.bp
+ xinteg1.xu5.bp xinteg1.xu6.bp xinteg1.xu7.bp xinteg1.xu8.bp xinteg1.xu9.bp xinteg1.xu10.bp
+ xinteg1.xu11.bp xinteg1.xu12.bp xinteg1.xu13.bp xinteg1.xu14.bp xinteg1.xu15.bp xinteg1.xu1.bn
+ xinteg1.xu2.bn xinteg1.xu3.bn xinteg1.xu4.bn xinteg1.xu5.bn xinteg1.xu6.bn xinteg1.xu7.bn
+ xinteg1.xu8.bn xinteg1.xu9.bn xinteg1.xu10.bn xinteg1.xu11.bn xinteg1.xu12.bn xinteg1.xu13.bn
+ xinteg1.xu14.bn xinteg1.xu15.bn xinteg1.xota.xcore.foldn xinteg1.xota.xcore.foldp
+ xinteg1.xota.xcore.tail xinteg1.xota.xcore.sinkn xinteg1.xota.xcore.sinkp xinteg1.xota.xcore.srcn
+ xinteg1.xota.xcore.srcp xinteg1.xota.xcore.vbp xinteg1.xota.xcore.vbpc xinteg1.xota.xcore.vbnc
+ xinteg1.xota.xcore.rc1 xinteg1.xota.xcore.rc2 xinteg1.xota.xcore.rc3 xinteg1.xota.xcore.rc4
+ xinteg1.xota.xcore.rb1 xinteg1.xota.xcore.rb2 xinteg1.xota.xcore.rb3 xinteg1.xota.xcore.rb4
+ xinteg1.xota.cmfb xinteg1.xota.vbn xinteg1.xota.xsc.dp xinteg1.xota.xsc.dn xinteg1.xota.xsc.lap
+ xinteg1.xota.xsc.lan xinteg1.xota.xsc.lbp xinteg1.xota.xsc.lbn xinteg1.xota.xsc.rap
+ xinteg1.xota.xsc.ran xinteg1.xota.xsc.rbp xinteg1.xota.xsc.rbn integ1_wires

* next stages in phase 2: Cs2 (0.75 pF) and qsum C1 (0.4 pF), 1.15 pF per side
Xslp1 x1p lp  p2 p2b vdd 0 tg wn=8 wp=16
Xslp2 lp  vcm p1 p1b vdd 0 tg
XClp  lp  vcm sky130_fd_pr__cap_mim_m3_1 w=24 l=24
Xsln1 x1n ln  p2 p2b vdd 0 tg wn=8 wp=16
Xsln2 ln  vcm p1 p1b vdd 0 tg
XCln  ln  vcm sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* The SC CMFB node has no DC path, so the operating point would leave it at 0 V and the
* outputs at the rail; it starts at the sinks' nominal gate voltage instead.
.ic v(xinteg1.xota.cmfb)=0.73

.control
set num_threads=1
save v(x1p) v(x1n) v(p2) v(vdd) v(xinteg1.xota.cmfb)
tran 0.1n $&tstop
meas tran vddv find v(vdd) at=1n
let half = vddv/2
set s_half = "$&half"

* the long phase 2 of cycle 3
let tp2 = -1
meas tran tp2 when v(p2)=$s_half rise=1 td=0.62u
if tp2 < 0
  echo "error: phase 2 of cycle 3 not found"
  quit 1
end
let tend = tstop - 1n
set s_tend = "$&tend"
set s_tp2 = "$&tp2"
meas tran p2end find v(p2) at=$s_tend
if p2end < half
  echo "error: phase 2 of cycle 3 ended before the final value"
  quit 1
end
let x1 = v(x1p) - v(x1n)
meas tran x1end find x1 at=$s_tend
meas tran x1start find x1 at=$s_tp2
let x1_step_v = x1end - x1start
print x1_step_v
if x1_step_v < 0.6
  echo "error: X1 did not take the 0.64 V step"
  quit 1
end
meas tran x1cm find v(x1p) at=$s_tp2

* within 0.02% of the 0.6 V full scale: 120 uV differential
let err = abs(x1 - x1end)
let tset = -1
meas tran tset when err=120u cross=LAST from=$s_tp2 to=$s_tend
if tset < 0
  echo "error: no settling crossing"
  quit 1
end
let settle_ns = (tset - tp2)*1e9

* overshoot beyond the final value, in percent of the step
meas tran x1peak max x1 from=$s_tp2 to=$s_tend
let overshoot_pct = 100*(x1peak - x1end)/x1_step_v
print settle_ns overshoot_pct
rusage time
.endc
.end
