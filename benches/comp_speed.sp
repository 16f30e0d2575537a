comp_speed: decision time and energy of one comparator at 1 mV overdrive
* ----------------------------------------------------------------
* comp_speed.sp  comparator decision time and energy
* ----------------------------------------------------------------
.include ../blocks/comparator.sp
.include comparator_fixture.sp

.param tclk = 195.3125n
.param vov  = 1m

* supplies; the comparator has its own source for the energy
vvdd  vdd  0 {vdd}
vcmp  vddc 0 {vdd}
vvcm  vcm  0 {vcm}

* pl: 35 ns into phase 1 for 57 ns
xclk  pl vdd 0 comparator_clock

* input +-vov, changing sign every cycle during reset
vinp  inps 0 pulse({vcm-vov/2} {vcm+vov/2} 100n 1n 1n {tclk-1n} {2*tclk})
vinn  inns 0 pulse({vcm+vov/2} {vcm-vov/2} 100n 1n 1n {tclk-1n} {2*tclk})
rinp  inps inp 1k
rinn  inns inn 1k

* references at vcm through the ladder's tap resistance
rrefp vcm refp 3.75k
rrefn vcm refn 3.75k

xdut  vddc 0 inp inn refp refn pl outp outn comparator

* loads of the quantizer
xload outp outn vdd 0 comparator_load

.save v(outp) v(outn) v(pl) v(vdd) i(vcmp)
.control
set num_threads=1
tran 0.02n 1.4u 0 0.2n
let supply = v(vdd)[1]
let half = supply/2
* inp high in cycle 5 (outp rises), low in cycle 6 (outp falls)
let t4 = 5*195.3125e-9
let t5 = 6*195.3125e-9
let t6 = 7*195.3125e-9
let tr4 = -1
let tr5 = -1
let to4 = -1
let to5 = -1
meas tran tr4 when v(pl)=$&half rise=1 td=$&t4
meas tran to4 when v(outp)=$&half rise=1 td=$&t4
meas tran tr5 when v(pl)=$&half rise=1 td=$&t5
meas tran to5 when v(outp)=$&half fall=1 td=$&t5
if tr4 < 0 or to4 < 0 or tr5 < 0 or to5 < 0 or to4 > t5 or to5 > t6
  echo "comp_speed: a decision is missing"
  quit 1
end
let rise_ns = 1e9*(to4 - tr4)
let fall_ns = 1e9*(to5 - tr5)
echo "decision_ns = $&rise_ns"
echo "decision_ns = $&fall_ns"
meas tran charge integ i(vcmp) from=$&t4 to=$&t6
let energy = -1e12*charge*supply/2
echo "energy_pj = $&energy"
rusage time
.endc
.end
