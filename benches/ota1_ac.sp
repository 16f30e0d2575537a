ota1_ac: OTA1 loop gain and phase margin under its switched-capacitor load
* ----------------------------------------------------------------
* ota1_ac.sp  OTA1 gain, phase margin and CM loop margin
* ----------------------------------------------------------------
.include ../blocks/tg.sp
.include ../blocks/bias.sp
.include ../blocks/ota1.sp

* supplies and bias
Vdd   vdd   0 {vdd}
Vcm   vcm   0 {vcm}
Vrp   vrefp 0 {vrefp}
Vrn   vrefn 0 {vrefn}
Xbias vdd 0 iref iref_other bias
* the other output into a copy of OTA2's reference diode
XMother iref_other iref_other 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6

* input at vcm through 1 kOhm per side
Vinp  inps 0 {vcm}
Vinn  inns 0 {vcm}
Rinp  inps ip 1k
Rinn  inns in 1k

* clocks, 5.12 MHz, 1 ns edges, 50 Ohm source
* Each clock is a pulse in series with a DC source, so the control block can freeze
* either phase for .op and .ac by altering the DC part.
.param tc=195.3125n th=97.65625n
Vp1   p1s   p1d   PULSE(0 {vdd} 1n 1n 1n {th-4n} {tc})
Vp1b  p1bs  p1bd  PULSE({vdd} 0 1n 1n 1n {th-4n} {tc})
Vp1e  p1es  p1ed  PULSE(0 {vdd} 1n 1n 1n {th-5.5n} {tc})
Vp1eb p1ebs p1ebd PULSE({vdd} 0 1n 1n 1n {th-5.5n} {tc})
Vp2   p2s   p2d   PULSE(0 {vdd} {th+1n} 1n 1n {th-4n} {tc})
Vp2b  p2bs  p2bd  PULSE({vdd} 0 {th+1n} 1n 1n {th-4n} {tc})
Vrst  rsts  rstd  PWL(0 {vdd} 400n {vdd} 401n 0)
Vrstb rstbs rstbd PWL(0 0 400n 0 401n {vdd})
Vp1d   p1d   0 0
Vp1bd  p1bd  0 0
Vp1ed  p1ed  0 0
Vp1ebd p1ebd 0 0
Vp2d   p2d   0 0
Vp2bd  p2bd  0 0
Vrstd  rstd  0 0
Vrstbd rstbd 0 0
Rp1   p1s   p1   50
Rp1b  p1bs  p1b  50
Rp1e  p1es  p1e  50
Rp1eb p1ebs p1eb 50
Rp2   p2s   p2   50
Rp2b  p2bs  p2b  50
Rrst  rsts  rst  50
Rrstb rstbs rstb 50

* integ1 network, p side: Cs = 2 x 1 pF, half to vrefp and half to vrefn, so no net charge
Xsip1 ip   bpa   p1  p1b  vdd 0 tg wn=8 wp=16
Xsip2 ip   bpb   p1  p1b  vdd 0 tg wn=8 wp=16
Xsrp1 bpa  vrefp p2  p2b  vdd 0 tg
Xsrp2 bpb  vrefn p2  p2b  vdd 0 tg
XCspa tp   bpa   sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCspb tp   bpb   sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xstp1 tp   vcm   p1e p1eb vdd 0 tg wn=8 wp=16
Xstp2 tp   vgn_y p2  p2b  vdd 0 tg wn=8 wp=16
XCipa vgn_y outp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCipb vgn_y outp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xrsp  vgn_y outp rst rstb vdd 0 tg

* n side
Xsin1 in   bna   p1  p1b  vdd 0 tg wn=8 wp=16
Xsin2 in   bnb   p1  p1b  vdd 0 tg wn=8 wp=16
Xsrn1 bna  vrefn p2  p2b  vdd 0 tg
Xsrn2 bnb  vrefp p2  p2b  vdd 0 tg
XCsna tn   bna   sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCsnb tn   bnb   sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xstn1 tn   vcm   p1e p1eb vdd 0 tg wn=8 wp=16
Xstn2 tn   vgp_y p2  p2b  vdd 0 tg wn=8 wp=16
XCina vgp_y outn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCinb vgp_y outn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xrsn  vgp_y outn rst rstb vdd 0 tg

