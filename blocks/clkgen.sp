* ----------------------------------------------------------------
* clkgen.sp  non-overlapping two-phase clock generator with derived clocks
* ----------------------------------------------------------------
* Budget: <= 100 uW at tt with its loads; non-overlap >= 1.5 ns at ff_hot
* Loads (benches/clkgen_timing.sp): each line's gate load (tools/clock_loads.sp at tt) plus its wiring
* (the blocks' wire files, gatquill_wires.sp and integ1's extraction): to vss p1 0.41 pF, p1b 0.53 pF,
* p2 0.51 pF, p2b 0.62 pF, p1e 93 fF, p1eb 111 fF, p2e 98 fF, p2eb 123 fF, pl 144 fF, pq 102 fF,
* pqb 93 fF, pd 62 fF; between the lines 151 fF p1-p1b, 100 fF p2-p2b, 40 fF p1b-p2 and 5-6 fF
* among the early phases. These sizes were set for lighter loads (about half on p1, p1b, p2, p2b)
* and hold every clkgen row with these (clkgen_timing at the four corners; figures in its comment).
.include clkgen_wires.sp
.subckt clkgen vdd vss clk rst p1 p1b p1e p1eb p2 p2b p2e p2eb pl pq pqb pd

* rst is not used: the clocks run through reset

* input buffer
Xck1 clk ckb vdd vss clkgen_inv wn=0.84 $ tools/tables delay_tt: 61 ps fanout 4
Xck2 ckb ck  vdd vss clkgen_inv wn=0.84 $ logic stage, twice minimum: 61 ps at fanout 4 from delay_tt

* non-overlap latch
* phase 2 also waits for pq, so pq always falls before p2e rises
Xa1 ckb f2    a1 vdd vss clkgen_nor2 wn=0.84 $ non-overlap latch, logic stage as the inverters
Xa2 ck f1 pq  a2 vdd vss clkgen_nor3 wn=0.84 $ non-overlap latch, logic stage as the inverters

* phase 1 early
Xe1a a1  e1b  vdd vss clkgen_inv wn=0.84 $ logic stage, twice minimum: 61 ps at fanout 4 from delay_tt
Xe1  e1b e1   vdd vss clkgen_inv wn=1.5 $ drives two drivers and the RC: 2.3 kOhm from delay_tt
Xp1ea e1  p1en vdd vss clkgen_inv wn=0.5 $ pre-driver, a quarter of the driver it feeds (fanout 4)
Xp1e  p1en p1e vdd vss clkgen_inv wn=2 $ the p1 driver scaled by the load, so the lead is the RC alone
Xp1eba e1b p1ebn vdd vss clkgen_inv wn=0.5 $ pre-driver, a quarter of the driver it feeds (fanout 4)
Xp1eb p1ebn p1eb vdd vss clkgen_inv wn=2 $ as p1e

* phase 1 late: p1 follows p1e by 1-2 ns
XRd1 e1 r1 vss sky130_fd_pr__res_high_po_0p35 l=8.5 $ 9 kOhm into the nfet cap: p1 falls 1.4 ns after p1e
XMd1 vss r1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ depletion cap: its threshold cancels the resistor's corners
Xl1a r1  l1b  vdd vss clkgen_inv wn=0.84 $ logic stage, twice minimum: 61 ps at fanout 4 from delay_tt
Xl1  l1b l1   vdd vss clkgen_inv wn=1.5 $ drives two pre-drivers and an RC: 2.3 kOhm from delay_tt
Xp1a  l1  p1n  vdd vss clkgen_inv wn=2 $ fanout 4 into the final stage
Xp1   p1n p1   vdd vss clkgen_inv wn=8 $ rdrive 420 Ohm from delay_tt: 0.5 ns edge into 0.5 pF, 2 ns into 2 pF
Xp1ba l1b p1bn vdd vss clkgen_inv wn=2 $ pre-driver, a quarter of the final stage (fanout 4)
Xp1b  p1bn p1b vdd vss clkgen_inv wn=8 $ as p1
Xpda  l1  pdn  vdd vss clkgen_inv wn=0.84 $ logic stage, twice minimum: 61 ps at fanout 4 from delay_tt
Xpd   pdn pd   vdd vss clkgen_inv wn=1.5 $ 50 fF, the DWA's clock

* phase 1 feedback: RC holds phase 2 off for 1.5 ns after p1 falls at ff_hot
Xf1a p1  f1n  vdd vss clkgen_inv wn=0.84 $ logic stage, twice minimum: 61 ps at fanout 4 from delay_tt
XRf1 f1n rf1 vss sky130_fd_pr__res_high_po_0p35 l=30 $ 31 kOhm x 98 fF: 2 ns to half swing
XCf1 rf1 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xf1  rf1 f1   vdd vss clkgen_inv wn=0.84 $ logic stage, twice minimum: 61 ps at fanout 4 from delay_tt

