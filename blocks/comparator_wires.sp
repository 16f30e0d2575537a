* ----------------------------------------------------------------
* comparator_wires.sp  estimated wire loads inside one comparator
* ----------------------------------------------------------------
* comparator.sp includes this file and places it inside, so comp_speed, comp_offset and the
* quantizer's benches all see it. Floorplan (not drawn): a cell 20 um wide, the quantizer's pitch,
* and about 40 um tall: gate switches and hold caps at the top, the two input pairs over the tail,
* the latch and its reset, the inverters, the SR latch and the buffers at the bottom, the clock
* gates at one side. Each value is a route's length there at 0.12 fF/um, the track of
* gatquill_wires.sp; the runs between comparators (Y, taps, pl) are the quantizer's.
.subckt comparator_wires vss inp inn refp refn clk outp outn gip gin grp grn tail p q xa xb
+ en enb sw swb no na ya yb sp sn ma mb

* inputs into the cell and on to their switches, 10 um
Cinp  inp  vss 1.2f
Cinn  inn  vss 1.2f
Crefp refp vss 1.2f
Crefn refn vss 1.2f
* sampled gates: switch to hold cap and input device, 10 um
Cgip  gip  vss 1.2f
Cgin  gin  vss 1.2f
Cgrp  grp  vss 1.2f
Cgrn  grn  vss 1.2f
* tail under the four input devices, 15 um; p and q from the pairs to the latch and the
* equaliser, 15 um, side by side
Ctail tail vss 1.8f
Cp    p    vss 1.8f
Cq    q    vss 1.8f
* latch nodes to the reset pfets and the inverters, 15 um, side by side
Cxa   xa   vss 1.8f
Cxb   xb   vss 1.8f
* clock: pl into the cell 15 um; en to the tail, the two reset pfets and the equaliser, 30 um;
* sw and swb along the eight switch gates, 25 um; the gates' inner nodes 5 um
Cclk  clk  vss 1.8f
Cen   en   vss 3.6f
Csw   sw   vss 3.0f
Cswb  swb  vss 3.0f
Cenb  enb  vss 0.6f
Cno   no   vss 0.6f
Cna   na   vss 0.6f
* inverters, SR latch and buffers, 10 um a node, the latch's stacks 5 um
Cya   ya   vss 1.2f
Cyb   yb   vss 1.2f
Csp   sp   vss 1.2f
Csn   sn   vss 1.2f
Cma   ma   vss 0.6f
Cmb   mb   vss 0.6f
Coutp outp vss 1.2f
Coutn outn vss 1.2f
.ends comparator_wires
