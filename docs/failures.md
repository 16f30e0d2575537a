# Design failures

Each entry gives what failed, the run that showed it, its cause and its fix.

## 1. The DWA pointer jumped twice on its first clock in d_cosim

Seen in a d_cosim run of `rtl/dwa.sv` with three ones held: after reset the pointer went 0, 2, 6 within
half a nanosecond of one pd edge, where it must go to 3. The adc_bridge that turns pd into logic had
`in_low = 0.6` and `in_high = 1.2`, so a slow edge passed through the unknown state. Icarus takes both 0 to X
and X to 1 as rising edges. The bridges now use one threshold at vdd/2 (`benches/mod_dc.sp`).

## 2. The DWA's reset test saw unknown outputs

Seen in `tests/test_dwa.py` on its first run: `$isunknown` fired on the first code. The bench declared
`rst = 1` at time zero, which is no rising edge, so the asynchronous reset never acted. The bench now raises
reset after time zero, as a pad would.

## 3. The whole modulator overloaded right after reset

Seen in the first `mod_dc` runs at tt (a scratch copy of the bench, 3 reset cycles): from the first cycle
after reset the quantizer gave codes 0 and 15 for sums of a few hundred millivolts, and the loop ran into
the rails and stayed there. At time zero the CMFB node of each OTA, which has no DC path, starts near 0 V,
so the sinks are off and both OTAs' outputs sit at 1.7 V. The switched-capacitor CMFB needs about 8 cycles
to pull them down. Until then the comparators see OTA2's output at a common mode 0.8 V above the
ladder's, and a two-pair comparator's threshold scales with the ratio of the two pairs' overdrives, so
every threshold shrank by about 3.5. Reset is now held for 16 cycles, and the datasheet asks for that
after the supply and clock start. The quantizer alone, driven at 0.9 V common mode, gave every code of
a -0.72 to +0.74 V staircase right (scratch run).

## 4. The noise bench counted the OTA's output noise as input noise

Seen in `noise` at tt (85 C): 61.0 uVrms against 50, with 55.7 uVrms from the OTA. The bench referred the
output noise of the charge-transfer phase straight to the input. What integ1 keeps is the charge on Ci1,
and the virtual grounds move with the output, so the output noise overstates that charge by about
1/beta = 2. The bench now reads the noise across Ci1, (x1p - vgn) - (x1n - vgp), which with Ci1 = Cs is
the input-referred error: 33.9 uVrms at tt, of which 23.1 uVrms is the OTA's.

## 5. The capture window after pq was too short at ss_hot

Seen in `clkgen_timing` at ss_hot: 34.7 ns from pq rising to p1e falling, where OTA2 needs 40 ns to settle
to -E. The pl and pq delays were res_high_po into nfet gate capacitors, and these ran 26% long when hot:
the threshold falls, so the capacitor inverts earlier in the ramp, and R rises 6%. The delays now charge
pfet gate capacitors to vdd, which stay inverted up to the trip point and spread 0.94 to 1.17 over the
corners against 0.97 to 1.26, with R and W set again.

## 6. pq fell while Cc's switch still conducted

Seen in `clkgen_timing` once `order_ok` checked the falling edge of pq against p1 at 10% of the supply:
pq began to fall only 0.16 to 0.33 ns after p1 was below 10%. The path that gates pq with p1 was two
minimum inverters. Two long-L inverters in that path now give 0.43 to 0.73 ns.

## 7. The bias gave 26 uA at a crossing of corners

Seen in a plain ngspice run of `bias_start` with ss transistors, low R and C, -40 C and 1.7 V: 26.2 uA per
output and 63.5 uA in all, above the 24 uA and 60 uA budgets. The Vgs/R core supplied 70% of each output,
and its current rises when low R and high thresholds come together. The outputs now take half from each
core; the four sign-off corners and four crossings give 16.6 to 23.5 uA.

## 8. Scratch runs of the bias disagreed with signoff by 5%

Seen at tt: 18.3 uA in plain ngspice against 20.4 uA under `signoff sim`. Plain ngspice ran without the
kit's `set ngbehavior=hsa`, which changes how W and nf combine. Scratch folders now carry a `.spiceinit`
with that line.

## 9. The sampler bench read drift as distortion

Seen in the first `sampler_thd` runs: the floating top plates drifted by 10 to 50 uV between samples,
about -80 dB of the tone, and the figure changed with the time step. At the configuration's reltol of
1e-4 the charge on a floating node is not held well enough. The deck sets reltol to 1e-5; against 1e-6
with a 0.1 ns step the samples agree within 3 uV.

