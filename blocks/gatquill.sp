* ------------------------------------------------------------------------------------------
* gatquill.sp  analog top of the Gatquill modulator
* ------------------------------------------------------------------------------------------
* No devices of its own. The logic closes the loop from t1..t15 to s1..s15 outside: the decision
* register (rtl/decision_register.sv) takes the code at pq, the DWA (rtl/dwa.sv) selects from it,
* and the overload detector beside it (rtl/ovld.sv) returns orst = rst, or one cycle after four
* outer decisions in a row, which clears both integrators and the stored error (doc/failures.md 30).
.subckt gatquill vdd vss inp inn vrefp vrefn vcm clk rst
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 pd pq orst

* bias and clocks
Xbias vdd vss iref1 iref2 bias
Xclk vdd vss clk rst p1 p1b p1e p1eb p2 p2b p2e p2eb pl pq pqb pd clkgen

* first integrator with the DWA's DAC
Xinteg1 vdd vss inp inn vrefp vrefn vcm x1p x1n
+ s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ iref1 orst p1 p1b p1e p1eb p2 p2b p2e p2eb integ1
* estimated wire loads of integ1 (empty beside the extracted integ1)
Xinteg1w vss x1p x1n xinteg1.vgp xinteg1.vgn xinteg1.tp xinteg1.tn inp inn vrefp vrefn vcm p1 p1b
+ p1e p1eb p2 p2b p2e p2eb orst iref1 xinteg1.xu1.bp xinteg1.xu2.bp xinteg1.xu3.bp xinteg1.xu4.bp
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

* second integrator, delay-free; OTA2 sums in phase 1
Xinteg2 vdd vss x1p x1n x2p x2n vgp vgn vcm iref2 orst p1 p1b p2 p2b integ2

* passive sum and coupling branch on OTA2's virtual ground
Xqsum vdd vss inp inn x1p x1n x2p x2n vgp vgn vrefp vrefn vcm
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ p1 p1b p1e p1eb p2 p2b p2e p2eb pq pqb orst qsum

* quantizer on OTA2's output
Xquant vdd vss x2p x2n vrefp vrefn pl
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 quantizer

* estimated wire loads between the blocks
Xwires vss x1p x1n x2p x2n vgp vgn vrefp vrefn vcm p1 p1b p1e p1eb p2 p2b p2e p2eb pl pq pqb pd
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 gatquill_wires
.ends gatquill
