mod_tone: whole modulator on transistors, DWA in d_cosim, -6 dBFS 40 kHz tone, Y at the latch against the model
* ------------------------------------------------------------------------------------------
* mod_tone.sp  the modulator on a tone: the quantizer input at the latch and every decision
* ------------------------------------------------------------------------------------------
* Outside CI for now (benches/sweeps.toml, make mod_tone): a 228-cycle whole-modulator run costs
* about 50 CPU-minutes a corner, and CI's ngspice time holds no four more (design review R28).
* The same fixture, reset, warm-up, counted cycles, options and step as mod_dc, so that the two
* run side by side; only the input differs.
.include modulator_fixture.sp

* as mod_dc: ngspice's default reltol, the KLU solver
.options reltol=1e-3 klu

.param period = 195.3125n
.param amplitude = 0.3
.param fin = 40k
.param reset_cycles = 16
.param warm_cycles = 10
.param run_cycles = 200
* as mod_dc, the run ends in phase 2 of the cycle after the last counted one, for the DWA's check
.param tstop = {(reset_cycles + warm_cycles + run_cycles + 2.25) * period}
.csparam period = {period}
.csparam tstop = {tstop}
.csparam amplitude = {amplitude}
.csparam fin = {fin}
.csparam reset_cycles = {reset_cycles}
.csparam warm_cycles = {warm_cycles}
.csparam run_cycles = {run_cycles}

* 0.3 V differential peak (-6 dBFS of the 0.6 V full scale) from time zero, as in tone.sp: the
* phase of the input at every sampling instant follows from fin and the period alone, and the
* post script hands the model the same samples
Vinp inp_src 0 sin({vcm} {amplitude/2} {fin})
Vinn inn_src 0 sin({vcm} {-amplitude/2} {fin})

.save v(vdd) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.pl) v(inp_src) v(inn_src)

.control
set num_threads=1
* as mod_dc: XSPICE drops trtol to 1 for the bridges' sake; the analog part needs no such care.
set xtrtol=7
tran 0.2n $&tstop 0 1n
eprvcd dpd dpq drst dorst dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15
+ ds1 ds2 ds3 ds4 ds5 ds6 ds7 ds8 ds9 ds10 ds11 ds12 ds13 ds14 ds15 > mod_tone.vcd

* Every cycle after reset: X1 and X2 at the end of phase 2 (as clk rises), the input there (U2 of
* the cycle before) and at the end of phase 1 (U1), and Y, OTA2's output, 1 ns before pl rises:
* the comparators' gates track it until pl and then hold it (blocks/comparator.sp).
let x1 = v(xdut.x1p) - v(xdut.x1n)
let x2 = v(xdut.x2p) - v(xdut.x2n)
let u = v(inp_src) - v(inn_src)
let y = v(xdut.x2p) - v(xdut.x2n)
let half = v(vdd)[0]/2
echo "period = $&period" > mod_tone.txt
let n = reset_cycles
while n < reset_cycles + warm_cycles + run_cycles
  let tend = period/4 + n*period
  let tmid = tend + period/2
  let thold = tmid - 2n
  meas tran x1end find x1 at=$&tend
  meas tran x2end find x2 at=$&tend
  meas tran uend find u at=$&tend
  meas tran umid find u at=$&tmid
  echo "cycle $&n $&x1end $&x2end $&uend $&umid" >> mod_tone.txt
  let tpl = -1
  meas tran tpl when v(xdut.pl)=$&half rise=1 td=$&tend
  if (tpl < tend) | (tpl > thold)
    * the post script fails on a counted cycle without its line
    echo "no pl edge in cycle $&n"
  else
    let tbefore = tpl - 1n
    meas tran ypl find y at=$&tbefore
    echo "ypl $&n $&tpl $&ypl" >> mod_tone.txt
  end
  let n = n + 1
end
echo "amplitude = $&amplitude" >> mod_tone.txt
echo "fin = $&fin" >> mod_tone.txt
echo "tstop = $&tstop" >> mod_tone.txt
echo "reset_cycles = $&reset_cycles" >> mod_tone.txt
echo "warm_cycles = $&warm_cycles" >> mod_tone.txt
echo "run_cycles = $&run_cycles" >> mod_tone.txt
rusage time
.endc
.end
