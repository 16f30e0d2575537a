sampler_thd: distortion of the first integrator's input sampler, -6 dBFS at 40 kHz
* ----------------------------------------------------------------
* sampler_thd.sp  integ1 input sampler charge over one tone period, every fourth phase
* ----------------------------------------------------------------
.include ../blocks/tg.sp
.include ../blocks/integ1.sp
.include ../blocks/clkgen.sp

* supplies
Vdd   vdd   0 {vdd}
Vcm   vcm   0 {vcm}

* clock, 5.12 MHz, 1 ns edges through 50 Ohm
.param tc=195.3125n
.param tonecycles=128
.param stride=4
.param warm=4
.param samples={tonecycles/stride}
.csparam samples={samples}
.csparam stride={stride}
.csparam warm={warm}
.csparam tonecycles={tonecycles}
Vclk  clks 0 PULSE(0 {vdd} 0 1n 1n {tc/2-1n} {tc})
Rclk  clks clk 50
Xclk  vdd 0 clk 0 p1 p1b p1e p1eb p2 p2b p2e p2eb pl pq pqb pd clkgen

* rest of the chip's clock load, beyond the 15 units here
XCl1   p1   0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 0.2 pF: integ2, qsum
XCl1b  p1b  0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ 0.4 pF
XCl2   p2   0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ as XCl1
XCl2b  p2b  0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ as XCl1b
XCl2e  p2e  0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5    $ 50 fF: qsum
XCl2eb p2eb 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7    $ 0.1 pF
XCll   pl   0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 0.2 pF: quantizer
XClq   pq   0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7    $ 0.1 pF: Cdq switches
XClqb  pqb  0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ 0.15 pF
XCld   pd   0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5    $ 50 fF: DWA clock

* -6 dBFS differential tone at 40 kHz (tonecycles clock cycles a period), through 1 kOhm per side.
* A sample depends only on the input while the units track it in phase 1: phase 2 returns the
* bottom plates to vcm and p1e resets the top plates. So the tone runs stride - 1 cycles ahead at each
* cycle, and sample k is the one that a record of one sample a cycle would take in cycle warm + stride*k:
* one period of the tone in samples = tonecycles/stride samples, fitted at their phases by the post script.
* The tone jumps 10 ns after the middle of phase 2, after the read and with the input switches off,
* over 1 ns; vjump puts time points at the ramp's corners.
* ss_cold, side by side on c026207: 32 samples, stride 4, 263 s, -89.20 dBc; 128 samples, one per
* cycle, 935 s, -89.14 dBc. The 32 samples lay within 1.4 uV of every fourth of the 128.
.param amp={0.3*10**(-6/20)} fin={1/(tonecycles*tc)} twopi=6.283185307179586
Bjump cyc 0 V = 'floor(time/tc + 0.25) - 1 + min(max((time - (floor(time/tc + 0.25) - 0.25)*tc - 10n)/1n, 0), 1)'
Vjump jmp 0 PULSE(0 1 {0.75*tc + 10n} 1n 1n {tc - 3n} {tc})
Vinp  inps 0 {vcm}
Binp  inp_t inps V = 'amp*sin(twopi*fin*(time + (stride - 1)*tc*(v(cyc) - warm)))'
Binn  inn_t inps V = '-amp*sin(twopi*fin*(time + (stride - 1)*tc*(v(cyc) - warm)))'
Rinp  inp_t inp 1k
Rinn  inn_t inn 1k

* integ1's input network: top plates to vcm at p1e and floating in phase 2
* The OTA is left out: with both reference ports at vcm, phase 2 returns every bottom plate
* to vcm, so v(tp) - v(tn) holds the charge sampled at p1e, scaled by Cs/(Cs + Cp).
Xtp1 tp vcm p1e p1eb vdd 0 tg wn=8 wp=16
Xtn1 tn vcm p1e p1eb vdd 0 tg wn=8 wp=16

