* ----------------------------------------------------------------
* ladder_wires.sp  estimated wire loads inside the reference ladder
* ----------------------------------------------------------------
* ladder.sp includes this file and places it inside. Floorplan (not drawn): the sixteen 21 um
* units laid end to end under the quantizer's comparator row, tap k under comparator k; each tap
* is a 5 um jumper between two unit heads, and each end joins its two half units, 5 um. At 0.12
* fF/um, the track of gatquill_wires.sp. The taps' runs to the comparators are the quantizer's.
* Ground is the substrate (node 0), as the ladder has no supply port.
.subckt ladder_wires vss vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ tap12 tap13 tap14 tap15
Cvrefp vrefp vss 0.6f
Cvrefn vrefn vss 0.6f
Ctap1  tap1  vss 0.6f
Ctap2  tap2  vss 0.6f
Ctap3  tap3  vss 0.6f
Ctap4  tap4  vss 0.6f
Ctap5  tap5  vss 0.6f
Ctap6  tap6  vss 0.6f
Ctap7  tap7  vss 0.6f
Ctap8  tap8  vss 0.6f
Ctap9  tap9  vss 0.6f
Ctap10 tap10 vss 0.6f
Ctap11 tap11 vss 0.6f
Ctap12 tap12 vss 0.6f
Ctap13 tap13 vss 0.6f
Ctap14 tap14 vss 0.6f
Ctap15 tap15 vss 0.6f
.ends ladder_wires
