ota2_ac: OTA2 loop gain and phase margin as integrator and as summing amplifier, in its real phase-1 network
* ----------------------------------------------------------------
* ota2_ac.sp  OTA2 gain, phase margin and CM loop margin
* ----------------------------------------------------------------
.include ../blocks/tg.sp
.include ../blocks/bias.sp
.include ../blocks/ota2.sp
.include ../blocks/qsum.sp
.include ../blocks/comparator.sp
.include ../blocks/ladder.sp
.include ../blocks/quantizer.sp

* supplies and bias
Vdd   vdd   0 {vdd}
Vcm   vcm   0 {vcm}
Vrp   vrefp 0 {vrefp}
Vrn   vrefn 0 {vrefn}
Xbias vdd 0 iref iref_other bias
* the other output into a copy of OTA1's reference diode
XMother iref_other iref_other 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6

* input U at zero, through 1 kOhm a side
Rinp  vcm   inp   1k
Rinn  vcm   inn   1k

* integ1's output at vcm, through OTA1's closed-loop output resistance
Vx1p  x1ps 0 {vcm}
Vx1n  x1ns 0 {vcm}
Rx1p  x1ps x1p 100
Rx1n  x1ns x1n 100

* clocks, 5.12 MHz, 1 ns edges, 50 Ohm source
* Each clock is a pulse in series with a DC source, so the control block can freeze
* either phase for .op and .ac by altering the DC part. pl rises 36 ns into phase 1 and
* falls with p1, after p1e; pq rises at 48 ns and falls after p1, as clkgen gives them.
.param tc=195.3125n th=97.65625n
.param ncycles=10
.csparam tc={tc}
.csparam tstop={ncycles*tc}
Vp1   p1s   p1d   PULSE(0 {vdd} 1n 1n 1n {th-4n} {tc})
Vp1b  p1bs  p1bd  PULSE({vdd} 0 1n 1n 1n {th-4n} {tc})
Vp1e  p1es  p1ed  PULSE(0 {vdd} 1n 1n 1n {th-5.5n} {tc})
Vp1eb p1ebs p1ebd PULSE({vdd} 0 1n 1n 1n {th-5.5n} {tc})
Vp2   p2s   p2d   PULSE(0 {vdd} {th+1n} 1n 1n {th-4n} {tc})
Vp2b  p2bs  p2bd  PULSE({vdd} 0 {th+1n} 1n 1n {th-4n} {tc})
Vp2e  p2es  p2ed  PULSE(0 {vdd} {th+1n} 1n 1n {th-5.5n} {tc})
Vp2eb p2ebs p2ebd PULSE({vdd} 0 {th+1n} 1n 1n {th-5.5n} {tc})
Vpl   pls   pld   PULSE(0 {vdd} 36n 1n 1n {th-39n} {tc})
Vpq   pqs   pqd   PULSE(0 {vdd} 48n 1n 1n {th-49.5n} {tc})
Vpqb  pqbs  pqbd  PULSE({vdd} 0 48n 1n 1n {th-49.5n} {tc})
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
Vpld   pld   0 0
Vpqd   pqd   0 0
Vpqbd  pqbd  0 0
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
Rpl   pls   pl   50
Rpq   pqs   pq   50
Rpqb  pqbs  pqb  50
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

* qsum and the quantizer as they are: S joins the virtual ground on p1, Cc's bottom plate
* joins OTA2's output on p1e, Cdq switches at pq on the quantizer's own decisions, and the
* comparators sample OTA2's output until pl and float their gates from pl on
xqsum vdd 0 inp inn x1p x1n outp outn vgp_y vgn_y vrefp vrefn vcm
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ p1 p1b p1e p1eb p2 p2b p2e p2eb pq pqb 0 qsum
xquant vdd 0 outp outn vrefp vrefn pl
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 quantizer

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
* 1 TOhm from every node to ground: the Cdq bottom plates and the comparators' isolated gates
* float in phase 1, and at -40 C their switches leak too little for .op to converge. It moves
* a 27 fF sampled node by a few uV in a phase and acts below 10 Hz.
.options rshunt=1e12
* noopiter: each of the 45 operating points (9 here, one before each of the 36 AC sweeps) needs
* gmin stepping, so the plain Newton attempt before it only spends iterations; klu for the
* matrix. Scratch copies at tt (base 256f7d2): 104 s against 118 s for noopiter, 85 s with klu
* too, every printed figure within 0.1 deg and 0.0003 mV.
.options noopiter klu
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
save v(vgn_y) v(vgp_y) v(vgn_x) v(vgp_x) v(outp) v(outn) v(cmfby) v(cmfbx) v(vdd) v(pl) v(pq) i(vdd) i(van) i(vap) i(vin) i(vip) i(vac) i(vic)
echo "loop break: Middlebrook double injection (voltage and current) at the OTA's inputs for the differential loop and at the CMFB gate node for the common-mode loop, T = (Tv Ti - 1)/(Tv + Ti + 2)"

* ---- clocked transient: reset for two cycles, then the rest ----
* 1 ns max step: without one it is the 0.2 ns tstep, 11.7k timepoints in 10 cycles against
* 4.7k; the frozen states lie 30 ns, 93 ns and 193 ns into a cycle, away from the edges, and a
* scratch copy at tt (base 256f7d2) gave every printed figure within 0.1 deg and 0.0003 mV in
* 66 s of transient against 139 s.
tran 0.2n $&tstop 0 1n
set tranplot = $curplot
meas tran vddv find v(vdd) at=1n
set vddval = "$&vddv"
let nvdd = -vddv
set nvddval = "$&nvdd"

