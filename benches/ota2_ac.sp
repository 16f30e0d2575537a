ota2_ac: OTA2 loop gain and phase margin as integrator and as summing amplifier
* ----------------------------------------------------------------
* ota2_ac.sp  OTA2 gain, phase margin and CM loop margin
* ----------------------------------------------------------------
.include ../blocks/tg.sp
.include ../blocks/bias.sp
.include ../blocks/ota2.sp

* supplies and bias
Vdd   vdd   0 {vdd}
Vcm   vcm   0 {vcm}
Vrp   vrefp 0 {vrefp}
Vrn   vrefn 0 {vrefn}
Xbias vdd 0 iref iref_other bias
* the other output into a copy of OTA1's reference diode
XMother iref_other iref_other 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6

* integ1's output at vcm, through OTA1's closed-loop output resistance
Vx1p  x1ps 0 {vcm}
Vx1n  x1ns 0 {vcm}
Rx1p  x1ps x1p 100
Rx1n  x1ns x1n 100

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
Vp2e  p2es  p2ed  PULSE(0 {vdd} {th+1n} 1n 1n {th-5.5n} {tc})
Vp2eb p2ebs p2ebd PULSE({vdd} 0 {th+1n} 1n 1n {th-5.5n} {tc})
Vrst  rsts  rstd  PWL(0 {vdd} 400n {vdd} 401n 0)
Vrstb rstbs rstbd PWL(0 0 400n 0 401n {vdd})
Vp1d   p1d   0 0
Vp1bd  p1bd  0 0
Vp1ed  p1ed  0 0
Vp1ebd p1ebd 0 0
Vp2d   p2d   0 0
Vp2bd  p2bd  0 0
Vp2ed  p2ed  0 0
Vp2ebd p2ebd 0 0
Vrstd  rstd  0 0
Vrstbd rstbd 0 0
Rp1   p1s   p1   50
Rp1b  p1bs  p1b  50
Rp1e  p1es  p1e  50
Rp1eb p1ebs p1eb 50
Rp2   p2s   p2   50
Rp2b  p2bs  p2b  50
Rp2e  p2es  p2e  50
Rp2eb p2ebs p2eb 50
Rrst  rsts  rst  50
Rrstb rstbs rstb 50

* integ2 network, p side: Cs2 = 0.75 pF (15 x 50 fF) from x1p onto vgp in phase 2,
* Ci2 = 0.4 pF (8 x 50 fF) from vgn to x2p in phase 2, floating in phase 1
Xs2b1 x1p   b2p   p2  p2b  vdd 0 tg
Xs2b2 b2p   vcm   p1  p1b  vdd 0 tg
XCs2p t2p   b2p   sky130_fd_pr__cap_mim_m3_1 w=19 l=19
Xs2t1 t2p   vgp_y p2  p2b  vdd 0 tg
Xs2t2 t2p   vcm   p1  p1b  vdd 0 tg
Xsi2a vgn_y c2ap  p2  p2b  vdd 0 tg
XCi2p c2ap  c2bp  sky130_fd_pr__cap_mim_m3_1 w=14 l=14
Xsi2b c2bp  outp  p2  p2b  vdd 0 tg
Xrsp  c2ap  c2bp  rst rstb vdd 0 tg

* n side
Xs2b3 x1n   b2n   p2  p2b  vdd 0 tg
Xs2b4 b2n   vcm   p1  p1b  vdd 0 tg
XCs2n t2n   b2n   sky130_fd_pr__cap_mim_m3_1 w=19 l=19
Xs2t3 t2n   vgn_y p2  p2b  vdd 0 tg
Xs2t4 t2n   vcm   p1  p1b  vdd 0 tg
Xsi2c vgp_y c2an  p2  p2b  vdd 0 tg
XCi2n c2an  c2bn  sky130_fd_pr__cap_mim_m3_1 w=14 l=14
Xsi2d c2bn  outn  p2  p2b  vdd 0 tg
Xrsn  c2an  c2bn  rst rstb vdd 0 tg

* qsum as OTA2 sees it, p side: S (Cu + C1 + C2 + Cdq = 53 x 26.7 fF = 1.42 pF to AC ground)
* joins vgn in phase 1 and sits at vcm in phase 2; Cc (0.4 pF) from S to x2p in phase 1;
* C2 (0.21 pF) tracks x2p in phase 2
Xsqp1 sp    vgn_y p1e p1eb vdd 0 tg wn=8 wp=16
Xsqp2 sp    vcm   p2e p2eb vdd 0 tg wn=8 wp=16
XCsgp sp    vcm   sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
XCccp sp    ccp   sky130_fd_pr__cap_mim_m3_1 w=14 l=14
Xsqp3 ccp   outp  p1  p1b  vdd 0 tg wn=8 wp=16
Xsqp4 outp  c2qp  p2  p2b  vdd 0 tg
XCc2p c2qp  vcm   sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* n side
Xsqn1 sn    vgp_y p1e p1eb vdd 0 tg wn=8 wp=16
Xsqn2 sn    vcm   p2e p2eb vdd 0 tg wn=8 wp=16
XCsgn sn    vcm   sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
XCccn sn    ccn   sky130_fd_pr__cap_mim_m3_1 w=14 l=14
Xsqn3 ccn   outn  p1  p1b  vdd 0 tg wn=8 wp=16
Xsqn4 outn  c2qn  p2  p2b  vdd 0 tg
XCc2n c2qn  vcm   sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* quantizer input: 15 comparators, 1.2 pF per side
XCqp  outp  0     sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XCqn  outn  0     sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* OTA2 from its two halves, as in ota2.sp, with the loops opened at the gates
* Middlebrook double injection: V.A* measure the return side's current, V.I* inject voltage,
* I.I* inject current. All are 0 V / 0 A at DC, so the bias is that of ota1 itself.
Xcore vdd 0 vgp_x vgn_x outp outn iref cmfbx ota2_core
Xcmfb vdd 0 outp outn vcm iref cmfby p1 p1b p2 p2b ota2_cmfb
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

* ================= phase 2: integrator, beta ~0.32 =================
alter vp2d dc = $vddval
alter vp2bd dc = $nvddval
alter vp2ed dc = $vddval
alter vp2ebd dc = $nvddval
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

* ================= phase 1: summing amplifier, beta ~0.21 =================
alter vp2d dc = 0
alter vp2bd dc = 0
alter vp2ed dc = 0
alter vp2ebd dc = 0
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