* next stages in phase 2: Cs2 (0.75 pF) and qsum C1 (0.4 pF) as one 1.15 pF load per side
Xslp1 outp lp  p2 p2b vdd 0 tg wn=8 wp=16
Xslp2 lp   vcm p1 p1b vdd 0 tg
XClp  lp   vcm sky130_fd_pr__cap_mim_m3_1 w=24 l=24
Xsln1 outn ln  p2 p2b vdd 0 tg wn=8 wp=16
Xsln2 ln   vcm p1 p1b vdd 0 tg
XCln  ln   vcm sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* OTA1 from its two halves, as in ota1.sp, with the loops opened at the gates
* Middlebrook double injection: V.A* measure the return side's current, V.I* inject voltage,
* I.I* inject current. All are 0 V / 0 A at DC, so the bias is that of ota1 itself.
Xcore vdd 0 vgp_x vgn_x outp outn iref cmfbx vbn ota1_core
Xsc   vdd 0 outp outn vcm vbn cmfby p1 p1b p2 p2b ota1_sc
VAn vgn_y mn    0
VIn mn    vgn_x DC 0 AC 0
IIn 0     mn    DC 0 AC 0
VAp vgp_y mp    0
VIp mp    vgp_x DC 0 AC 0 180
IIp 0     mp    DC 0 AC 0 180
VAc cmfby mc    0
VIc mc    cmfbx DC 0 AC 0
IIc 0     mc    DC 0 AC 0

* bench-only 100 MOhm holds (design review R8)
* 100 MOhm, not 1 TOhm: switch and junction leakage (pA at ff_hot, plus gmin) into 1 TOhm
* moves the held nodes by tens of mV. They act below 1 kHz, far under every crossover.
.options gmin=1e-15
* Each virtual ground sits halfway between its output and a hold source, and the CMFB node
* a third of the way from each output to its hold, which mirrors the capacitive dividers at DC.
* The holds are set from the clocked transient, so .op lands on the transient's state.
Rfn vgn_y outp  100Meg noisy=0
Rhn vgn_y hn    100Meg noisy=0
Vhn hn    0     {vcm}
Rfp vgp_y outn  100Meg noisy=0
Rhp vgp_y hp    100Meg noisy=0
Vhp hp    0     {vcm}
Rc1 cmfby outp  100Meg noisy=0
Rc2 cmfby outn  100Meg noisy=0
Rch cmfby hc    100Meg noisy=0
Vhc hc    0     0.75

.control
set num_threads=1
save v(vgn_y) v(vgp_y) v(vgn_x) v(vgp_x) v(outp) v(outn) v(cmfby) v(cmfbx) v(vdd) i(vdd) i(van) i(vap) i(vin) i(vip) i(vac) i(vic)
echo "loop break: Middlebrook double injection (voltage and current) at the OTA's inputs for the differential loop and at the CMFB gate node for the common-mode loop, T = (Tv Ti - 1)/(Tv + Ti + 2)"

* ---- clocked transient: 20 cycles, reset for the first two ----
tran 0.2n 3.90625u
meas tran vddv find v(vdd) at=1n
meas tran idd avg i(vdd) from=3.7109375u to=3.90625u
let idd_ua = -idd*1e6
print idd_ua
set vddval = "$&vddv"
let nvdd = -vddv
set nvddval = "$&nvdd"

* states at the end of phase 2 and of phase 1 in the last cycle
meas tran vn2 find v(vgn_y) at=3.90425u
meas tran vp2 find v(vgp_y) at=3.90425u
meas tran op2 find v(outp)  at=3.90425u
meas tran on2 find v(outn)  at=3.90425u
meas tran vc2 find v(cmfby) at=3.90425u
meas tran vn1 find v(vgn_y) at=3.80422u
meas tran vp1 find v(vgp_y) at=3.80422u
meas tran op1 find v(outp)  at=3.80422u
meas tran on1 find v(outn)  at=3.80422u
meas tran vc1 find v(cmfby) at=3.80422u
let hn2 = 2*vn2 - op2
let hp2 = 2*vp2 - on2
let hc2 = 3*vc2 - op2 - on2
let hn1 = 2*vn1 - op1
let hp1 = 2*vp1 - on1
let hc1 = 3*vc1 - op1 - on1
set s_hn2 = "$&hn2"
set s_hp2 = "$&hp2"
set s_hc2 = "$&hc2"
set s_hn1 = "$&hn1"
set s_hp1 = "$&hp1"
set s_hc1 = "$&hc1"
set s_vn2 = "$&vn2"
set s_vp2 = "$&vp2"
set s_op2 = "$&op2"
set s_on2 = "$&on2"
set s_vc2 = "$&vc2"
set s_vn1 = "$&vn1"
set s_vp1 = "$&vp1"
set s_op1 = "$&op1"
set s_on1 = "$&on1"
set s_vc1 = "$&vc1"
alter vrstd dc = $nvddval
alter vrstbd dc = $vddval

* ================= phase 2: integrating, beta ~0.47 =================
alter vp2d dc = $vddval
alter vp2bd dc = $nvddval
alter vhn dc = $s_hn2
alter vhp dc = $s_hp2
alter vhc dc = $s_hc2
op
let dev2 = 1000*max(max(abs(v(vgn_y)-$s_vn2), abs(v(vgp_y)-$s_vp2)), max(max(abs(v(outp)-$s_op2), abs(v(outn)-$s_on2)), abs(v(cmfby)-$s_vc2)))
set s_dev2 = "$&dev2"

