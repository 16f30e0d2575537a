* ----------------------------------------------------------------
* integ1_wires.sp  no wire loads beside the extracted integ1
* ----------------------------------------------------------------
* The extracted netlist carries integ1's wiring, so the subcircuit that adds the
* estimates beside the schematic is empty here; its ports are those of blocks/integ1_wires.sp.
.subckt integ1_wires vss x1p x1n vgp vgn tp tn inp inn vrefp vrefn vcm
+ p1 p1b p1e p1eb p2 p2b p2e p2eb rst iref
+ bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15
+ bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15
+ foldn foldp tail sinkn sinkp srcn srcp vbp vbpc vbnc rc1 rc2 rc3 rc4 rb1 rb2 rb3 rb4
+ cmfb vbn dp dn lap lan lbp lbn rap ran rbp rbn
.ends integ1_wires
