* ----------------------------------------------------------------
* clkgen_wires.sp  estimated wire loads inside the clock generator
* ----------------------------------------------------------------
* clkgen.sp includes this file and places it inside; the clock lines from clkgen to the blocks
* are in gatquill_wires.sp and in clkgen_timing's loads. Floorplan (not drawn): the gates in two
* standard-cell-height rows of about 120 um, phase 1's chain in the upper row and phase 2's in the
* lower, the input buffer and the two latch gates between them at the left end, each row's
* drivers at its right end beside the outputs; the long poly resistors of pl and pq (250 and
* 316 um, meandered) with their pfet caps in a block above the upper row's middle, the feedback
* RCs beside the drivers they sense. Each value is a route's length there at 0.12 fF/um, the
* metal-2 or metal-3 track of gatquill_wires.sp. The inner series nodes of the NAND and NOR
* gates stay within their cells and are left out.
.subckt clkgen_wires vss ck ckb a1 a2 f1 f2 p1 p2 pq
+ e1b e1 p1en p1ebn r1 l1b l1 p1n p1bn pdn f1n rf1
+ rl pln pld plx rq pqn1 pqd p1sn p1sa p1sb p1s pqx
+ e2b e2 p2en p2ebn r2 l2b l2 p2n p2bn f2n rf2

* input buffer and latch, at the left end between the rows: ckb to Xck2 and the phase-1 NOR,
* ck to the phase-2 NOR, 20 um; each latch output into its row, 10 um
Cckb  ckb  vss 2.4f
Cck   ck   vss 2.4f
Ca1   a1   vss 1.2f
Ca2   a2   vss 1.2f

* feedback from the RCs beside the drivers back along the row to the latch, 100 um; pq from its
* driver to its inverter and back to the latch, 100 um
Cf1   f1   vss 12f
Cf2   f2   vss 12f
Cpq   pq   vss 12f

* the phase lines' taps inside clkgen: p1 to its feedback inverter and pq's threshold inverter,
* p2 to its feedback inverter, 20 um each
Cp1   p1   vss 2.4f
Cp2   p2   vss 2.4f

* phase 1 early: e1b and e1 each to two gates or a gate and the resistor, 20 um; the
* pre-drivers' outputs into their drivers, 10 um
Ce1b   e1b   vss 2.4f
Ce1    e1    vss 2.4f
Cp1en  p1en  vss 1.2f
Cp1ebn p1ebn vss 1.2f

* phase 1 late: r1 from the resistor to its cap and inverter, 10 um; l1b to two drivers and up to
* the discharge nfets of pl's and pq's caps, 40 um; l1 to two drivers, the NAND of pl and up to
* both long resistors, 50 um; the pre-drivers into the 24 um-wide final stages, 15 um
Cr1    r1    vss 1.2f
Cl1b   l1b   vss 4.8f
Cl1    l1    vss 6.0f
Cp1n   p1n   vss 1.8f
Cp1bn  p1bn  vss 1.8f
Cpdn   pdn   vss 1.2f

* phase 1 feedback RC beside the p1 driver, 10 um a node
Cf1n   f1n   vss 1.2f
Crf1   rf1   vss 1.2f

* pl and pq: each long resistor's end to its pfet cap, its discharge nfet and its slow inverter,
* 20 um; the rest from gate to gate down to the upper row, 10 um; p1's threshold chain, 10 um a node
Crl    rl    vss 2.4f
Cpln   pln   vss 1.2f
Cpld   pld   vss 1.2f
Cplx   plx   vss 1.2f
Crq    rq    vss 2.4f
Cpqn1  pqn1  vss 1.2f
Cpqd   pqd   vss 1.2f
Cp1sn  p1sn  vss 1.2f
Cp1sa  p1sa  vss 1.2f
Cp1sb  p1sb  vss 1.2f
Cp1s   p1s   vss 1.2f
Cpqx   pqx   vss 1.2f

* phase 2 as phase 1, without pl's and pq's taps: l2b to two gates, 20 um; l2 to one, 10 um
Ce2b   e2b   vss 2.4f
Ce2    e2    vss 2.4f
Cp2en  p2en  vss 1.2f
Cp2ebn p2ebn vss 1.2f
Cr2    r2    vss 1.2f
Cl2b   l2b   vss 2.4f
Cl2    l2    vss 1.2f
Cp2n   p2n   vss 1.8f
Cp2bn  p2bn  vss 1.8f
Cf2n   f2n   vss 1.2f
Crf2   rf2   vss 1.2f
.ends clkgen_wires