alter vin acmag = 1
alter vip acmag = 1
ac dec 20 100 10G
let tv = -(v(vgn_y)-v(vgp_y))/(v(vgn_x)-v(vgp_x))
let aol = db((v(outp)-v(outn))/(v(vgn_x)-v(vgp_x)))
meas ac gain_db find aol at=100
set pdv = $curplot
alter vin acmag = 0
alter vip acmag = 0
alter iin acmag = 1
alter iip acmag = 1
ac dec 20 100 10G
let ti = -(i(van)-i(vap))/(i(vin)-i(vip))
let t = ({$pdv}.tv*ti - 1)/({$pdv}.tv + ti + 2)
let tm = mag(t)
let tp = 180/pi*cph(t)
let fu = -1
meas ac fu when tm=1 fall=1
if fu < 0
  echo "error: phase-2 differential loop has no unity-gain crossing"
  quit 1
end
meas ac tpu find tp at=fu
let pm_deg = 180 + tpu
let fu_mhz = fu/1e6
print pm_deg fu_mhz
alter iin acmag = 0
alter iip acmag = 0

alter vic acmag = 1
ac dec 20 100 10G
let tv = -v(cmfby)/v(cmfbx)
set pcv = $curplot
alter vic acmag = 0
alter iic acmag = 1
ac dec 20 100 10G
let ti = -i(vac)/i(vic)
let t = ({$pcv}.tv*ti - 1)/({$pcv}.tv + ti + 2)
let tm = mag(t)
let tp = 180/pi*cph(t)
let fc = -1
meas ac fc when tm=1 fall=1
if fc < 0
  echo "error: phase-2 common-mode loop has no unity-gain crossing"
  quit 1
end
meas ac tpc find tp at=fc
let cm_pm_deg = 180 + tpc
let fc_mhz = fc/1e6
print cm_pm_deg fc_mhz
alter iic acmag = 0

* ================= phase 1: holding, beta ~0.9 =================
alter vp2d dc = 0
alter vp2bd dc = 0
alter vp1d dc = $vddval
alter vp1bd dc = $nvddval
alter vp1ed dc = $vddval
alter vp1ebd dc = $nvddval
alter vhn dc = $s_hn1
alter vhp dc = $s_hp1
alter vhc dc = $s_hc1
op
let dev1 = 1000*max(max(abs(v(vgn_y)-$s_vn1), abs(v(vgp_y)-$s_vp1)), max(max(abs(v(outp)-$s_op1), abs(v(outn)-$s_on1)), abs(v(cmfby)-$s_vc1)))
let op_dev_mv = max($s_dev2, dev1)
print op_dev_mv

alter vin acmag = 1
alter vip acmag = 1
ac dec 20 100 10G
let tv = -(v(vgn_y)-v(vgp_y))/(v(vgn_x)-v(vgp_x))
let aol = db((v(outp)-v(outn))/(v(vgn_x)-v(vgp_x)))
meas ac gain_db find aol at=100
set pdv = $curplot
alter vin acmag = 0
alter vip acmag = 0
alter iin acmag = 1
alter iip acmag = 1
ac dec 20 100 10G
let ti = -(i(van)-i(vap))/(i(vin)-i(vip))
let t = ({$pdv}.tv*ti - 1)/({$pdv}.tv + ti + 2)
let tm = mag(t)
let tp = 180/pi*cph(t)
let fu = -1
meas ac fu when tm=1 fall=1
if fu < 0
  echo "error: phase-1 differential loop has no unity-gain crossing"
  quit 1
end
meas ac tpu find tp at=fu
let pm_deg = 180 + tpu
let fu_mhz = fu/1e6
print pm_deg fu_mhz
alter iin acmag = 0
alter iip acmag = 0

alter vic acmag = 1
ac dec 20 100 10G
let tv = -v(cmfby)/v(cmfbx)
set pcv = $curplot
alter vic acmag = 0
alter iic acmag = 1
ac dec 20 100 10G
let ti = -i(vac)/i(vic)
let t = ({$pcv}.tv*ti - 1)/({$pcv}.tv + ti + 2)
let tm = mag(t)
let tp = 180/pi*cph(t)
let fc = -1
meas ac fc when tm=1 fall=1
if fc < 0
  echo "error: phase-1 common-mode loop has no unity-gain crossing"
  quit 1
end
meas ac tpc find tp at=fc
let cm_pm_deg = 180 + tpc
let fc_mhz = fc/1e6
print cm_pm_deg fc_mhz

rusage time
.endc
.end
