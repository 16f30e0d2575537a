clock_loads: charge that each clock line of clkgen gives the blocks it drives, per rising edge
* ------------------------------------------------------------------------------------------
* clock_loads.sp  the gate loads behind benches/clkgen_timing.sp
* ------------------------------------------------------------------------------------------
* clkgen drives integ1 (its schematic, without integ1_wires.sp), integ2, qsum and the quantizer,
* each line through a 0 V source. Each figure is the charge that the line takes from its driver
* over one high interval (from 5 ns before its rising edge to 5 ns before its falling edge),
* divided by the supply: the capacitance that draws the same charge, and so the same power, from
* clkgen. integ2 (with OTA2), qsum, the quantizer and the comparators carry their own wire files,
* so each figure holds their lines' runs too; clkgen_timing's comment takes them out again.
* Integrators and the stored error are held in reset (rst high), so every node sits near the
* common mode, as in the loop; eight of the fifteen select lines are high.
* Run through a scratch configuration with a [[bench]] for this deck, at tt.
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

.param period = 195.3125n
.param tfirst = 20n
.param ncycles = 10
.param tstop = {tfirst + ncycles*period}
.csparam period = {period}
.csparam tstop = {tstop}

vvdd   vdd     0 {vdd}
vvrefp vrefp_s 0 {vrefp}
rvrefp vrefp_s vrefp 5
vvrefn vrefn_s 0 {vrefn}
rvrefn vrefn_s vrefn 5
vvcm   vcm_s   0 {vcm}
rvcm   vcm_s   vcm 5
vclk clk_s 0 pulse(0 {vdd} {tfirst} 0.5n 0.5n {period/2 - 0.5n} {period})
rclk clk_s clk 50
vrst rst_s 0 {vdd}
rrst rst_s rst 50
rinp vcm inp 1k
rinn vcm inn 1k

xclk vdd 0 clk rst p1 p1b p1e p1eb p2 p2b p2e p2eb pl pq pqb pd clkgen

* each line into the blocks through its ammeter
vmp1   p1   lp1   0
vmp1b  p1b  lp1b  0
vmp1e  p1e  lp1e  0
vmp1eb p1eb lp1eb 0
vmp2   p2   lp2   0
vmp2b  p2b  lp2b  0
vmp2e  p2e  lp2e  0
vmp2eb p2eb lp2eb 0
vmpl   pl   lpl   0
vmpq   pq   lpq   0
vmpqb  pqb  lpqb  0

xbias vdd 0 iref1 iref2 bias
vs1 s1 0 {vdd}
vs2 s2 0 0
vs3 s3 0 {vdd}
vs4 s4 0 0
vs5 s5 0 {vdd}
vs6 s6 0 0
vs7 s7 0 {vdd}
vs8 s8 0 0
vs9 s9 0 {vdd}
vs10 s10 0 0
vs11 s11 0 {vdd}
vs12 s12 0 0
vs13 s13 0 {vdd}
vs14 s14 0 0
vs15 s15 0 {vdd}

xinteg1 vdd 0 inp inn vrefp vrefn vcm x1p x1n
+ s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ iref1 rst lp1 lp1b lp1e lp1eb lp2 lp2b lp2e lp2eb integ1
xinteg2 vdd 0 x1p x1n x2p x2n vgp vgn vcm iref2 rst lp1 lp1b lp2 lp2b integ2
xqsum vdd 0 inp inn x1p x1n x2p x2n vgp vgn vrefp vrefn vcm
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ lp1 lp1b lp1e lp1eb lp2 lp2b lp2e lp2eb lpq lpqb rst qsum
xquant vdd 0 x2p x2n vrefp vrefn lpl
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 quantizer

.save v(vdd) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) v(pl) v(pq) v(pqb)
.save i(vmp1) i(vmp1b) i(vmp1e) i(vmp1eb) i(vmp2) i(vmp2b) i(vmp2e) i(vmp2eb) i(vmpl) i(vmpq) i(vmpqb)

.control
set num_threads=1
tran 0.05n $&tstop 0 0.5n
let half = v(vdd)[0]/2
* the last three whole high intervals of each line; the line's capacitance in fF
foreach line p1 p1b p1e p1eb p2 p2b p2e p2eb pl pq pqb
  foreach k 7 8 9
    let tr = -1
    let tf = -1
    meas tran tr when v($line)=$&half rise=$k
    meas tran tf when v($line)=$&half fall=1 td=$&tr
    if tr < 0 or tf < 0
      echo "clock_loads: no edge of $line in cycle $k"
      quit 1
    end
    let ta = tr - 5n
    let tb = tf - 5n
    meas tran q integ i(vm$line) from=$&ta to=$&tb
    let cff = q / v(vdd)[0] * 1e15
    echo "cff_$line = $&cff"
  end
end
rusage time
.endc
.end
