tone: whole modulator on transistors, DWA in d_cosim, -6 dBFS 40 kHz tone for 512 cycles
* ------------------------------------------------------------------------------------------
* tone.sp  the modulator's codes for a tone, outside CI (make tone)
* ------------------------------------------------------------------------------------------
.include modulator_fixture.sp

* ngspice's default reltol, as in mod_dc
.options reltol=1e-3 klu

.param period = 195.3125n
.param amplitude = 0.3
.param fin = 40k
.param reset_cycles = 16
.param warm_cycles = 32
.param run_cycles = 512
.param tstop = {(reset_cycles + warm_cycles + run_cycles + 1.5) * period}
.csparam period = {period}
.csparam tstop = {tstop}
.csparam amplitude = {amplitude}
.csparam fin = {fin}
.csparam reset_cycles = {reset_cycles}
.csparam warm_cycles = {warm_cycles}
.csparam run_cycles = {run_cycles}

* 0.3 V differential peak (-6 dBFS) from time zero, so the loop starts while reset is held
Vinp inp_src 0 sin({vcm} {amplitude/2} {fin})
Vinn inn_src 0 sin({vcm} {-amplitude/2} {fin})

.save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)

.control
set num_threads=1
set xtrtol=7
tran 0.2n $&tstop 0 1n
eprvcd dpd dpq drst dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15
+ ds1 ds2 ds3 ds4 ds5 ds6 ds7 ds8 ds9 ds10 ds11 ds12 ds13 ds14 ds15 > tone.vcd
echo "period = $&period" > tone.txt
echo "amplitude = $&amplitude" >> tone.txt
echo "fin = $&fin" >> tone.txt
echo "warm_cycles = $&warm_cycles" >> tone.txt
echo "run_cycles = $&run_cycles" >> tone.txt
rusage time
.endc
.end
