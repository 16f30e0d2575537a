mod_dc: whole modulator on transistors, DWA in d_cosim, DC input at half of full scale
* ------------------------------------------------------------------------------------------
* mod_dc.sp  the modulator tracking a DC input
* ------------------------------------------------------------------------------------------
.include ../blocks/tg.sp
.include ../blocks/bias.sp
.include ../blocks/clkgen.sp
.include ../blocks/ota1.sp
.include ../blocks/ota2.sp
.include ../blocks/integ1.sp
.include ../blocks/integ2.sp
.include ../blocks/qsum.sp
.include ../blocks/comparator.sp
.include ../blocks/ladder.sp
.include ../blocks/quantizer.sp
.include ../blocks/gatquill.sp

* ngspice's default reltol here: the figure is a mean over 200 codes, and at the configuration's
* 1e-4 the 228-cycle run takes about twice as long (a 3-cycle scratch run: 186 s against 99 s).
.options reltol=1e-3 klu

.param period = 195.3125n
.param vin = 0.3
.param reset_cycles = 16
.param warm_cycles = 10
.param run_cycles = 200
.param tstop = {(reset_cycles + warm_cycles + run_cycles + 1.5) * period}
.csparam period = {period}
.csparam tstop = {tstop}
.csparam vin = {vin}
.csparam reset_cycles = {reset_cycles}
.csparam warm_cycles = {warm_cycles}
.csparam run_cycles = {run_cycles}

* supplies and references, each through its own wiring
Vdd vdd 0 {vdd}
Vrefp vrefp_src 0 {vrefp}
Rrefp vrefp_src vrefp 5
Vrefn vrefn_src 0 {vrefn}
Rrefn vrefn_src vrefn 5
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 5

* clock, reset and input with real edges; the input is applied while reset is held
* Reset lasts 16 cycles because both OTAs' switched-capacitor CMFB starts from 0 V and needs
* about 8 cycles to bring the outputs off the supply rail (see the datasheet's reset timing).
Vclk clk_src 0 pulse(0 {vdd} {period/4} 0.5n 0.5n {period/2 - 0.5n} {period})
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 {vdd} {reset_cycles * period} {vdd} {reset_cycles * period + 1n} 0)
Rrst rst_src rst 50
Vinp inp_src 0 pwl(0 {vcm} 1n {vcm + vin/2})
Rinp inp_src inp 1k
Vinn inn_src 0 pwl(0 {vcm} 1n {vcm - vin/2})
Rinn inn_src inn 1k

Xdut vdd 0 inp inn vrefp vrefn vcm clk rst
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 pd gatquill

* DWA in Icarus: one input vector {therm, rst, pd} and one output vector {code, sel}, MSB first
Aread [t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 rst pd]
+ [dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 drst dpd] to_logic
Adwa [dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 drst dpd]
+ [dc3 dc2 dc1 dc0 ds15 ds14 ds13 ds12 ds11 ds10 ds9 ds8 ds7 ds6 ds5 ds4 ds3 ds2 ds1] dwa
Adrive [ds1 ds2 ds3 ds4 ds5 ds6 ds7 ds8 ds9 ds10 ds11 ds12 ds13 ds14 ds15]
+ [s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15] to_analog
* One threshold at mid-supply: with two, a slow edge passes through X and Icarus sees two rising edges.
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n
.model dwa d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dwa_cosim.vvp"]

.save v(vdd) v(vrefp_src) v(vrefn_src) v(vcm_src) i(Vdd) i(Vrefp) i(Vrefn) i(Vcm)
.save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)

.control
set num_threads=1
* XSPICE drops trtol to 1 for the bridges' sake; the analog part needs no such care.
set xtrtol=7
tran 0.2n $&tstop 0 1n
eprvcd dpd drst dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15
+ ds1 ds2 ds3 ds4 ds5 ds6 ds7 ds8 ds9 ds10 ds11 ds12 ds13 ds14 ds15 > mod_dc.vcd

* power from every supply and reference over the counted cycles
let start = (reset_cycles + warm_cycles) * period
let stop = (reset_cycles + warm_cycles + run_cycles) * period
let psupply = -v(vdd) * i(Vdd)
let prefs = -v(vrefp_src) * i(Vrefp) - v(vrefn_src) * i(Vrefn) - v(vcm_src) * i(Vcm)
meas tran p_supply avg psupply from=$&start to=$&stop
meas tran p_refs avg prefs from=$&start to=$&stop
let power_mw = (p_supply + p_refs) * 1e3
echo "power_mw = $&power_mw"

echo "period = $&period" > mod_dc.txt
echo "vin = $&vin" >> mod_dc.txt
echo "reset_cycles = $&reset_cycles" >> mod_dc.txt
echo "warm_cycles = $&warm_cycles" >> mod_dc.txt
echo "run_cycles = $&run_cycles" >> mod_dc.txt
rusage time
.endc
.end
