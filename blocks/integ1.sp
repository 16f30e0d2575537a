* ----------------------------------------------------------------
* integ1.sp  first integrator: shared input and DAC caps, OTA1
* ----------------------------------------------------------------
* Budget: X1 within 0.02% of a full-scale step 90 ns into phase 2
.subckt integ1 vdd vss inp inn vrefp vrefn vcm x1p x1n
+ s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ iref rst p1 p1b p1e p1eb p2 p2b p2e p2eb

* OTA1: p-side caps on inn, so x1p follows U - V
Xota vdd vss vgp vgn x1p x1n vcm iref p1 p1b p2 p2b ota1

* top plates: vcm in phase 1, virtual ground in phase 2, each on the early clock
* The virtual-ground switch must be off before the reference switches open: on p2 it raced their
* gated turn-off, and their code-dependent charge reached Ci1 (mod_dc at tt: X1 stepped by -3.5 mV
* on average, 2.4 mV rms, as phase 1 began; on p2e, -13 uV and 29 uV rms).
Xtp1 tp vcm p1e p1eb vdd vss tg wn=8 wp=16  $ carries 2 pF: 0.7 kOhm keeps 2 pF at 1.4 ns
Xtn1 tn vcm p1e p1eb vdd vss tg wn=8 wp=16  $ as Xtp1
Xtp2 tp vgn p2e p2eb vdd vss tg wn=8 wp=16  $ in the charge-transfer loop: zero far above the 30 MHz crossover
Xtn2 tn vgp p2e p2eb vdd vss tg wn=8 wp=16  $ as Xtp2

* DAC and input units, 15 per side
Xu1 vdd vss inp inn vrefp vrefn tp tn s1 p1 p1b p2 p2b integ1_unit
Xu2 vdd vss inp inn vrefp vrefn tp tn s2 p1 p1b p2 p2b integ1_unit
Xu3 vdd vss inp inn vrefp vrefn tp tn s3 p1 p1b p2 p2b integ1_unit
Xu4 vdd vss inp inn vrefp vrefn tp tn s4 p1 p1b p2 p2b integ1_unit
Xu5 vdd vss inp inn vrefp vrefn tp tn s5 p1 p1b p2 p2b integ1_unit
Xu6 vdd vss inp inn vrefp vrefn tp tn s6 p1 p1b p2 p2b integ1_unit
Xu7 vdd vss inp inn vrefp vrefn tp tn s7 p1 p1b p2 p2b integ1_unit
Xu8 vdd vss inp inn vrefp vrefn tp tn s8 p1 p1b p2 p2b integ1_unit
Xu9 vdd vss inp inn vrefp vrefn tp tn s9 p1 p1b p2 p2b integ1_unit
Xu10 vdd vss inp inn vrefp vrefn tp tn s10 p1 p1b p2 p2b integ1_unit
Xu11 vdd vss inp inn vrefp vrefn tp tn s11 p1 p1b p2 p2b integ1_unit
Xu12 vdd vss inp inn vrefp vrefn tp tn s12 p1 p1b p2 p2b integ1_unit
Xu13 vdd vss inp inn vrefp vrefn tp tn s13 p1 p1b p2 p2b integ1_unit
Xu14 vdd vss inp inn vrefp vrefn tp tn s14 p1 p1b p2 p2b integ1_unit
Xu15 vdd vss inp inn vrefp vrefn tp tn s15 p1 p1b p2 p2b integ1_unit

* integrating caps, 15 units per side (a1 = 1)
XCip1 vgn x1p sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ 133 fF unit, the same as the DAC's
XCip2 vgn x1p sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCip3 vgn x1p sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCip4 vgn x1p sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCip5 vgn x1p sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCip6 vgn x1p sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCip7 vgn x1p sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCip8 vgn x1p sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCip9 vgn x1p sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCip10 vgn x1p sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCip11 vgn x1p sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCip12 vgn x1p sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCip13 vgn x1p sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCip14 vgn x1p sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCip15 vgn x1p sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCin1 vgp x1n sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCin2 vgp x1n sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCin3 vgp x1n sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCin4 vgp x1n sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCin5 vgp x1n sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCin6 vgp x1n sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCin7 vgp x1n sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCin8 vgp x1n sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCin9 vgp x1n sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCin10 vgp x1n sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCin11 vgp x1n sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCin12 vgp x1n sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCin13 vgp x1n sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCin14 vgp x1n sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCin15 vgp x1n sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* reset of Ci1; nfet alone, as both plates sit near vcm
XMrstp vgn rst x1p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ 0.7 V of drive at ss_cold: w=2 left 0.18 V of X1 at release, w=8 leaves 20 mV; 5 pA off at ff_hot
XMrstn vgp rst x1n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ as XMrstp
.ends integ1

* ----------------------------------------------------------------
* one unit: a 133 fF cap per side, its input TG and reference switches
* ----------------------------------------------------------------
.subckt integ1_unit vdd vss inp inn vrefp vrefn tp tn s p1 p1b p2 p2b
XCp tp bp sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ 133 fF: 15 units give Cs = 2 pF, kT/C 24.8 uV in band at 85 C
XCn tn bn sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ as XCp

* input sampling
Xsp inp bp p1 p1b vdd vss tg wn=2 wp=4  $ 15 in parallel: 0.5 kOhm at ss_cold, small beside the 1 kOhm source
Xsn inn bn p1 p1b vdd vss tg wn=2 wp=4  $ as Xsp

* select gating: p side to vrefp when s, to vrefn when not s; n side opposite
XMg1 a s  g1  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ nand(s, p2); twice minimum for the stack
XMg2 g1 p2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ as XMg1
XMg3 a s  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ minimum-ish pull-up
XMg4 a p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ as XMg3
XMg5 b s   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ nor(s, p2b); minimum
XMg6 b p2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as XMg5
XMg7 b s   g2  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ stacked pull-up, 4x XMg5
XMg8 g2 p2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ as XMg7
XMg9  c a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ c = s and p2
XMg10 c a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ inverter
XMg11 d b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ d = not(not s and p2)
XMg12 d b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ inverter

* reference switches: pfet to vrefp (1.2 V), nfet to vrefn (0.6 V)
XMrp bp a vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6  $ lvt: 1.2 V of gate drive at vrefp; ~0.3 ns with 133 fF
XMrn bp b vrefn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1.2 V of gate drive at vrefn; ~0.1 ns with 133 fF
XMqn bn c vrefn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMrn
XMqp bn d vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6  $ as XMrp
.ends integ1_unit
