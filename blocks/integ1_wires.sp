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
Cvgp   vgp  vss 200f
Cvgn   vgn  vss 196f
Cvgpf  vgp  x1n 26f   $ output track beside the virtual ground: adds to Ci1
Cvgnf  vgn  x1p 26f   $ as Cvgpf

* top plates: array tracks over 2 rows, top-plate switch row
Ctp    tp   vss 148f
Ctn    tn   vss 163f
Ctpg   tp   vgn 39f   $ tracks share the p rows of the array
Ctng   tn   vgp 24f   $ as Ctpg

* outputs: Ci1 bottom plates under the array, reset and OTA rows
Cx1p   x1p  vss 418f
Cx1n   x1n  vss 424f
Cx1d   x1p  x1n 41f   $ neighbouring trunks

* inputs and references: 15 sampling and 30 reference switches, long trunks
Cinp   inp  vss 780f
Cinn   inn  vss 900f
Cvrefp vrefp vss 500f
Cvrefn vrefn vss 300f
Cvref  vrefp vrefn 307f $ neighbouring tracks in every unit row
Cvcm   vcm  vss 220f

* clocks: every unit row and the OTA's CMFB; complements side by side
Cp1    p1   vss 365f
Cp1b   p1b  vss 430f
Cp1c   p1   p1b 414f  $ complementary tracks side by side
Cp1e   p1e  vss 46f
Cp1eb  p1eb vss 59f
Cp2    p2   vss 500f
Cp2b   p2b  vss 394f
Cp2c   p2   p2b 207f  $ as Cp1c
Cp2e   p2e  vss 1f
Cp2eb  p2eb vss 1f
Crst   rst  vss 33f
.ends integ1_wires
