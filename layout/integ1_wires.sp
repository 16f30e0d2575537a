* ----------------------------------------------------------------
* integ1_wires.sp  no wire loads beside the extracted integ1
* ----------------------------------------------------------------
* The extracted netlist carries integ1's wiring, so the subcircuit that adds the
* estimates beside the schematic is empty here; its ports are those of blocks/integ1_wires.sp.
.subckt integ1_wires vss x1p x1n vgp vgn tp tn inp inn vrefp vrefn vcm
+ p1 p1b p1e p1eb p2 p2b p2e p2eb rst
.ends integ1_wires
