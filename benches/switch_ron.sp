switch_ron: on-resistance of the transmission gates over the 0.6-1.2 V signal range
.include ../blocks/tg.sp

vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0

* 1 mV across each gate; the sweep moves the whole gate through the signal range
va a 0 {vcm}
vsmp a bsmp 1m
vdef a bdef 1m
vtop a btop 1m

* integ1's input switch (one 133 fF unit), the default (qsum), integ1's top-plate switch
Xsmp a bsmp en enb vdd 0 tg wn=2 wp=4
Xdef a bdef en enb vdd 0 tg
Xtop a btop en enb vdd 0 tg wn=8 wp=16

.control
set num_threads=1
dc va 0.6 1.2 0.01
let rsmp = 1m / abs(i(vsmp)) / 1k
let rdef = 1m / abs(i(vdef)) / 1k
let rtop = 1m / abs(i(vtop)) / 1k
let mid = floor(length(rsmp) / 2)
let vmid = v(a)[mid]
let ron_max_kohm = vecmax(rsmp)
let ron_mid_kohm = rsmp[mid]
let ron_max_default_kohm = vecmax(rdef)
let ron_mid_default_kohm = rdef[mid]
let ron_max_top_kohm = vecmax(rtop)
* the mid point must sit at vcm
echo "ron_mid_at_v = $&vmid"
echo "ron_max_kohm = $&ron_max_kohm"
echo "ron_mid_kohm = $&ron_mid_kohm"
echo "ron_max_default_kohm = $&ron_max_default_kohm"
echo "ron_mid_default_kohm = $&ron_mid_default_kohm"
echo "ron_max_top_kohm = $&ron_max_top_kohm"
rusage time
.endc
.end
