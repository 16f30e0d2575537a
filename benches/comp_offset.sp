comp_offset: input-referred offset of one comparator from an up and down staircase
* ----------------------------------------------------------------
* comp_offset.sp  comparator offset by staircase of refp - refn
* ----------------------------------------------------------------
.include ../blocks/comparator.sp
.include comparator_fixture.sp

.param tclk = 195.3125n
.param span = 15m
.param stp  = 0.5m
.param nup  = 60

* supplies
vvdd  vdd  0 {vdd}
vvcm  vcm  0 {vcm}

* pl: 35 ns into phase 1 for 57 ns
xclk  pl vdd 0 comparator_clock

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

* loads of the quantizer
xload outp outn vdd 0 comparator_load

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
rusage time
.endc
.end
