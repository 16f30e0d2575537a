* ----------------------------------------------------------------
* comparator_fixture.sp  latch clock driver and loads of one comparator
* ----------------------------------------------------------------

* pl: tpl into phase 1 (35 ns by default), falling 92 ns into it, through two inverters as in
* clkgen's pl driver
.subckt comparator_clock pl vdd vss tpl=35n
vclk  clks vss pulse(0 {vdd} {tpl} 1n 1n {91n - tpl} 195.3125n)
rclk  clks clkr 1k
xdrv1 clkb clkr vdd vss benchinv wn=1 wp=2
xdrv2 pl   clkb vdd vss benchinv wn=2 wp=4
.ends comparator_clock

.subckt benchinv y a vdd vss wn=1 wp=2
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends benchinv

* outp drives one NAND2 and one NOR2 input (qsum gating) and 10 fF of wire and DWA input; outn is
* left open in the quantizer, so it carries 2 fF of wire only
.subckt comparator_load outp outn vdd vss
xp1 vdd outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 vss outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 vdd outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 vss outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwp outp vss 10f
cwn outn vss 2f
.ends comparator_load
