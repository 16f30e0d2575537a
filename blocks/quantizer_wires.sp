* ----------------------------------------------------------------
* quantizer_wires.sp  estimated wire loads inside the quantizer
* ----------------------------------------------------------------
* quantizer.sp includes this file and places it inside; each comparator's own are in
* comparator_wires.sp, the ladder's jumpers in ladder_wires.sp, the routes to OTA2, clkgen and the
* DWA in gatquill_wires.sp. Floorplan (not drawn): the fifteen comparators in a 300 um row at 20
* um pitch, comparator k at 20k um, the ladder end to end under the row with tap k under
* comparator k. At 0.12 fF/um, the metal-2 or metal-3 track of gatquill_wires.sp.
.subckt quantizer_wires vss yp yn pl vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+ tap9 tap10 tap11 tap12 tap13 tap14 tap15

* Y along the row to the fifteen comparators, 300 um: the load on OTA2 beside their hold caps
Cyp   yp   vss 36f
Cyn   yn   vss 36f

* pl along the row, 300 um
Cpl   pl   vss 36f

* references from the row's ends to the ladder's, 20 um
Cvrefp vrefp vss 2.4f
Cvrefn vrefn vss 2.4f

* tap k to comparator k above it (20 um) and along the row to comparator 16 - k, whose
* reference it also is (|16 - 2k| x 20 um), then up (20 um): 40 + 20 |16 - 2k| um
Ctap1  tap1  vss 38f   $ 320 um
Ctap2  tap2  vss 34f   $ 280 um
Ctap3  tap3  vss 29f   $ 240 um
Ctap4  tap4  vss 24f   $ 200 um
Ctap5  tap5  vss 19f   $ 160 um
Ctap6  tap6  vss 14f   $ 120 um
Ctap7  tap7  vss 9.6f  $ 80 um
Ctap8  tap8  vss 4.8f  $ 40 um, both references of comparator 8
Ctap9  tap9  vss 9.6f  $ as tap7
Ctap10 tap10 vss 14f   $ as tap6
Ctap11 tap11 vss 19f   $ as tap5
Ctap12 tap12 vss 24f   $ as tap4
Ctap13 tap13 vss 29f   $ as tap3
Ctap14 tap14 vss 34f   $ as tap2
Ctap15 tap15 vss 38f   $ as tap1
.ends quantizer_wires