* pl: 30-38 ns after p1 over the corners, falls with p1
* pl is gated by l1, not e1, so it falls with p1, about 1.3 ns after p1e. The comparators
* reconnect their sampling switches when pl falls and put their decision-dependent gate charge
* on OTA2's output; by then Cc's output switch has opened and the stored error is safe.
XRl  l1 rl vss sky130_fd_pr__res_high_po_0p35 l=250 $ 260 kOhm into the pfet cap: 32 ns at tt, 30 ns at ff_hot
XMcl vdd rl vdd vdd sky130_fd_pr__pfet_01v8 w=7.7 l=4 nf=1 ad=2.2 as=2.2 pd=16 ps=16 $ inverted up to the trip point: 0.94-1.17 over the corners, against 0.97-1.26 for an nfet cap and 0.81-1.36 for MIM
XMl  rl l1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3 $ empties the cap in phase 2
Xpla rl  pln  vdd vss clkgen_inv wn=0.42 length=1 $ long L: the slow RC edge draws little crowbar current
Xplb pln pld  vdd vss clkgen_inv wn=0.84 $ logic stage, twice minimum: 61 ps at fanout 4 from delay_tt
Xplc pld l1 plx vdd vss clkgen_nand2 wn=0.84 $ gates the derived clock with late phase 1, logic stage as the inverters
Xpl  plx pl   vdd vss clkgen_inv wn=3 $ 0.2 pF: rdrive 1.1 kOhm from delay_tt, 0.5 ns edge

* pq: 40-50 ns after p1 over the corners, falls only after p1 is low
XRq  l1 rq vss sky130_fd_pr__res_high_po_0p35 l=312 $ 328 kOhm into the pfet cap: 40.4 ns from pq to p1e falling at ff, high R and C, 1.9 V with the wire loads (make crossings; 39.8 ns at l=316, doc/failures.md 45); 2 ns after the last decision at every corner
XMcq vdd rq vdd vdd sky130_fd_pr__pfet_01v8 w=7.7 l=4 nf=1 ad=2.2 as=2.2 pd=16 ps=16 $ as XMcl
XMq  rq l1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3 $ empties the cap in phase 2
Xpqa rq  pqn1 vdd vss clkgen_inv wn=0.42 length=1 $ as pla
Xpqb pqn1 pqd vdd vss clkgen_inv wn=0.84 $ logic stage, twice minimum: 61 ps at fanout 4 from delay_tt
Xp1s p1  p1sn vdd vss clkgen_inv wn=2 wp=0.42 $ low threshold: sees p1 only once it is nearly at vss
Xp1t p1sn p1sa vdd vss clkgen_inv wn=0.84 $ logic stage, twice minimum: 61 ps at fanout 4 from delay_tt
Xp1u p1sa p1sb vdd vss clkgen_inv wn=0.42 length=0.5 $ pq starts to fall only after Cc's switch is off
Xp1v p1sb p1s  vdd vss clkgen_inv wn=0.42 length=0.5 $ as Xp1u
Xpqc pqd p1s pqx vdd vss clkgen_nand2 wn=0.84 $ gates the derived clock with its phase, logic stage as the inverters
Xpq  pqx pq   vdd vss clkgen_inv wn=3 $ as pl
Xpqd pq  pqb  vdd vss clkgen_inv wn=3 $ as pl

* phase 2 early
Xe2a a2  e2b  vdd vss clkgen_inv wn=0.84 $ logic stage, twice minimum: 61 ps at fanout 4 from delay_tt
Xe2  e2b e2   vdd vss clkgen_inv wn=1.5 $ drives two pre-drivers and an RC: 2.3 kOhm from delay_tt
Xp2ea e2  p2en vdd vss clkgen_inv wn=0.5 $ pre-driver, a quarter of the driver it feeds (fanout 4)
Xp2e  p2en p2e vdd vss clkgen_inv wn=2 $ as p1e
Xp2eba e2b p2ebn vdd vss clkgen_inv wn=0.5 $ pre-driver, a quarter of the driver it feeds (fanout 4)
Xp2eb p2ebn p2eb vdd vss clkgen_inv wn=2 $ as p1e

