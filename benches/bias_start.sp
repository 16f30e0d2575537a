bias_start: start-up of the constant-gm bias from a discharged state, fast and slow supply ramps
.include ../blocks/bias.sp

* fast ramp: 1 us
vddf vddf 0 pwl(0 0 1u {vdd})
Xfast vddf 0 f1 f2 bias
vsf1 f1 df1 0
vsf2 f2 df2 0
XMf1 df1 df1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMf2 df2 df2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* slow ramp: 1 ms
vdds vdds 0 pwl(0 0 1m {vdd})
Xslow vdds 0 s1 s2 bias
vss1 s1 ds1 0
vss2 s2 ds2 0
XMs1 ds1 ds1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs2 ds2 ds2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.save i(vsf1) i(vsf2) i(vddf) i(vss1) i(vss2) i(vdds)

.control
set num_threads=1

* every node starts at 0 V (uic); the loads stand in for the OTAs' diode-connected nfets
tran 5n 5u uic
let n = length(time) - 1
let iref1_ua = i(vsf1)[n] * 1e6
let iref2_ua = i(vsf2)[n] * 1e6
let bias_total_ua = -i(vddf)[n] * 1e6
echo "iref1_ua = $&iref1_ua"
echo "iref2_ua = $&iref2_ua"
echo "bias_total_ua = $&bias_total_ua"

* coarse step keeps the 1 ms ramp short in CPU
tran 1u 1.2m 0 2u uic
let n = length(time) - 1
let iref1_ua = i(vss1)[n] * 1e6
let iref2_ua = i(vss2)[n] * 1e6
let bias_total_ua = -i(vdds)[n] * 1e6
echo "iref1_ua = $&iref1_ua"
echo "iref2_ua = $&iref2_ua"
echo "bias_total_ua = $&bias_total_ua"
rusage time
.endc
.end
