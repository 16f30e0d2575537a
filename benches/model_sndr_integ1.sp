model_sndr_integ1: first integrator's per-cycle transfer and OTA1's gain, for the loop model
* ------------------------------------------------------------------------------------------
* model_sndr_integ1.sp  integ1 transfer error against code and level, OTA1 gain
* ------------------------------------------------------------------------------------------
* Run by benches/model_sndr.py, which includes the corner's header and cells ahead of this file
* and writes model_sndr_integ1_stim.sp (U and the selection of every cycle) beside it.
* The circuit is integ1_transfer's, on the clock generator: ideal clock sources with 1 ns edges made
* the same run 1.6 times slower (473 s against 295 s at tt, 27 cycles, each run alone on one core).

* KLU, as integ1_transfer
.options klu

* supplies and bias
Vdd   vdd   0 {vdd}
Vcm   vcm   0 {vcm}
Vrp   vrefp 0 {vrefp}
Vrn   vrefn 0 {vrefn}
Xbias vdd 0 iref iref_other bias
* the other output into a copy of OTA2's reference diode
XMother iref_other iref_other 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6

.param tc=195.3125n th=97.65625n
.csparam tc={tc}
.csparam th={th}

* clock and reset: phase 1 while clk is high; reset ends 20 ns into phase 1 of cycle 2
Vclk  clks 0 pulse(0 {vdd} 0 1n 1n {tc/2 - 1n} {tc})
Rclk  clks clk 50
Vrst  rst 0 pwl(0 {vdd} {2*tc + 20n} {vdd} {2*tc + 21n} 0)
Xclk  vdd 0 clk rst p1 p1b p1e p1eb p2 p2b p2e p2eb pl pq pqb pd clkgen

* the rest of the clock lines' load, as integ1_fixture.sp gives it
XClp1   p1   0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2  $ 0.25 pF
XClp1b  p1b  0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8  $ 0.5 pF
XClp2   p2   0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2  $ 0.25 pF
XClp2b  p2b  0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8  $ 0.5 pF
XClp1e  p1e  0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5        $ 0.05 pF
XClp1eb p1eb 0 sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1    $ 0.1 pF
XClp2e  p2e  0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5        $ 0.05 pF
XClp2eb p2eb 0 sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1    $ 0.1 pF

* input through 1 kOhm a side; U and s1..s15 come from the stimulus file
Binp  inps 0 V={vcm} + v(u)/2
Binn  inns 0 V={vcm} - v(u)/2
Rinp  inps inp 1k
Rinn  inns inn 1k

Xinteg1 vdd 0 inp inn vrefp vrefn vcm x1p x1n
+ s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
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

* ones of the selection, read only by the measurement
Bones selected 0 V=(v(s1)+v(s2)+v(s3)+v(s4)+v(s5)+v(s6)+v(s7)+v(s8)+v(s9)+v(s10)+v(s11)+v(s12)+v(s13)+v(s14)+v(s15))/{vdd}

.control
set num_threads=1
save v(x1p) v(x1n) v(vgp_probe) v(vgn_probe) v(u) v(selected)
tran 0.1n $&tstop 0 1n

* per cycle: X1 held in phase 1 and at the end of phase 2, OTA1's differential input at the end
* of phase 2, its common mode at both times, X1 at three times of phase 2's tail, U as sampled
* at the end of phase 1, and the ones of phase 2
let x1 = v(x1p) - v(x1n)
let vgd = v(vgp_probe) - v(vgn_probe)
let vgc = (v(vgp_probe) + v(vgn_probe))/2
echo "period = $&tc" > model_sndr_integ1.txt
let n = first
while n < ncycles
  let th1 = n*tc + th - 8n
  let te = (n + 1)*tc - 4n
  let tf = (n + 1)*tc - 14n
  let tq = (n + 1)*tc - 24n
  let tv = n*tc + 0.75*tc
  meas tran xh find x1 at=$&th1
  meas tran xe find x1 at=$&te
  meas tran uh find v(u) at=$&th1
  meas tran oh find v(selected) at=$&tv
  meas tran ge find vgd at=$&te
  meas tran ch find vgc at=$&th1
  meas tran ce find vgc at=$&te
  meas tran xf find x1 at=$&tf
  meas tran xg find x1 at=$&tq
  echo "cycle $&n $&xh $&xe $&uh $&oh" >> model_sndr_integ1.txt
  echo "gain $&n $&xe $&ge" >> model_sndr_integ1.txt
  echo "cm $&n $&ch $&ce" >> model_sndr_integ1.txt
  echo "tail $&n $&xg $&xf $&xe" >> model_sndr_integ1.txt
  let n = n + 1
end
rusage time tranpoints
.endc
.end