* DAC code 7 of 15: the select gating toggles as in the loop
Vsel  shi 0 {vdd}
Xu1  vdd 0 inp inn vcm vcm tp tn shi p1 p1b p2 p2b integ1_unit
Xu2  vdd 0 inp inn vcm vcm tp tn shi p1 p1b p2 p2b integ1_unit
Xu3  vdd 0 inp inn vcm vcm tp tn shi p1 p1b p2 p2b integ1_unit
Xu4  vdd 0 inp inn vcm vcm tp tn shi p1 p1b p2 p2b integ1_unit
Xu5  vdd 0 inp inn vcm vcm tp tn shi p1 p1b p2 p2b integ1_unit
Xu6  vdd 0 inp inn vcm vcm tp tn shi p1 p1b p2 p2b integ1_unit
Xu7  vdd 0 inp inn vcm vcm tp tn shi p1 p1b p2 p2b integ1_unit
Xu8  vdd 0 inp inn vcm vcm tp tn 0   p1 p1b p2 p2b integ1_unit
Xu9  vdd 0 inp inn vcm vcm tp tn 0   p1 p1b p2 p2b integ1_unit
Xu10 vdd 0 inp inn vcm vcm tp tn 0   p1 p1b p2 p2b integ1_unit
Xu11 vdd 0 inp inn vcm vcm tp tn 0   p1 p1b p2 p2b integ1_unit
Xu12 vdd 0 inp inn vcm vcm tp tn 0   p1 p1b p2 p2b integ1_unit
Xu13 vdd 0 inp inn vcm vcm tp tn 0   p1 p1b p2 p2b integ1_unit
Xu14 vdd 0 inp inn vcm vcm tp tn 0   p1 p1b p2 p2b integ1_unit
Xu15 vdd 0 inp inn vcm vcm tp tn 0   p1 p1b p2 p2b integ1_unit

.save v(tp) v(tn) v(p2) v(p1e) v(vdd)

.control
set num_threads=1
let count = samples
* the last sample is read 20 ns into phase 2 of cycle warm + count - 1
let tstop = (warm + count)*195.3125n
set s_tstop = "$&tstop"
* reltol 1e-5: at 1e-4 the floating plates drift by 10-50 uV, some -80 dB of the tone
* Not kept: chgtol=1e-12 took 2.3 times fewer Newton iterations (37-cycle scratch copy, tt), but
* the full runs read integration error as distortion: tt -99.73 to -78.26 dBc, ss_cold -89.14
* to -81.17 dBc (signoff sim on 256f7d2 plus that option). The floating plates need the step.
option reltol=1e-5
tran 0.5n $s_tstop 0 1n
let vtop = v(tp) - v(tn)
meas tran vddv find v(vdd) at=1n
let half = vddv/2
set s_half = "$&half"

* one sample a cycle, 20 ns into phase 2
* The floating top plates leak through the off switches, which the real virtual ground
* does not see, so the charge is read early in phase 2 once the bottom plates are at vcm.
let sample = vector(count)
let k = 0
dowhile k < count
  let edge = warm + k + 1
  set s_edge = "$&edge"
  let trise = -1
  meas tran trise when v(p2)=$s_half rise=$s_edge
  if trise < 0
    echo "error: p2 edge $s_edge not found"
    quit 1
  end
  let tread = trise + 20n
  set s_tread = "$&tread"
  let p2now = -1
  let p1enow = -1
  meas tran p2now find v(p2) at=$s_tread
  meas tran p1enow find v(p1e) at=$s_tread
  if (p2now < 0.9*vddv) | (p1enow > 0.1*vddv)
    echo "error: sample $s_edge is not inside phase 2"
    quit 1
  end
  let vread = 1e9
  meas tran vread find vtop at=$s_tread
  if vread > 1e8
    echo "error: no sample at $s_tread"
    quit 1
  end
  let sample[k] = vread
  let k = k + 1
end

* samples against their place in the tone's period (turns), for sampler_thd_post.py
let turn = vector(count)*stride/tonecycles
set s_tran = $curplot
setplot new
let turn = {$s_tran}.turn
let sample = {$s_tran}.sample
set wr_vecnames
set wr_singlescale
option numdgt=9
setscale turn
wrdata sampler_thd.txt sample
rusage time
.endc
.end
