noise: in-band input-referred thermal noise of the first integrator
* ----------------------------------------------------------------
* noise.sp  integ1 noise: OTA and switches by .noise, plus kT/C
* ----------------------------------------------------------------
.include ../blocks/tg.sp
.include ../blocks/bias.sp
.include ../blocks/ota1.sp
.include ../blocks/integ1.sp

* supplies and bias
Vdd   vdd   0 {vdd}
Vcm   vcm   0 {vcm}
Vrp   vrefp 0 {vrefp}
Vrn   vrefn 0 {vrefn}
Xbias vdd 0 iref iref_other bias
* the other output into a copy of OTA2's reference diode
XMother iref_other iref_other 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6

* input at vcm through 1 kOhm per side (off in phase 2)
Vinp  inps 0 DC {vcm} AC 1
Vinn  inns 0 {vcm}
Rinp  inps inp 1k
Rinn  inns inn 1k

* clocks frozen in phase 2, the charge-transfer configuration
Vp1   p1   0 0
Vp1b  p1b  0 {vdd}
Vp1e  p1e  0 0
Vp1eb p1eb 0 {vdd}
Vp2   p2   0 {vdd}
Vp2b  p2b  0 0
Vp2e  p2e  0 {vdd}
Vp2eb p2eb 0 0
Vrst  rst  0 0

* DAC code 7 of 15
Vsel  shi 0 {vdd}
Xinteg1 vdd 0 inp inn vrefp vrefn vcm x1p x1n
+ shi shi shi shi shi shi shi 0 0 0 0 0 0 0 0
+ iref rst p1 p1b p1e p1eb p2 p2b p2e p2eb integ1
* estimated wire loads of integ1 (empty beside the extracted integ1)
Xinteg1w 0 x1p x1n xinteg1.vgp xinteg1.vgn xinteg1.tp xinteg1.tn inp inn vrefp vrefn vcm p1 p1b
+ p1e p1eb p2 p2b p2e p2eb rst iref xinteg1.xu1.bp xinteg1.xu2.bp xinteg1.xu3.bp xinteg1.xu4.bp
+ xinteg1.xu5.bp xinteg1.xu6.bp xinteg1.xu7.bp xinteg1.xu8.bp xinteg1.xu9.bp xinteg1.xu10.bp
+ xinteg1.xu11.bp xinteg1.xu12.bp xinteg1.xu13.bp xinteg1.xu14.bp xinteg1.xu15.bp xinteg1.xu1.bn
+ xinteg1.xu2.bn xinteg1.xu3.bn xinteg1.xu4.bn xinteg1.xu5.bn xinteg1.xu6.bn xinteg1.xu7.bn
+ xinteg1.xu8.bn xinteg1.xu9.bn xinteg1.xu10.bn xinteg1.xu11.bn xinteg1.xu12.bn xinteg1.xu13.bn
+ xinteg1.xu14.bn xinteg1.xu15.bn xinteg1.xota.xcore.foldn xinteg1.xota.xcore.foldp
+ xinteg1.xota.xcore.tail xinteg1.xota.xcore.sinkn xinteg1.xota.xcore.sinkp xinteg1.xota.xcore.srcn
+ xinteg1.xota.xcore.srcp xinteg1.xota.xcore.vbp xinteg1.xota.xcore.vbpc xinteg1.xota.xcore.vbnc
+ xinteg1.xota.xcore.rc1 xinteg1.xota.xcore.rc2 xinteg1.xota.xcore.rc3 xinteg1.xota.xcore.rc4
+ xinteg1.xota.xcore.rb1 xinteg1.xota.xcore.rb2 xinteg1.xota.xcore.rb3 xinteg1.xota.xcore.rb4
+ xinteg1.xota.cmfb xinteg1.xota.vbn xinteg1.xota.xsc.dp xinteg1.xota.xsc.dn xinteg1.xota.xsc.lap
+ xinteg1.xota.xsc.lan xinteg1.xota.xsc.lbp xinteg1.xota.xsc.lbn xinteg1.xota.xsc.rap
+ xinteg1.xota.xsc.ran xinteg1.xota.xsc.rbp xinteg1.xota.xsc.rbn integ1_wires

