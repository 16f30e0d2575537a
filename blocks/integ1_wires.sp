* ----------------------------------------------------------------
* integ1_wires.sp  estimated wire loads beside integ1's schematic
* ----------------------------------------------------------------
* integ1's schematic holds devices only, so the level above places this beside it.
* Values: C-only extraction of the drawn integ1 (layout/integ1.py, Magic), each net's
* coupling summed and put to vss unless its partner is named; the bottom plates and the
* OTA's inner nets are not reachable here and are left out.
.subckt integ1_wires vss x1p x1n vgp vgn tp tn inp inn vrefp vrefn vcm
+ p1 p1b p1e p1eb p2 p2b p2e p2eb rst

* virtual grounds: array tracks over 2 rows, spaced trunk, OTA and switch rows
Cvgp   vgp  vss 122f
Cvgn   vgn  vss 113f
Cvgpf  vgp  x1n 25f   $ output track beside the virtual ground: adds to Ci1
Cvgnf  vgn  x1p 25f   $ as Cvgpf

* top plates: array tracks over 2 rows, top-plate switch row
Ctp    tp   vss 122f
Ctn    tn   vss 126f
Ctpg   tp   vgn 30f   $ tracks share the p rows of the array
Ctng   tn   vgp 21f   $ as Ctpg

* outputs: Ci1 bottom plates under the array, reset and OTA rows
Cx1p   x1p  vss 355f
Cx1n   x1n  vss 370f
Cx1d   x1p  x1n 48f   $ neighbouring trunks

* inputs and references: 15 sampling and 30 reference switches on 8 unit rows
Cinp   inp  vss 350f
Cinn   inn  vss 396f
Cvrefp vrefp vss 340f
Cvrefn vrefn vss 350f
Cvref  vrefp vrefn 190f $ neighbouring tracks in every unit row
Cvcm   vcm  vss 196f

* clocks: every unit row and the OTA's CMFB; complements side by side
Cp1    p1   vss 210f
Cp1b   p1b  vss 228f
Cp1c   p1   p1b 151f  $ complementary tracks side by side
Cp1e   p1e  vss 4f
Cp1ec  p1e  p1eb 5f   $ as Cp1c
Cp1eb  p1eb vss 10f
Cp2    p2   vss 294f
Cp2b   p2b  vss 281f
Cp2c   p2   p2b 100f  $ as Cp1c
Cp2e   p2e  vss 9f
Cp2eb  p2eb vss 12f
Cp2ec  p2e  p2eb 6f   $ as Cp1c
Crst   rst  vss 23f
.ends integ1_wires
