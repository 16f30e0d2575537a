* ----------------------------------------------------------------
* qsum.sp  passive feedforward sum and quantization-error branch
* ----------------------------------------------------------------
* Budget: 2 x 68 units of 26.7 fF; coupling weight and Cdq/Cu within 1%
.include qsum_wires.sp
.subckt qsum vdd vss inp inn x1p x1n x2p x2n vgp vgn vrefp vrefn vcm t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 p1 p1b p1e p1eb p2 p2b p2e p2eb pq pqb orst

* Unit Cq: cap_mim_m3_1 3.5 x 3.5 um, 2 fF/um2 on (w + 0.15)(l + 0.15): 26.7 fF. Every branch is a
* whole number of units, so the ratios hold at both cap corners.

* Cc's output switch runs on p1e and the summing node's switch on p1, so at the end of phase 1
* Cc's bottom plate floats first, while OTA2 still holds S at its virtual ground. Releasing S
* first leaves OTA2 open-loop for the 1.4 ns until p1 falls; its output then drifts with the
* switch charge, Cc's charge follows, and the stored error was off by up to 0.13 V.
* The output switch is small because its channel charge lands on Cc and grows with -E at
* OTA2's output, about (Cgn + Cgp)/2 per volt: the wn=4 wp=8 gate put the weight 3.0% high at
* tt and 1.9% at ss_cold, wn=1 wp=2 0.7% and 0.6%. A standard pfet in place of the lvt one
* starves this feedback path near mid-rail at ss_cold (weight 22% low), so it stays lvt.

* ---- p side: S joins vgn in phase 1 ----------------------------

* summing node
xspcm  sp vcm p2e p2eb vdd vss tg wn=4 wp=8 $ holds S at vcm through phase 2; 3.4 kOhm with 2 pF of branch caps settles in 10 tau
xspvg  sp vgn p1 p1b vdd vss tg wn=4 wp=8 $ joins OTA2's virtual ground; its drop is inside the loop

* Cu: 15 units on input
XCu1p sp bup sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCu2p sp bup sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCu3p sp bup sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCu4p sp bup sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCu5p sp bup sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCu6p sp bup sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCu7p sp bup sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCu8p sp bup sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCu9p sp bup sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCu10p sp bup sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCu11p sp bup sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCu12p sp bup sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCu13p sp bup sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCu14p sp bup sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCu15p sp bup sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcuptrk bup inp p2 p2b vdd vss tg wn=4 wp=8 $ tracks in phase 2; 400 fF behind 3.4 kOhm settles in 15 ns
xcupcm  bup vcm p1 p1b vdd vss tg wn=4 wp=8 $ to vcm in phase 1

* C1: 15 units on X1
XC11p sp b1p sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XC12p sp b1p sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XC13p sp b1p sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XC14p sp b1p sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XC15p sp b1p sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XC16p sp b1p sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XC17p sp b1p sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XC18p sp b1p sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XC19p sp b1p sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XC110p sp b1p sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XC111p sp b1p sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XC112p sp b1p sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XC113p sp b1p sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XC114p sp b1p sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XC115p sp b1p sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xc1ptrk b1p x1p p2 p2b vdd vss tg wn=4 wp=8 $ tracks in phase 2; 400 fF behind 3.4 kOhm settles in 15 ns
xc1pcm  b1p vcm p1 p1b vdd vss tg wn=4 wp=8 $ to vcm in phase 1

* C2: 8 units on X2 (b2 = 8/15)
XC21p sp b2p sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XC22p sp b2p sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XC23p sp b2p sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XC24p sp b2p sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XC25p sp b2p sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XC26p sp b2p sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XC27p sp b2p sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XC28p sp b2p sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xc2ptrk b2p x2p p2 p2b vdd vss tg wn=4 wp=8 $ tracks in phase 2; 400 fF behind 3.4 kOhm settles in 15 ns
xc2pcm  b2p vcm p1 p1b vdd vss tg wn=4 wp=8 $ to vcm in phase 1

* wire estimates: S runs over 68 top plates, Cc's bottom plate is 15 units of metal 3
Cwsp  sp  vss 20f
Cwbcp bcp vss 15f

