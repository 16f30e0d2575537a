overload: whole modulator on transistors at +1.2 of full scale for 30 cycles, then half scale
* ------------------------------------------------------------------------------------------
* overload.sp  recovery of the loop from an overloading input
* ------------------------------------------------------------------------------------------
.include modulator_fixture.sp

* ngspice's default reltol, as in mod_dc
.options reltol=1e-3 klu

.param period = 195.3125n
.param over = 0.72
.param vin = 0.3
.param reset_cycles = 16
.param over_cycles = 30
.param after_cycles = 150
.param tstep = {(reset_cycles + over_cycles) * period + 0.75*period + 10n}
.param tstop = {(reset_cycles + over_cycles + after_cycles + 1) * period}
.csparam period = {period}
.csparam tstop = {tstop}
.csparam reset_cycles = {reset_cycles}
.csparam over_cycles = {over_cycles}
.csparam after_cycles = {after_cycles}

* +1.2 of full scale from reset until 30 cycles after it, then half scale, with 1 ns edges;
* the step comes in phase 2 of the last overloaded cycle, when the input is not sampled
Vinp inp_src 0 pwl(0 {vcm} 1n {vcm + over/2} {tstep} {vcm + over/2} {tstep + 1n} {vcm + vin/2})
Vinn inn_src 0 pwl(0 {vcm} 1n {vcm - over/2} {tstep} {vcm - over/2} {tstep + 1n} {vcm - vin/2})

.save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.pl) v(vdd) v(orst)

.control
set num_threads=1
set xtrtol=7
tran 0.2n $&tstop 0 1n
let half = v(vdd)[0]/2
let x1 = v(xdut.x1p) - v(xdut.x1n)
let x2 = v(xdut.x2p) - v(xdut.x2n)

* each cycle after reset: X1 and X2 at the end of phase 2 (as clk rises), Y as pl rises
echo "period = $&period" > overload.txt
let first = reset_cycles + over_cycles + 1
echo "first_cycle = $&first" >> overload.txt
let vddv = v(vdd)[0]
echo "vdd = $&vddv" >> overload.txt
let n = reset_cycles
while n < reset_cycles + over_cycles + after_cycles
  let tend = period/4 + (n + 1)*period
  let tcycle = period/4 + n*period
  let tpl = -1
  meas tran tpl when v(xdut.pl)=$&half rise=1 td=$&tcycle
  if (tpl < tcycle) | (tpl > tend)
    echo "error: no pl edge in cycle $&n"
    quit 1
  end
  meas tran y find x2 at=$&tpl
  meas tran x1v find x1 at=$&tend
  meas tran x2v find x2 at=$&tend
  echo "cycle $&n $&x1v $&x2v $&y" >> overload.txt
* the overload detector's reset (rtl/ovld.sv) in the middle of phase 2
  let tmid = tcycle + 0.75*period
  meas tran orstv find v(orst) at=$&tmid
  echo "orst $&n $&orstv" >> overload.txt
  let n = n + 1
end
rusage time
.endc
.end
