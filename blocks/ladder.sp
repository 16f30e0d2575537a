* ----------------------------------------------------------------
* ladder.sp  reference ladder for the fifteen comparator thresholds
* ----------------------------------------------------------------
* Budget: <= 20 uA from the reference; tap k = vcm + (k - 8) x 40 mV
.include ladder_wires.sp
.subckt ladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15

* Every segment is the same unit, and the half units at the ends are two in parallel, so the taps
* hold their ratio at every resistor corner. The body terminal is the substrate under the poly
* (vss, node 0), since the ladder has no supply port.

* bottom half unit
XRn1  vrefn tap1  0 sky130_fd_pr__res_high_po_2p85 l=21 $ 2.5 kOhm: 15 units draw 16 uA; wide for 0.3% unit match
XRn2  vrefn tap1  0 sky130_fd_pr__res_high_po_2p85 l=21 $ as XRn1, in parallel

* fourteen units
XR1   tap1  tap2  0 sky130_fd_pr__res_high_po_2p85 l=21 $ unit
XR2   tap2  tap3  0 sky130_fd_pr__res_high_po_2p85 l=21 $ unit
XR3   tap3  tap4  0 sky130_fd_pr__res_high_po_2p85 l=21 $ unit
XR4   tap4  tap5  0 sky130_fd_pr__res_high_po_2p85 l=21 $ unit
XR5   tap5  tap6  0 sky130_fd_pr__res_high_po_2p85 l=21 $ unit
XR6   tap6  tap7  0 sky130_fd_pr__res_high_po_2p85 l=21 $ unit
XR7   tap7  tap8  0 sky130_fd_pr__res_high_po_2p85 l=21 $ unit
XR8   tap8  tap9  0 sky130_fd_pr__res_high_po_2p85 l=21 $ unit
XR9   tap9  tap10 0 sky130_fd_pr__res_high_po_2p85 l=21 $ unit
XR10  tap10 tap11 0 sky130_fd_pr__res_high_po_2p85 l=21 $ unit
XR11  tap11 tap12 0 sky130_fd_pr__res_high_po_2p85 l=21 $ unit
XR12  tap12 tap13 0 sky130_fd_pr__res_high_po_2p85 l=21 $ unit
XR13  tap13 tap14 0 sky130_fd_pr__res_high_po_2p85 l=21 $ unit
XR14  tap14 tap15 0 sky130_fd_pr__res_high_po_2p85 l=21 $ unit

* top half unit
XRp1  tap15 vrefp 0 sky130_fd_pr__res_high_po_2p85 l=21 $ as XRn1
XRp2  tap15 vrefp 0 sky130_fd_pr__res_high_po_2p85 l=21 $ as XRn1, in parallel

* estimated wire loads (blocks/ladder_wires.sp)
Xwires 0 vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ ladder_wires
.ends ladder
