* ----------------------------------------------------------------
* qsum_wires.sp  estimated wire loads inside the passive sum
* ----------------------------------------------------------------
* qsum.sp includes this file; qsum places qsum_wires inside itself and each coupling unit places
* qsum_unit_wires inside itself. The summing nodes and Cc's bottom plates keep their own lines in
* qsum.sp (Cwsp, Cwbcp, Cwsn, Cwbcn); the routes to the other blocks are in gatquill_wires.sp, and
* pq and pqb along the fifteen coupling units are there too (300 um each), so not here.
* Floorplan (not drawn): each side's 68 units of 3.5 um (Cu 15, C1 15, C2 8, Cc 15, Cdq 15) in a
* 4 x 17 block at 5.5 um pitch, the n side's block mirrored under the p side's (about 100 x 45 um);
* the fourteen branch switches and the two reset stacks in a 100 um row along the array; the fifteen
* coupling units' gates and reference switches in a 300 um row below, at the comparator row's 20 um
* pitch, so that t_k comes straight down from comparator k. Each value is a route's length there at
* 0.12 fF/um, the metal-2 or metal-3 track of gatquill_wires.sp.
.subckt qsum_wires vss inp inn x1p x1n x2p x2n vgp vgn vrefp vrefn vcm
+ p1 p1b p1e p1eb p2 p2b p2e p2eb orst bup bun b1p b1n b2p b2n ccrp ccrn

* branch bottom plates: Cu's and C1's 15 units joined in metal 3 as Cc's (125 um, qsum.sp),
* C2's 8 units 70 um; each ends at its two switches in the row
Cbup  bup  vss 15f
Cbun  bun  vss 15f
Cb1p  b1p  vss 15f
Cb1n  b1n  vss 15f
Cb2p  b2p  vss 8.4f
Cb2n  b2n  vss 8.4f

* signals from the block's edge to their switches: U and X1 to one tracking switch each, 20 um;
* X2 to C2's tracking switch and on to Cc's output switch, 30 um; the virtual grounds to the
* summing node's switch, 10 um
Cinp  inp  vss 2.4f
Cinn  inn  vss 2.4f
Cx1p  x1p  vss 2.4f
Cx1n  x1n  vss 2.4f
Cx2p  x2p  vss 3.6f
Cx2n  x2n  vss 3.6f
Cvgp  vgp  vss 1.2f
Cvgn  vgn  vss 1.2f

* vcm along the switch row (eight branch switches, two reset stacks, 100 um) and along the unit
* row to its thirty return switches (300 um): 400 um; the references along the unit row, 300 um
Cvcm   vcm   vss 48f
Cvrefp vrefp vss 36f
Cvrefn vrefn vss 36f

* clocks along the switch row, 100 um each; p2 and p2b also along the unit row to the thirty
* return switches and the reset stacks (300 um more)
Cp1   p1   vss 12f
Cp1b  p1b  vss 12f
Cp1e  p1e  vss 12f
Cp1eb p1eb vss 12f
Cp2   p2   vss 48f
Cp2b  p2b  vss 48f
Cp2e  p2e  vss 12f
Cp2eb p2eb vss 12f

* overload reset to the two stacks, 20 um; each stack's middle node, 5 um
Corst orst vss 2.4f
Cccrp ccrp vss 0.6f
Cccrn ccrn vss 0.6f
.ends qsum_wires

* one coupling unit: its gates and switches in a 20 um slot of the unit row
.subckt qsum_unit_wires vss t hib hi lo lob mh ml bqp bqn

* t_k from the thermometer line (gatquill_wires.sp) down into the slot, 20 um
Ct    t    vss 2.4f

* gate outputs to the switch gates and the next inverter within the slot, 10-15 um; the series
* nodes of the NAND and NOR, 5 um
Chib  hib  vss 1.8f
Chi   hi   vss 1.2f
Clo   lo   vss 1.8f
Clob  lob  vss 1.2f
Cmh   mh   vss 0.6f
Cml   ml   vss 0.6f

* bottom plates from the slot's switches up to the unit's cap in the array: 20 um up, the
* horizontal run to the array (0 to 100 um, 33 um on average over the fifteen slots) and 20 um
* inside it; 83 um on average, 6 to 18 fF over the slots, taken at the average
Cbqp  bqp  vss 10f
Cbqn  bqn  vss 10f
.ends qsum_unit_wires
