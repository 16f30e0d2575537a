* ----------------------------------------------------------------
* bias.sp  constant-gm plus Vgs/R bias, two 20 uA sources
* ----------------------------------------------------------------
* Budget: iref1 = iref2 = 20 uA (16-24 uA at every corner), <= 60 uA total
.include bias_wires.sp
.subckt bias vdd vss iref1 iref2

* constant-gm core: beta multiplier, K = 4, about 2.5 uA a branch
XM1  ng  ng vss  vss sky130_fd_pr__nfet_01v8 w=2.75 l=2 nf=1 ad=0.8 as=0.8 pd=7.1 ps=7.1 $ gm/ID 15 from tools/tables nfet_01v8 L=2: 0.90 uA/um
XM2  pg  ng ns   vss sky130_fd_pr__nfet_01v8 w=11 l=2 nf=4 ad=0.8 as=0.8 pd=7.1 ps=7.1 $ K = 4 units of XM1: gm1 = 1/R
XR1  ns  vss vss sky130_fd_pr__res_high_po_0p69 l=56 $ R = 1/gm1 = 26 kOhm at gm1 38 uS
XM3  ng  pg vdd  vdd sky130_fd_pr__pfet_01v8 w=3.65 l=1 nf=1 ad=1.06 as=1.06 pd=7.9 ps=7.9 $ gm/ID 12 from tools/tables pfet_01v8 L=1: 0.68 uA/um
XM4  pg  pg vdd  vdd sky130_fd_pr__pfet_01v8 w=3.65 l=1 nf=1 ad=1.06 as=1.06 pd=7.9 ps=7.9 $ mirror diode, same as XM3

* Vgs/R core: I = Vgs(XM10)/R2, falls with temperature where the core above rises
XM10 nb  na vss  vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=1.45 pd=11.2 ps=11.2 $ gm/ID 20 from tools/tables nfet_01v8 L=1: Vgs near threshold at 2 uA
XR2  na  vss vss sky130_fd_pr__res_high_po_0p35 l=300 $ R2 = Vgs/2 uA = 300 kOhm
XM11 pc  nb na   vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ lvt: na + Vgs fits under 1.7 V at ss_cold
XM12 pc  pc vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=3.65 l=1 nf=1 ad=1.06 as=1.06 pd=7.9 ps=7.9 $ lvt: the standard pfet diode leaves XM11 in triode at ss_cold
XM13 nb  pc vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=3.65 l=1 nf=1 ad=1.06 as=1.06 pd=7.9 ps=7.9 $ mirror, same as XM12

* outputs: half constant-gm, half Vgs/R, so the sum is flattest over the corners and over
* the resistor corner crossed with the transistor corner
XM5a iref1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=15.5 l=1 nf=4 ad=1.12 as=1.12 pd=8.33 ps=8.33 $ 4.2 x XM4: 9.3 uA
XM5b iref1 pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=17.8 l=1 nf=4 ad=1.29 as=1.29 pd=9.48 ps=9.48 $ 4.9 x XM12: 9.5 uA
XM6a iref2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=15.5 l=1 nf=4 ad=1.12 as=1.12 pd=8.33 ps=8.33 $ as XM5a
XM6b iref2 pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=17.8 l=1 nf=4 ad=1.29 as=1.29 pd=9.48 ps=9.48 $ as XM5b

* start-up of each core
XM7a su  vss s7  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ weak pull-up, two in series for 0.5 uA; one longer device has no valid model at ss
XM7b s7  vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ as XM7a
XM8  su  ng  vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ core on: holds su low against XM7
XM9  pg  su  vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ core off: pulls the pmos gates down
XM14a sv vss s14 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ as XM7a
XM14b s14 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ as XM7a
XM15 sv  na  vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ lvt: na is only 0.53 V at ff_hot
XM16 pc  sv  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ weak: a strong pull-down holds pc at na and locks a 370 uA false state at ss_cold

* estimated wire loads (blocks/bias_wires.sp)
Xwires vss iref1 iref2 ng pg ns na nb pc su sv s7 s14 bias_wires
.ends bias
