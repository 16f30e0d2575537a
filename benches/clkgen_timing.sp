clkgen_timing: edge order, non-overlap, pl/pq delays and power of the clock generator under its loads
.include ../blocks/clkgen.sp

.param tck=195.3125n
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 20n 0.5n 0.5n {tck/2-0.5n} {tck})
rclk clks clk 50
vrst rst 0 pwl(0 {vdd} 400n {vdd} 401n 0)

Xdut vdd 0 clk rst p1 p1b p1e p1eb p2 p2b p2e p2eb pl pq pqb pd clkgen

* Loads: each line's gate load plus its wiring, each term in fF with its source.
* gate: the charge that the line gives the blocks it drives over one high interval, over the supply,
*   at tt (tools/clock_loads.sp, the largest of cycles 7-9, rounded up; signoff sim at tt on the
*   blocks of 404d287, through a scratch configuration, 852 s), less the blocks'
*   own wire lines that the run holds; pq adds the decision register's fifteen flip-flop clocks
*   (1.79 fF a CLK pin, sky130_fd_sc_hd__dfrtp_1 at tt: 27 fF), pd keeps the 50 fF set for the
*   DWA's clock before (blocks/clkgen.sp). clock_loads read p1 150, p1b 280, p2 192, p2b 280,
*   p1e 28, p1eb 46, p2e 34, p2eb 57, pl 132, pq 39, pqb 57 fF
* blk: the runs inside integ2, OTA2's CMFB, qsum, the quantizer and its comparators
*   (integ2_wires.sp, ota2_wires.sp, qsum_wires.sp, quantizer_wires.sp, 15 x comparator_wires.sp)
* top: from clkgen to the blocks (gatquill_wires.sp)
* integ1: the extraction of the drawn integ1 (integ1_wires.sp), the line's capacitance to vss and to
*   quiet nets (inp, inn, vcm); its couplings to the other clock lines stay between the lines below,
*   as they sit in the modulator
* In the whole modulator the clock generator drew more than the earlier loads (each line's gate
* charge of integ1, qsum and the quantizer, doubled for wires and integ2: 2.3 pF in all): a 30-cycle
* copy of mod_dc at tt (4a10a81) read 1.598 mW with it and 1.512 mW with ideal sources in its place,
* 86 uW against the 63 uW those loads read here at tt.
* What these loads and clkgen's inner wires moved (signoff sim of this deck on 3115a3d and on 404d287
* side by side, base -> new): power at tt 63.06 -> 93.24 uW (row 100 uW); nonoverlap 2.87 -> 3.29 ns
* at tt, 3.79 -> 4.53 at ss_cold, 3.95 -> 4.51 at ss_hot, 2.28 -> 2.57 at ff_hot (row 1.5); pq
* window 51.99 -> 50.46 ns at tt, 49.32 -> 47.33 at ss_cold, 43.51 -> 41.62 at ss_hot, 55.50 -> 54.32
* at ff_hot (row 40), and 41.20 -> 39.80 at the crossing ff, high R and C, 1.9 V, which pq's
* resistor's comment asks to hold 40 ns; order kept everywhere. With pq's resistor at 312 um
* (a042d86, doc/failures.md 45) the window reads 50.96, 47.85, 42.21 and 54.79 ns at the four
* corners and 40.44 at that crossing (a scratch copy of the same netlist); power and nonoverlap as
* above. About 27 s of ngspice a run.
.param kload=1
*                    gate    blk                top  integ1
cp1   p1   0 {kload*(121.2 + 9.6+7.2+12       + 60 + 160+21+10+7.2)*1f}
cp1b  p1b  0 {kload*(251.2 + 9.6+7.2+12       + 60 + 162+9.4+9.2+7.0)*1f}
cp2   p2   0 {kload*(127.2 + 9.6+7.2+48       + 60 + 254)*1f}
cp2b  p2b  0 {kload*(215.2 + 9.6+7.2+48       + 60 + 280)*1f}
cp1e  p1e  0 {kload*(16  + 12                 + 60 + 4.7)*1f}
cp1eb p1eb 0 {kload*(34  + 12                 + 60 + 5.3)*1f}
cp2e  p2e  0 {kload*(22  + 12                 + 60 + 4.0)*1f}
cp2eb p2eb 0 {kload*(45  + 12                 + 60 + 6.4)*1f}
cpl   pl   0 {kload*(69  + 36+15*1.8          + 12)*1f}
cpq   pq   0 {kload*(39+27                    + 36)*1f}
cpqb  pqb  0 {kload*(57                       + 36)*1f}
cpd   pd   0 {kload*(50                       + 12)*1f}
* integ1's couplings between clock lines (integ1_wires.sp)
cp1p1b   p1   p1b  {kload*151f}
cp1p2eb  p1   p2eb {kload*6.0f}
cp1bp2   p1b  p2   {kload*40f}
cp2p2b   p2   p2b  {kload*100f}
cp1ep1eb p1e  p1eb {kload*4.8f}
cp1ebp2e p1eb p2e  {kload*5.3f}
cp2ep2eb p2e  p2eb {kload*6.0f}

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
