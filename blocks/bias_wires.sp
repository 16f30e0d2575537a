* ----------------------------------------------------------------
* bias_wires.sp  estimated wire loads inside the bias block and on its two lines
* ----------------------------------------------------------------
* bias.sp includes this file and places it inside, with the two output lines, so that bias_start
* and every bench that feeds an OTA from it see them. Floorplan (not drawn): the block about 40 x
* 40 um beside clkgen at the modulator's corner (gatquill_wires.sp), iref1 to OTA1's reference
* inside integ1 and iref2 to OTA2's below integ2, 300 um each. At 0.12 fF/um, the metal-2 or
* metal-3 track of gatquill_wires.sp.
.subckt bias_wires vss iref1 iref2 ng pg ns na nb pc su sv s7 s14

* bias lines to the two OTAs, 300 um each
Ciref1 iref1 vss 36f
Ciref2 iref2 vss 36f

* pfet gates: each core's mirror, both outputs' halves and the start-up pull-down, 40 um
Cpg    pg    vss 4.8f
Cpc    pc    vss 4.8f
* nfet gates and the resistors' heads, 20 to 30 um
Cng    ng    vss 2.4f
Cnb    nb    vss 2.4f
Cna    na    vss 3.6f
Cns    ns    vss 1.2f
* start-up nodes, 10 um
Csu    su    vss 1.2f
Csv    sv    vss 1.2f
Cs7    s7    vss 1.2f
Cs14   s14   vss 1.2f
.ends bias_wires