* Cc: 15 units, floats in phase 2 holding Cu E
XCc1p sp bcp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCc2p sp bcp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCc3p sp bcp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCc4p sp bcp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCc5p sp bcp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCc6p sp bcp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCc7p sp bcp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCc8p sp bcp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCc9p sp bcp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCc10p sp bcp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCc11p sp bcp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCc12p sp bcp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCc13p sp bcp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCc14p sp bcp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCc15p sp bcp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xccpout bcp x2p p1e p1eb vdd vss tg wn=1 wp=2 $ OTA2's feedback path in phase 1, opening first; small, see the note above

* ---- n side: S joins vgp in phase 1 ----------------------------

* summing node
xsncm  sn vcm p2e p2eb vdd vss tg wn=4 wp=8 $ holds S at vcm through phase 2; 3.4 kOhm with 2 pF of branch caps settles in 10 tau
xsnvg  sn vgp p1 p1b vdd vss tg wn=4 wp=8 $ joins OTA2's virtual ground; its drop is inside the loop

* Cu: 15 units on input
XCu1n sn bun sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCu2n sn bun sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCu3n sn bun sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCu4n sn bun sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCu5n sn bun sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCu6n sn bun sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCu7n sn bun sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCu8n sn bun sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCu9n sn bun sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCu10n sn bun sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCu11n sn bun sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCu12n sn bun sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCu13n sn bun sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCu14n sn bun sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCu15n sn bun sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcuntrk bun inn p2 p2b vdd vss tg wn=4 wp=8 $ tracks in phase 2; 400 fF behind 3.4 kOhm settles in 15 ns
xcuncm  bun vcm p1 p1b vdd vss tg wn=4 wp=8 $ to vcm in phase 1

* C1: 15 units on X1
XC11n sn b1n sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XC12n sn b1n sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XC13n sn b1n sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XC14n sn b1n sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XC15n sn b1n sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XC16n sn b1n sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XC17n sn b1n sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XC18n sn b1n sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XC19n sn b1n sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XC110n sn b1n sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XC111n sn b1n sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XC112n sn b1n sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XC113n sn b1n sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XC114n sn b1n sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XC115n sn b1n sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xc1ntrk b1n x1n p2 p2b vdd vss tg wn=4 wp=8 $ tracks in phase 2; 400 fF behind 3.4 kOhm settles in 15 ns
xc1ncm  b1n vcm p1 p1b vdd vss tg wn=4 wp=8 $ to vcm in phase 1

* C2: 8 units on X2 (b2 = 8/15)
XC21n sn b2n sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XC22n sn b2n sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XC23n sn b2n sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XC24n sn b2n sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XC25n sn b2n sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XC26n sn b2n sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XC27n sn b2n sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XC28n sn b2n sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xc2ntrk b2n x2n p2 p2b vdd vss tg wn=4 wp=8 $ tracks in phase 2; 400 fF behind 3.4 kOhm settles in 15 ns
xc2ncm  b2n vcm p1 p1b vdd vss tg wn=4 wp=8 $ to vcm in phase 1

* wire estimates
Cwsn  sn  vss 20f
Cwbcn bcn vss 15f

* Cc: 15 units, floats in phase 2 holding Cu E
XCc1n sn bcn sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCc2n sn bcn sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCc3n sn bcn sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCc4n sn bcn sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCc5n sn bcn sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCc6n sn bcn sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCc7n sn bcn sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCc8n sn bcn sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCc9n sn bcn sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCc10n sn bcn sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCc11n sn bcn sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCc12n sn bcn sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCc13n sn bcn sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCc14n sn bcn sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCc15n sn bcn sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xccnout bcn x2n p1e p1eb vdd vss tg wn=1 wp=2 $ as xccpout

* ---- overload reset of the stored error -----------------------
* orst (from rtl/ovld.sv) clears Cc in phase 2 of its cycle, while Cc floats and S sits at vcm: its
* bottom plates go to vcm, so E = 0. In an overload the stored error is what holds the loop: with the
* quantizer stuck at one end it integrates through the weight -1 and keeps Y at OTA2's rail after the
* integrators are cleared (doc/failures.md 30). p2 gates it so that in phase 1 it never pulls on OTA2's
* output through Cc's switch. The device on Cc's side takes the static orst, so no clock edge couples
* onto the floating plate. Low-threshold devices: a standard pair (w=2) is 770 kOhm near vcm at
* ss_cold (scratch .op), the mid-rail dead zone of design review R3.
XMccrp1 bcp orst ccrp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ stack of two, scratch .op: 1.9 kOhm near vcm at tt, 20 kOhm at ss_cold (8 ns with 0.42 pF, of a 90 ns phase); 3 pA off at ff_hot with 20 mV across
XMccrp2 ccrp p2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as XMccrp1; only in phase 2
XMccrn1 bcn orst ccrn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as XMccrp1
XMccrn2 ccrn p2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as XMccrp2

