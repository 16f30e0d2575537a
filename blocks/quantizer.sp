* ----------------------------------------------------------------
* quantizer.sp  fifteen comparators on the reference ladder
* ----------------------------------------------------------------
* Budget: thresholds at (k - 8) x 80 mV differential; quantizer and ladder <= 45 uW
.include quantizer_wires.sp
.subckt quantizer vdd vss yp yn vrefp vrefn pl t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15

* ladder
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 ladder

* comparator k: yp - yn against tap k - tap 16-k, outp is t_k
xcomp1 vdd vss yp yn tap1 tap15 pl t1 tn1 comparator
xcomp2 vdd vss yp yn tap2 tap14 pl t2 tn2 comparator
xcomp3 vdd vss yp yn tap3 tap13 pl t3 tn3 comparator
xcomp4 vdd vss yp yn tap4 tap12 pl t4 tn4 comparator
xcomp5 vdd vss yp yn tap5 tap11 pl t5 tn5 comparator
xcomp6 vdd vss yp yn tap6 tap10 pl t6 tn6 comparator
xcomp7 vdd vss yp yn tap7 tap9 pl t7 tn7 comparator
xcomp8 vdd vss yp yn tap8 tap8 pl t8 tn8 comparator
xcomp9 vdd vss yp yn tap9 tap7 pl t9 tn9 comparator
xcomp10 vdd vss yp yn tap10 tap6 pl t10 tn10 comparator
xcomp11 vdd vss yp yn tap11 tap5 pl t11 tn11 comparator
xcomp12 vdd vss yp yn tap12 tap4 pl t12 tn12 comparator
xcomp13 vdd vss yp yn tap13 tap3 pl t13 tn13 comparator
xcomp14 vdd vss yp yn tap14 tap2 pl t14 tn14 comparator
xcomp15 vdd vss yp yn tap15 tap1 pl t15 tn15 comparator

* estimated wire loads (blocks/quantizer_wires.sp)
xwires vss yp yn pl vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+ tap9 tap10 tap11 tap12 tap13 tap14 tap15 quantizer_wires
.ends quantizer