* Three frozen states of the last cycle: 1 phase 1 before pl (gates sampling OTA2's output),
* 2 phase 1 after pq (gates isolated, Cdq on the references), 3 phase 2 (integrator).
let tlast = tstop - tc
let tstate = vector(3)
let tstate[0] = tlast + 30n
let tstate[1] = tlast + 93.3n
let tstate[2] = tstop - 2n
let ta = tstate[0]
let tb = tstate[1]
meas tran plon find v(pl) at=$&ta
meas tran pqon find v(pq) at=$&tb
if (plon > 0.1*vddv) | (pqon < 0.9*vddv)
  echo "error: the frozen states do not fall before pl and after pq"
  quit 1
end
foreach st 1 2 3
  let k = $st - 1
  let tk = tstate[k]
  meas tran vn$st find v(vgn_y) at=$&tk
  meas tran vp$st find v(vgp_y) at=$&tk
  meas tran op$st find v(outp)  at=$&tk
  meas tran on$st find v(outn)  at=$&tk
  meas tran vc$st find v(cmfby) at=$&tk
  let hn$st = 2*vn$st - op$st
  let hp$st = 2*vp$st - on$st
  let hc$st = 3*vc$st - op$st - on$st
end
alter vrstd dc = $nvddval
alter vrstbd dc = $vddval
set s_opdev = 0
set s_yhold = 0

foreach st 1 2 3
  * clocks of the state
  if $st = 3
    alter vp1d dc = 0
    alter vp1bd dc = 0
    alter vp1ed dc = 0
    alter vp1ebd dc = 0
    alter vpld dc = 0
    alter vpqd dc = 0
    alter vpqbd dc = 0
    alter vp2d dc = $vddval
    alter vp2bd dc = $nvddval
    alter vp2ed dc = $vddval
    alter vp2ebd dc = $nvddval
  else
    alter vp1d dc = $vddval
    alter vp1bd dc = $nvddval
    alter vp1ed dc = $vddval
    alter vp1ebd dc = $nvddval
    if $st = 2
      alter vpld dc = $vddval
      alter vpqd dc = $vddval
      alter vpqbd dc = $nvddval
    end
  end

  * .op on the transient's state: how far it lies (design review R8)
  let hnv = {$tranplot}.hn$st
  let hpv = {$tranplot}.hp$st
  let hcv = {$tranplot}.hc$st
  set s_hn = "$&hnv"
  set s_hp = "$&hpv"
  set s_hc = "$&hcv"
  alter vhn dc = $s_hn
  alter vhp dc = $s_hp
  alter vhc dc = $s_hc
  op
  let dev = 1000*max(max(abs(v(vgn_y)-{$tranplot}.vn$st), abs(v(vgp_y)-{$tranplot}.vp$st)), max(max(abs(v(outp)-{$tranplot}.op$st), abs(v(outn)-{$tranplot}.on$st)), abs(v(cmfby)-{$tranplot}.vc$st)))
  let dev = max(dev, $s_opdev)
  set s_opdev = "$&dev"
  let ytran = v(outp) - v(outn)
  set s_ytran = "$&ytran"

  * Y at 0 and +-0.3 V: the holds move the outputs apart, since at DC Y = v(hp) - v(hn)
  foreach yv 0 0.3 -0.3
    let hnv = {$tranplot}.hn$st - ($yv - $s_ytran)/2
    let hpv = {$tranplot}.hp$st + ($yv - $s_ytran)/2
    set s_hn = "$&hnv"
    set s_hp = "$&hpv"
    alter vhn dc = $s_hn
    alter vhp dc = $s_hp
    op
    let y_v = v(outp) - v(outn)
    * how far the held .op lies from the wanted Y (row ota2_op_hold, 20 mV): a loop that cannot
    * hold it, as with positive feedback in phase 1, has no margin to measure there, so the point
    * is counted in y_hold_mv and its AC is skipped rather than read at a wrong state
    let miss = 1000*abs(y_v - $yv)
    let yhold = max(miss, $s_yhold)
    set s_yhold = "$&yhold"
    if miss > 20
      echo "state $st did not reach Y = $yv V at .op: $&y_v V; no AC at this point"
    else

      alter vin acmag = 1
      alter vip acmag = 1
      ac dec 20 100 10G
      let tv = -(v(vgn_y)-v(vgp_y))/(v(vgn_x)-v(vgp_x))
      let aol = db((v(outp)-v(outn))/(v(vgn_x)-v(vgp_x)))
      meas ac gain_db find aol at=100
      echo "state $st, Y = $yv V"
      print gain_db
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
        echo "error: state $st, Y = $yv V: the differential loop has no unity-gain crossing"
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
        echo "error: state $st, Y = $yv V: the common-mode loop has no unity-gain crossing"
        quit 1
      end
      meas ac tpc find tp at=fc
      let cm_pm_deg = 180 + tpc
      let fc_mhz = fc/1e6
      print cm_pm_deg fc_mhz
      alter iic acmag = 0
    end
  end
end
let op_dev_mv = $s_opdev
print op_dev_mv
let y_hold_mv = $s_yhold
print y_hold_mv

rusage time
.endc
.end