* ---- coupling DAC: one unit a level on each side, gated by t_k and pq ----
xdq1 vdd vss sp sn t1 pq pqb p2 p2b vrefp vrefn vcm qsum_unit
xdq2 vdd vss sp sn t2 pq pqb p2 p2b vrefp vrefn vcm qsum_unit
xdq3 vdd vss sp sn t3 pq pqb p2 p2b vrefp vrefn vcm qsum_unit
xdq4 vdd vss sp sn t4 pq pqb p2 p2b vrefp vrefn vcm qsum_unit
xdq5 vdd vss sp sn t5 pq pqb p2 p2b vrefp vrefn vcm qsum_unit
xdq6 vdd vss sp sn t6 pq pqb p2 p2b vrefp vrefn vcm qsum_unit
xdq7 vdd vss sp sn t7 pq pqb p2 p2b vrefp vrefn vcm qsum_unit
xdq8 vdd vss sp sn t8 pq pqb p2 p2b vrefp vrefn vcm qsum_unit
xdq9 vdd vss sp sn t9 pq pqb p2 p2b vrefp vrefn vcm qsum_unit
xdq10 vdd vss sp sn t10 pq pqb p2 p2b vrefp vrefn vcm qsum_unit
xdq11 vdd vss sp sn t11 pq pqb p2 p2b vrefp vrefn vcm qsum_unit
xdq12 vdd vss sp sn t12 pq pqb p2 p2b vrefp vrefn vcm qsum_unit
xdq13 vdd vss sp sn t13 pq pqb p2 p2b vrefp vrefn vcm qsum_unit
xdq14 vdd vss sp sn t14 pq pqb p2 p2b vrefp vrefn vcm qsum_unit
xdq15 vdd vss sp sn t15 pq pqb p2 p2b vrefp vrefn vcm qsum_unit

* estimated wire loads of the other nets (blocks/qsum_wires.sp)
Xwires vss inp inn x1p x1n x2p x2n vgp vgn vrefp vrefn vcm p1 p1b p1e p1eb p2 p2b p2e p2eb orst
+ bup bun b1p b1n b2p b2n ccrp ccrn qsum_wires
.ends qsum

* One Cdq unit per side. In pq the p-side bottom goes to vrefp when t is high and to vrefn when
* low, the n side the other way; in phase 2 both return to vcm. Between p2 and pq the bottoms
* float, and after pq they keep the reference, so the falling edge of pq moves no charge.
.subckt qsum_unit vdd vss sp sn t pq pqb p2 p2b vrefp vrefn vcm
XCdqp sp bqp sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCdqn sn bqn sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* gating: hi = pq and t, lo = pq and not t
XMh1 hib pq vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2, minimum: its load is two switch gates
XMh2 hib t vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMh1
XMh3 hib t mh vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair at the pfet width
XMh4 mh pq vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMh3
XMh5 hi hib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, minimum
XMh6 hi hib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter, minimum
XMl1 ml pqb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR2 series pfets at twice the nfet width
XMl2 lo t ml vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMl1
XMl3 lo pqb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XMl4 lo t vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XMl5 lob lo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, minimum
XMl6 lob lo vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter, minimum

* reference switches: a pfet for vrefp, an nfet for vrefn, 1.2 V of drive each
XMpp bqp hib vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 27 fF settles in under 2 ns at ss_cold
XMpn bqp lo vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMpp
XMnp bqn lob vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMpp
XMnn bqn hi vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMpp

* back to vcm in phase 2
xcmp bqp vcm p2 p2b vdd vss tg wn=1 wp=2 $ 27 fF only: a quarter of the default switch
xcmn bqn vcm p2 p2b vdd vss tg wn=1 wp=2 $ as xcmp

* estimated wire loads (blocks/qsum_wires.sp)
Xwires vss t hib hi lo lob mh ml bqp bqn qsum_unit_wires
.ends qsum_unit
