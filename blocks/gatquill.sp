* ------------------------------------------------------------------------------------------
* gatquill.sp  analog top of the Gatquill modulator
* ------------------------------------------------------------------------------------------
* No devices of its own. The DWA (rtl/dwa.sv) closes the loop from t1..t15 to s1..s15 outside;
* the overload detector beside it (rtl/ovld.sv) returns orst = rst, or one cycle after four outer
* decisions in a row, which clears both integrators and the stored error (doc/failures.md 30).
.subckt gatquill vdd vss inp inn vrefp vrefn vcm clk rst
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 pd orst

* bias and clocks
Xbias vdd vss iref1 iref2 bias
Xclk vdd vss clk rst p1 p1b p1e p1eb p2 p2b p2e p2eb pl pq pqb pd clkgen

* first integrator with the DWA's DAC
Xinteg1 vdd vss inp inn vrefp vrefn vcm x1p x1n
+ s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ iref1 orst p1 p1b p1e p1eb p2 p2b p2e p2eb integ1
* estimated wire loads of integ1 (empty beside the extracted integ1)
Xinteg1w vss x1p x1n xinteg1.vgp xinteg1.vgn xinteg1.tp xinteg1.tn inp inn vrefp vrefn vcm
+ p1 p1b p1e p1eb p2 p2b p2e p2eb orst integ1_wires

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
