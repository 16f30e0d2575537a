* ----------------------------------------------------------------
* gatquill_wires.sp  estimated wire loads between the modulator's blocks
* ----------------------------------------------------------------
* The top level places this beside its blocks. Each value is a route's length in a floorplan
* of integ1 (about 300 x 250 um, drawn), integ2 and qsum beside it, the quantizer's fifteen
* comparators in a 300 um row and clkgen at the corner, at 0.12 fF/um for a metal-2 or
* metal-3 track over the substrate, with its neighbours. The runs inside each block are in the
* block's own file (integ1_wires.sp beside integ1; the others inside their blocks), and the bias
* lines in bias_wires.sp.
.subckt gatquill_wires vss x1p x1n x2p x2n vgp vgn vrefp vrefn vcm
+ p1 p1b p1e p1eb p2 p2b p2e p2eb pl pq pqb pd
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15

* integrator outputs: integ1 to integ2 and qsum, 200 um; OTA2 to qsum and the end of the comparator
* row, 50 um (the run along the row is in quantizer_wires.sp)
Cx1p  x1p  vss 24f
Cx1n  x1n  vss 24f
Cx2p  x2p  vss 6f
Cx2n  x2n  vss 6f

* OTA2's virtual grounds to qsum's summing node, 100 um; every femtofarad here lowers beta
Cvgp  vgp  vss 12f
Cvgn  vgn  vss 12f

* references and common mode from the pins to integ1, qsum and the ladder, 500 um
Cvrefp vrefp vss 60f
Cvrefn vrefn vss 60f
Cvcm   vcm   vss 60f

* clock lines from clkgen to integ1, integ2 and qsum, 500 um (the run inside integ1 is its own)
Cp1   p1   vss 60f
Cp1b  p1b  vss 60f
Cp2   p2   vss 60f
Cp2b  p2b  vss 60f
Cp1e  p1e  vss 60f
Cp1eb p1eb vss 60f
Cp2e  p2e  vss 60f
Cp2eb p2eb vss 60f

* pl from clkgen to the end of the comparator row, 100 um (the run along the row is in
* quantizer_wires.sp); pq and pqb along qsum's fifteen Cdq units, 300 um; pd to the DWA
Cpl   pl   vss 12f
Cpq   pq   vss 36f
Cpqb  pqb  vss 36f
Cpd   pd   vss 12f

* thermometer lines to the DWA and selection lines back to integ1, 200 um each
Ct1  t1  vss 24f
Ct2  t2  vss 24f
Ct3  t3  vss 24f
Ct4  t4  vss 24f
Ct5  t5  vss 24f
Ct6  t6  vss 24f
Ct7  t7  vss 24f
Ct8  t8  vss 24f
Ct9  t9  vss 24f
Ct10 t10 vss 24f
Ct11 t11 vss 24f
Ct12 t12 vss 24f
Ct13 t13 vss 24f
Ct14 t14 vss 24f
Ct15 t15 vss 24f
Cs1  s1  vss 24f
Cs2  s2  vss 24f
Cs3  s3  vss 24f
Cs4  s4  vss 24f
Cs5  s5  vss 24f
Cs6  s6  vss 24f
Cs7  s7  vss 24f
Cs8  s8  vss 24f
Cs9  s9  vss 24f
Cs10 s10 vss 24f
Cs11 s11 vss 24f
Cs12 s12 vss 24f
Cs13 s13 vss 24f
Cs14 s14 vss 24f
Cs15 s15 vss 24f
.ends gatquill_wires
