* ----------------------------------------------------------------
* integ2.sp  second integrator, delay-free, non-inverting, on OTA2
* ----------------------------------------------------------------
* Budget: X2 += 15/8 X1 in phase 2, to 0.1% within 90 ns
.include integ2_wires.sp
.subckt integ2 vdd vss x1p x1n x2p x2n vgp vgn vcm iref rst p1 p1b p2 p2b
Xota vdd vss vgp vgn x2p x2n vcm iref p1 p1b p2 p2b ota2

* Cs2 bottom plates: vcm in phase 1, X1 in phase 2
Xbp1 b2p vcm p1 p1b vdd vss tg  $ defaults: 0.75 pF resets in 2 ns
Xbn1 b2n vcm p1 p1b vdd vss tg  $ as Xbp1
Xbp2 b2p x1p p2 p2b vdd vss tg  $ defaults: 1.5 ns against 90 ns of phase 2
Xbn2 b2n x1n p2 p2b vdd vss tg  $ as Xbp2

* Cs2 top plates: vcm in phase 1, crossed onto OTA2's inputs in phase 2
Xtp1 t2p vcm p1 p1b vdd vss tg  $ as Xbp1
Xtn1 t2n vcm p1 p1b vdd vss tg  $ as Xbp1
Xtp2 t2p vgp p2 p2b vdd vss tg  $ p side onto vgp: non-inverting
Xtn2 t2n vgn p2 p2b vdd vss tg  $ as Xtp2

* Cs2, 15 units of 50 fF per side
XCsp1 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8  $ 50 fF unit: a2 = 15/8 with Ci2 from the same unit
XCsp2 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCsp3 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCsp4 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCsp5 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCsp6 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCsp7 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCsp8 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCsp9 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCsp10 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCsp11 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCsp12 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCsp13 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCsp14 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCsp15 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCsn1 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCsn2 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCsn3 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCsn4 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCsn5 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCsn6 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCsn7 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCsn8 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCsn9 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCsn10 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCsn11 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCsn12 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCsn13 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCsn14 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCsn15 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8

* Ci2, 8 units per side, in the loop only in phase 2 and floating in phase 1
XCip1 c2ap c2bp sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCip2 c2ap c2bp sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCip3 c2ap c2bp sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCip4 c2ap c2bp sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCip5 c2ap c2bp sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCip6 c2ap c2bp sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCip7 c2ap c2bp sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCip8 c2ap c2bp sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCin1 c2an c2bn sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCin2 c2an c2bn sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCin3 c2an c2bn sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCin4 c2an c2bn sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCin5 c2an c2bn sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCin6 c2an c2bn sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCin7 c2an c2bn sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCin8 c2an c2bn sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
Xip1 c2ap vgn p2 p2b vdd vss tg  $ defaults: the zero it adds sits far above the 50 MHz crossover
Xin1 c2an vgp p2 p2b vdd vss tg  $ as Xip1
Xip2 c2bp x2p p2 p2b vdd vss tg  $ as Xip1
Xin2 c2bn x2n p2 p2b vdd vss tg  $ as Xip1

* reset of Ci2
XMrstp c2ap rst c2bp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clears 0.4 pF within a cycle
XMrstn c2an rst c2bn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMrstp

* estimated wire loads (blocks/integ2_wires.sp)
Xwires vss x1p x1n x2p x2n vgp vgn vcm iref rst p1 p1b p2 p2b b2p b2n t2p t2n c2ap c2an c2bp c2bn integ2_wires
.ends integ2