* next stages in phase 2: Cs2 (0.75 pF) and qsum C1 (0.4 pF), 1.15 pF per side
Xslp1 x1p lp  p2 p2b vdd 0 tg wn=8 wp=16
XClp  lp  vcm sky130_fd_pr__cap_mim_m3_1 w=24 l=24
Xsln1 x1n ln  p2 p2b vdd 0 tg wn=8 wp=16
XCln  ln  vcm sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* bench-only noiseless 100 MOhm holds for the operating point (design review R8)
* The virtual grounds sit halfway between their output and vcm, and the CMFB node a third of
* the way from each output to a source at 3 vbn - 2 vcm, so the outputs rest near vcm.
* They act below 1 kHz only.
Rfn xinteg1.vgn x1p 100Meg noisy=0
Rhn xinteg1.vgn vcm 100Meg noisy=0
Rfp xinteg1.vgp x1n 100Meg noisy=0
Rhp xinteg1.vgp vcm 100Meg noisy=0
Rc1 xinteg1.xota.cmfb x1p 100Meg noisy=0
Rc2 xinteg1.xota.cmfb x1n 100Meg noisy=0
Rch xinteg1.xota.cmfb hc  100Meg noisy=0
Bhc hc 0 V=3*v(xinteg1.xota.vbn)-2*v(vcm)

* one sampling unit of integ1, alone, to read Cs at the run's capacitor corner
Vunit unit 0 DC 0 AC 1
XCunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* charge left on Ci1 per side: the voltage across it, x1p - vgn and x1n - vgp
* The integrator keeps the charge on Ci1, so the noise is read across Ci1. The output x1p - x1n
* also carries the virtual grounds' swing and reads about 1/beta = 2 times the stored error.
* With Ci1 = Cs the voltage across Ci1 is the input-referred error. The E sources are bench-only
* and noiseless.
Ecip cip 0 x1p xinteg1.vgn 1
Ecin cin 0 x1n xinteg1.vgp 1

.control
set num_threads=1
* Cs: fifteen units of the netlist's cap_mim_m3_1 w=8 l=8 at this corner
ac lin 1 1meg 1meg
let cs = 15*abs(imag(i(Vunit)))/(2*pi*1e6)
if (cs < 1.5e-12) | (cs > 2.7e-12)
  echo "error: Cs of $&cs F is not fifteen 133 fF units"
  quit 1
end
let cs_pf = cs*1e12
print cs_pf
set s_cs = "$&cs"

op
print v(x1p) v(x1n) v(xinteg1.vgn) v(xinteg1.xota.cmfb)

* estimate: the OTA and switch noise of the charge-transfer phase is sampled at its end;
* the part above 160 kHz folds evenly over 0 to fs/2, so 1/OSR of it lands in band,
* while the part below 160 kHz (flicker included) stays in band.
noise v(cip,cin) vinp dec 20 10 10G
setplot noise2
let ptot = onoise_total^2
noise v(cip,cin) vinp dec 20 10 160k
setplot noise4
let pband = onoise_total^2
if (noise2.ptot <= 0) | (pband <= 0) | (pband > noise2.ptot)
  echo "error: .noise gave no usable total"
  quit 1
end
let osr = 16
let vn_ota_uvrms = 1e6*sqrt(pband + (noise2.ptot - pband)/osr)

* kT/C of Cs per side over both phases, 4kT/(Cs OSR), at the run's temperature
let kelvin = $temp + 273.15
let vn_ktc_uvrms = 1e6*sqrt(4*1.380649e-23*kelvin/($s_cs*osr))
let vn_inband_uvrms = sqrt(vn_ota_uvrms^2 + vn_ktc_uvrms^2)
let vn_ci_total_uvrms = 1e6*sqrt(noise2.ptot)
print vn_ci_total_uvrms
print vn_ota_uvrms vn_ktc_uvrms vn_inband_uvrms
rusage time
.endc
.end
