* ----------------------------------------------------------------
* integ2_wires.sp  estimated wire loads inside the second integrator
* ----------------------------------------------------------------
* integ2.sp includes this file and places it inside; OTA2's own are in ota2_wires.sp, the routes
* to integ1, qsum and the quantizer in gatquill_wires.sp. Floorplan (not drawn): Cs2's 30 and
* Ci2's 16 units of 4.8 um in a 6 x 8 array at 7 um pitch (about 56 x 42 um), each side's units in
* their own rows; the eight switches and the two reset nfets in a row along the array; OTA2 below.
* Each value is a route's length there at 0.12 fF/um, the track of gatquill_wires.sp.
.subckt integ2_wires vss x1p x1n x2p x2n vgp vgn vcm iref rst p1 p1b p2 p2b
+ b2p b2n t2p t2n c2ap c2an c2bp c2bn

* Cs2's plates: a track over two rows of 8 units and on to the switch row, 130 um; the top
* plates join the virtual ground in phase 2, so these add to OTA2's input load there
Cb2p  b2p  vss 16f
Cb2n  b2n  vss 16f
Ct2p  t2p  vss 16f
Ct2n  t2n  vss 16f

* Ci2's plates: one row of 8 units and on to the switches, 70 um
Cc2ap c2ap vss 8.4f
Cc2an c2an vss 8.4f
Cc2bp c2bp vss 8.4f
Cc2bn c2bn vss 8.4f

* from the switch row to OTA2's inputs and from its outputs, 40 um
Cvgp  vgp  vss 4.8f
Cvgn  vgn  vss 4.8f
Cx2p  x2p  vss 4.8f
Cx2n  x2n  vss 4.8f

* X1 in to its two switches, 20 um; vcm to four switches and OTA2's CMFB, 80 um
Cx1p  x1p  vss 2.4f
Cx1n  x1n  vss 2.4f
Cvcm  vcm  vss 9.6f

* clocks along the switch row on to OTA2, 80 um (OTA2's CMFB run is its own); reset and bias 20 um
Cp1   p1   vss 9.6f
Cp1b  p1b  vss 9.6f
Cp2   p2   vss 9.6f
Cp2b  p2b  vss 9.6f
Crst  rst  vss 2.4f
Ciref iref vss 2.4f
.ends integ2_wires
