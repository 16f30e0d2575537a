comp_offset: input-referred offset of one comparator from an up and down staircase
* ----------------------------------------------------------------
* comp_offset.sp  comparator offset by staircase of refp - refn
* ----------------------------------------------------------------
.include ../blocks/comparator.sp

.param tclk = 195.3125n
.param span = 15m
.param stp  = 0.5m
.param nup  = 60

* supplies
vvdd  vdd  0 {vdd}
vvcm  vcm  0 {vcm}

* pl: 35 ns into phase 1 for 57 ns, through a bench driver
vclk  clks 0 pulse(0 {vdd} 35n 1n 1n 56n {tclk})
rclk  clks clkr 1k
xdrv1 clkb clkr vdd 0 benchinv wn=1 wp=2
xdrv2 pl   clkb vdd 0 benchinv wn=2 wp=4

* OTA2's outputs at vcm
rinp  inp  vcm 1k
rinn  inn  vcm 1k

* references: staircase d, up from -span in stp steps, then down
bd    d    0 v = 'floor(time/tclk) <= nup ? -span + stp*floor(time/tclk) : span - stp*(floor(time/tclk) - nup - 1)'
bp    refps 0 v = 'vcm + v(d)/2'
bn    refns 0 v = 'vcm - v(d)/2'
rrefp refps refp 3.75k
rrefn refns refn 3.75k

xdut  vdd 0 inp inn refp refn pl outp outn comparator

* loads: Cdq gating gates and wire of the thermometer line
xlp   outp vdd 0 benchload
xln   outn vdd 0 benchload

.subckt benchinv y a vdd vss wn=1 wp=2
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends benchinv

* one NAND2 and one NOR2 input (qsum gating) and 10 fF of wire and DWA input
.subckt benchload a vdd vss
xp1 vdd a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 vss a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 vdd a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 vss a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw  a vss 10f
.ends benchload

.save v(outp) v(d) v(pl)
.control
set num_threads=1
tran 0.2n 24u 0 1n
let tmid = 62*195.3125e-9
let t_up = -1
let t_dn = -1
meas tran t_up when v(outp)=0.9 fall=1 td=400n
meas tran t_dn when v(outp)=0.9 rise=1 td=$&tmid
if t_up < 0 or t_dn < 0
  echo "comp_offset: no flip within the staircase"
  quit 1
end
meas tran d_up find v(d) at=$&t_up
meas tran d_dn find v(d) at=$&t_dn
let offset = -500*(d_up + d_dn)
let hyst = 1000*(d_up - d_dn)
echo "offset_mv = $&offset"
echo "up_down_mv = $&hyst"
rusage totaltime
.endc
.end
