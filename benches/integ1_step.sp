integ1_step: OTA1's small steps in both phases and in common mode, clocks from clkgen
* ----------------------------------------------------------------
* integ1_step.sp  overshoot of integ1 in phase 2, phase 1 and CM
* ----------------------------------------------------------------
.include ../blocks/tg.sp
.include ../blocks/bias.sp
.include ../blocks/ota1.sp
.include ../blocks/integ1.sp
.include ../blocks/clkgen.sp

* KLU in place of ngspice's default sparse solver: 69 s against 94 s on the extracted integ1 at tt,
* run side by side (3115a3d), every printed figure the same
.options klu

* supplies and bias; vcm steps by 50 mV 30 ns into phase 1 of cycle 5
.param tc=195.3125n
Vdd   vdd   0 {vdd}
Vcms  vcms  0 PWL(0 {vcm} {5*tc+30n} {vcm} {5*tc+31n} {vcm+0.05})
Rcm   vcms  vcm 10
Vrp   vrefp 0 {vrefp}
Vrn   vrefn 0 {vrefn}
Xbias vdd 0 iref iref_other bias
* the other output into a copy of OTA2's reference diode
XMother iref_other iref_other 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6

* clock and reset; reset ends 20 ns into phase 1 of cycle 2
Vclk  clks 0 PULSE(0 {vdd} 0 1n 1n {tc/2-1n} {tc})
Rclk  clks clk 50
Vrst  rst 0 PWL(0 {vdd} {2*tc+20n} {vdd} {2*tc+21n} 0)
Xclk  vdd 0 clk rst p1 p1b p1e p1eb p2 p2b p2e p2eb pl pq pqb pd clkgen

* input held at vcm through 1 kOhm per side
Vinp  inps 0 {vcm}
Vinn  inns 0 {vcm}
Rinp  inps inp 1k
Rinn  inns inn 1k

* DAC code 7 of 15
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

* differential charge into the virtual grounds: 65 fF stepped by 0.45 V, about 15 mV a side
* at the outputs. Up 45 ns into phase 2 of cycle 3, down 30 ns into phase 1 of cycle 4.
* The kit capacitor adds 65 fF to each virtual ground, 1.5% of Cs + Ci1.
Vijp  ijps 0 PWL(0 {vcm} {3.5*tc+45n} {vcm} {3.5*tc+46n} {vcm+0.45} {4*tc+30n} {vcm+0.45} {4*tc+31n} {vcm})
Vijn  ijns 0 PWL(0 {vcm} {3.5*tc+45n} {vcm} {3.5*tc+46n} {vcm-0.45} {4*tc+30n} {vcm-0.45} {4*tc+31n} {vcm})
Rijp  ijps ijp 50
Rijn  ijns ijn 50
XCijp ijp xinteg1.vgn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCijn ijn xinteg1.vgp sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* The SC CMFB node has no DC path, so the operating point would leave it at 0 V and the
* outputs at the rail; it starts at the sinks' nominal gate voltage instead.
.ic v(xinteg1.xota.cmfb)=0.73

.control
set num_threads=1
save v(x1p) v(x1n) v(p1) v(p1e) v(p2) v(vdd)
tran 0.1n 1.1u
meas tran vddv find v(vdd) at=1n
let half = vddv/2
set s_half = "$&half"
let x1 = v(x1p) - v(x1n)
let cm = (v(x1p) + v(x1n))/2

* ---- phase 2 of cycle 3: differential step ----
meas tran t2r when v(p2)=$s_half rise=1 td=0.66u
meas tran t2f when v(p2)=$s_half fall=1 td=0.66u
let t2i = 3.5*195.3125n + 45n
if (t2f < t2r) | (t2r > t2i - 20n) | (t2f < t2i + 30n)
  echo "error: phase 2 of cycle 3 not around its injection"
  quit 1
end
let a2 = t2i - 1n
let b2 = t2f - 2n
set s_a2 = "$&a2"
set s_b2 = "$&b2"
meas tran x2before find x1 at=$s_a2
meas tran x2after find x1 at=$s_b2
meas tran x2max max x1 from=$s_a2 to=$s_b2
meas tran x2min min x1 from=$s_a2 to=$s_b2
let step2 = x2after - x2before
if abs(step2) < 5m
  echo "error: no differential step in phase 2"
  quit 1
end
if step2 > 0
  let os2 = (x2max - x2after)/step2
else
  let os2 = (x2after - x2min)/(-step2)
end
* a response that never passes its final value has no overshoot
if os2 < 0
  let os2 = 0
end
let overshoot_p2_pct = 100*os2
let step_p2_mv = 1000*step2

* ---- phase 1 of cycle 4: differential step back ----
meas tran t1r when v(p1)=$s_half rise=1 td=0.77u
meas tran t1ef when v(p1e)=$s_half fall=1 td=0.77u
let t1i = 4*195.3125n + 30n
if (t1ef < t1r) | (t1r > t1i - 20n) | (t1ef < t1i + 30n)
  echo "error: phase 1 of cycle 4 not around its injection"
  quit 1
end
let a1 = t1i - 1n
let b1 = t1ef - 2n
set s_a1 = "$&a1"
set s_b1 = "$&b1"
meas tran x1before find x1 at=$s_a1
meas tran x1after find x1 at=$s_b1
meas tran x1max max x1 from=$s_a1 to=$s_b1
meas tran x1min min x1 from=$s_a1 to=$s_b1
let step1 = x1after - x1before
if abs(step1) < 5m
  echo "error: no differential step in phase 1"
  quit 1
end
if step1 > 0
  let os1 = (x1max - x1after)/step1
else
  let os1 = (x1after - x1min)/(-step1)
end
if os1 < 0
  let os1 = 0
end
let overshoot_p1_pct = 100*os1
let step_p1_mv = 1000*step1

* ---- phase 1 of cycle 5: vcm step kicks the output CM through the phase-1 load ----
* The CMFB brings the CM back, so the error after the kick is the loop's step response
* seen from its output: the swing past the final value over the kick is the overshoot.
meas tran tcr when v(p1)=$s_half rise=1 td=0.96u
meas tran tcef when v(p1e)=$s_half fall=1 td=0.96u
let tci = 5*195.3125n + 30n
if (tcef < tcr) | (tcr > tci - 20n) | (tcef < tci + 30n)
  echo "error: phase 1 of cycle 5 not around the vcm step"
  quit 1
end
let ac = tci - 1n
let bc = tcef - 2n
set s_ac = "$&ac"
set s_bc = "$&bc"
meas tran cmbefore find cm at=$s_ac
meas tran cmafter find cm at=$s_bc
meas tran cmmax max cm from=$s_ac to=$s_bc
meas tran tcmpeak max_at cm from=$s_ac to=$s_bc
set s_pk = "$&tcmpeak"
meas tran cmmin min cm from=$s_pk to=$s_bc
let kick = cmmax - cmafter
if kick < 1m
  echo "error: the vcm step gave no CM kick"
  quit 1
end
let oscm = (cmafter - cmmin)/kick
if oscm < 0
  let oscm = 0
end
let overshoot_cm_pct = 100*oscm
let kick_cm_mv = 1000*kick
let cm_drift_mv = 1000*(cmafter - cmbefore)

print step_p2_mv overshoot_p2_pct
print step_p1_mv overshoot_p1_pct
print kick_cm_mv cm_drift_mv overshoot_cm_pct
rusage time
.endc
.end