## 10. integ1 left X1 at 0.18 V after reset at ss_cold

Seen in `settle` at ss_cold: X1 was still 0.176 V when reset was released. The Ci1 reset switch, a 2 um
nfet, has only about 0.7 V of drive with both plates near vcm at ss_cold. It is now 8 um wide and leaves
20 mV; its leakage at ff_hot is 4.5 pA, about 0.4 uV a cycle on 2 pF.

## 11. The stored error scattered with the capture order of the plan

Seen in the first `qsum_weight` runs at tt: readback weights from 0.4 to 1. The summing node left OTA2's
virtual ground on p1e while Cc's bottom plate stayed on OTA2's output until p1, so for 1.4 ns OTA2 ran
open-loop, its output drifted by up to 0.18 V and Cc's charge followed. Cc's output switch now opens on
p1e and the summing node's switch on p1.

## 12. Cc's output switch put its channel charge on Cc

Seen in `qsum_weight`: the weight was 3.0% high at tt and 1.9% at ss_cold, against a 1% budget. The
transmission gate (wn = 4, wp = 8) left about half its channel charge on Cc, and that charge grows with
OTA2's output. It is now wn = 1, wp = 2 (still low-threshold devices: a standard pfet gave -22% at
ss_cold, as its threshold starves the gate near mid-rail). The weight is +0.56% at ss_cold and +0.88% at
ff_hot.

## 13. The comparator spent 0.60 pJ a decision

Seen in `comp_speed` at tt, against 0.5 pJ. Each comparator had its own four-inverter delay chain, an
oversized latch, SR latch and tail, and the bench loaded the unused output. The non-overlap of the gate
switches and the tail is now self-timed (the tail waits for the switches to open), the latch and SR
latch are smaller, and the unused output carries its wire only: 0.451 pJ at tt. Shrinking the input
devices to 8 um2 at the same time raised the offset sigma to 2.78 mV, so they stay at 12 um2 (2.28 mV).

## 14. The benches' logs carried no run time

Seen in the logs of the first whole CI run: no bench printed its run time. In ngspice 45
`rusage totaltime` prints nothing; `rusage time` prints the total analysis time, and every bench now ends
with it.

## 15. OTA2 lost its margin once the comparators floated their gates

Seen in `ota2_ac` at ss_cold once the bench took its phase-1 network from qsum and the quantizer
themselves: 52.7 deg after pq at Y = 0 and 65.3 deg at Y = +-0.3 V, against 60. The old bench held
1.2 pF of comparator load through the whole phase and read 82.5 deg. From pl on the comparators isolate
their gates and OTA2's crossover rises from 37 to 79 MHz. A 0.2 pF capacitor across OTA2's outputs
halved that crossover (39.6 MHz) but raised the margin at Y = 0 only to 53.8 deg and took 1.5 deg
before pl, so it was not kept. The margin at Y = 0 lies 10 to 14 deg under the margins at +-0.3 V in
both phase-1 states, while tt shows no such dip (78.4 and 77.7 deg before pl, 71.6 and 70.7 deg after
pq). The cause is open; one not yet checked is the bench's .op solving the middle comparator and its SR
latch at their balance point, where Y = 0 puts them exactly.

## 16. The weight fit could not tell a capture error that follows the level

Seen in reading `qsum_weight`: its six stored errors and their levels were correlated, so a capture
error of 0.15% of the level read as a 1% weight error. The bench now stores every code with both signs
of E, each cycle reading the one before, and fits the weight, a term in the level and the weight of U
apart. At tt the level term is -0.012 mV at full scale and the weight +0.69%, with a 25 uV residual.

## 17. pl fell with p1e

Seen in reading `clkgen`: pl and p1e were both cut from e1, so the comparators reconnected their gates,
with charge that depends on the decision, onto OTA2's output while Cc's switch could still conduct.
pl is now gated by l1 and falls with p1; `clkgen_timing` checks that pl starts to fall (90%) only
after p1e is below 10%, which the old gate missed (-0.07 ns at tt, order_ok 0) and the new one keeps by 1.05 ns
(ff_hot) to 1.72 ns (ss_cold). At tt the old order left no level term that `qsum_weight` could
measure (-0.017 mV with it, -0.012 mV without). Whether it caused the residual seen at ss_cold has
not been run.
