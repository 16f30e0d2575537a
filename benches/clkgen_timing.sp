clkgen_timing: edge order, non-overlap, pl/pq delays and power of the clock generator under its loads
.include ../blocks/clkgen.sp

.param tck=195.3125n
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 20n 0.5n 0.5n {tck/2-0.5n} {tck})
rclk clks clk 50
vrst rst 0 pwl(0 {vdd} 400n {vdd} 401n 0)

Xdut vdd 0 clk rst p1 p1b p1e p1eb p2 p2b p2e p2eb pl pq pqb pd clkgen

* loads: gate charge of integ1, qsum and the quantizer at tt, doubled for wires and integ2
* In the whole modulator the clock generator draws more: a 30-cycle copy of mod_dc at tt (4a10a81)
* read 1.598 mW with it and 1.512 mW with ideal sources in its place, 86 uW against the 63 uW
* read here at tt, as if these loads were about 1.4 pF light in all; still within its 100 uW.
.param kload=1
cp1   p1   0 {kload*0.25p}
cp1b  p1b  0 {kload*0.5p}
cp2   p2   0 {kload*0.25p}
cp2b  p2b  0 {kload*0.5p}
cp1e  p1e  0 {kload*0.05p}
cp1eb p1eb 0 {kload*0.1p}
cp2e  p2e  0 {kload*0.05p}
cp2eb p2eb 0 {kload*0.1p}
cpl   pl   0 {kload*0.2p}
cpq   pq   0 {kload*0.1p}
cpqb  pqb  0 {kload*0.15p}
cpd   pd   0 {kload*50f}

.save v(vdd) v(clk) v(p1) v(p1e) v(p2) v(p2e) v(pl) v(pq) v(pd) i(vdd)

.control
set num_threads=1
tran 20p 1.4u
* clocks run through reset; the first cycle is left to settle
meas tran idd_avg avg i(vdd) from=415.625n to=1.39375u
let power_uw = -idd_avg * v(vdd)[0] * 1e6
echo "power_uw = $&power_uw"
set wr_vecnames
option numdgt=7
wrdata clkgen_timing.txt v(clk) v(p1) v(p1e) v(p2) v(p2e) v(pl) v(pq) v(pd)
rusage time
.endc
.end