* phase 2 late
XRd2 e2 r2 vss sky130_fd_pr__res_high_po_0p35 l=8.5 $ as XRd1
XMd2 vss r2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMd1
Xl2a r2  l2b  vdd vss clkgen_inv wn=0.84 $ logic stage, twice minimum: 61 ps at fanout 4 from delay_tt
Xl2  l2b l2   vdd vss clkgen_inv wn=1.5 $ drives two pre-drivers and an RC: 2.3 kOhm from delay_tt
Xp2a  l2  p2n  vdd vss clkgen_inv wn=2 $ pre-driver, a quarter of the final stage (fanout 4)
Xp2   p2n p2   vdd vss clkgen_inv wn=8 $ as p1
Xp2ba l2b p2bn vdd vss clkgen_inv wn=2 $ pre-driver, a quarter of the final stage (fanout 4)
Xp2b  p2bn p2b vdd vss clkgen_inv wn=8 $ as p1

* phase 2 feedback
Xf2a p2  f2n  vdd vss clkgen_inv wn=0.84 $ logic stage, twice minimum: 61 ps at fanout 4 from delay_tt
XRf2 f2n rf2 vss sky130_fd_pr__res_high_po_0p35 l=30 $ as XRf1
XCf2 rf2 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xf2  rf2 f2   vdd vss clkgen_inv wn=0.84 $ logic stage, twice minimum: 61 ps at fanout 4 from delay_tt

* estimated wire loads of the inner nets (blocks/clkgen_wires.sp)
Xwires vss ck ckb a1 a2 f1 f2 p1 p2 pq e1b e1 p1en p1ebn r1 l1b l1 p1n p1bn pdn f1n rf1
+ rl pln pld plx rq pqn1 pqd p1sn p1sa p1sb p1s pqx
+ e2b e2 p2en p2ebn r2 l2b l2 p2n p2bn f2n rf2 clkgen_wires
.ends clkgen

* ---- gates of the clock generator
.subckt clkgen_inv a y vdd vss wn=0.84 wp={2*wn} length=0.15
XMn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={length} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ width from the instance
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={length} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ wp = 2 wn, the ratio of tools/tables/delay_*.csv
.ends clkgen_inv

.subckt clkgen_nand2 a b y vdd vss wn=0.84
XMna y a m vss sky130_fd_pr__nfet_01v8 w={2*wn} l=0.15 ad={0.58*wn} as={0.58*wn} pd={4*wn+0.58} ps={4*wn+0.58} $ two in series at twice wn: the inverter's pull-down
XMnb m b vss vss sky130_fd_pr__nfet_01v8 w={2*wn} l=0.15 ad={0.58*wn} as={0.58*wn} pd={4*wn+0.58} ps={4*wn+0.58} $ as XMna
XMpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={2*wn} l=0.15 ad={0.58*wn} as={0.58*wn} pd={4*wn+0.58} ps={4*wn+0.58} $ one pfet alone pulls up, at the inverter's wp
XMpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={2*wn} l=0.15 ad={0.58*wn} as={0.58*wn} pd={4*wn+0.58} ps={4*wn+0.58} $ as XMpa
.ends clkgen_nand2

.subckt clkgen_nor2 a b y vdd vss wn=0.84
XMna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ one nfet alone pulls down, at the inverter's wn
XMnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ as XMna
XMpa m a vdd vdd sky130_fd_pr__pfet_01v8 w={4*wn} l=0.15 ad={1.16*wn} as={1.16*wn} pd={8*wn+0.58} ps={8*wn+0.58} $ two in series at twice the inverter's wp
XMpb y b m vdd sky130_fd_pr__pfet_01v8 w={4*wn} l=0.15 ad={1.16*wn} as={1.16*wn} pd={8*wn+0.58} ps={8*wn+0.58} $ as XMpa
.ends clkgen_nor2

.subckt clkgen_nor3 a b c y vdd vss wn=0.84
XMna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ one nfet alone pulls down, at the inverter's wn
XMnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ as XMna
XMnc y c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ as XMna
XMpa m a vdd vdd sky130_fd_pr__pfet_01v8 w={6*wn} l=0.15 ad={1.74*wn} as={1.74*wn} pd={12*wn+0.58} ps={12*wn+0.58} $ three in series at three times the inverter's wp
XMpb k b m vdd sky130_fd_pr__pfet_01v8 w={6*wn} l=0.15 ad={1.74*wn} as={1.74*wn} pd={12*wn+0.58} ps={12*wn+0.58} $ as XMpa
XMpc y c k vdd sky130_fd_pr__pfet_01v8 w={6*wn} l=0.15 ad={1.74*wn} as={1.74*wn} pd={12*wn+0.58} ps={12*wn+0.58} $ as XMpa
.ends clkgen_nor3
