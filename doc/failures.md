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

## 15. The first integrator stepped by millivolts as phase 1 began

Seen in a 24-cycle scratch copy of `mod_dc` at tt (commit ab7b2cb): OTA1's held output changed by
-3.5 mV on average, 2.4 mV rms, within the first nanoseconds of phase 1, where the charge on Ci1 must
not move at all. The switch from the top plates to OTA1's virtual grounds ran on p2, and the reference
switches that it must outlast are gated from the same p2 through one NAND or NOR. With the modulator's
load on p2 the two turned off together, and the reference switches' channel charge, which depends on
how many units take vrefp, reached Ci1 through the still-conducting top-plate switch. The top-plate
switches now run on p2e and p2eb, so they open 1.4 ns before the bottom plates float. The same scratch
run then gives -13 uV on average and 29 uV rms. The first `integ1_transfer` runs (integ1 alone, with
clkgen's budgeted loads on the clock lines) did not reproduce the race and read about 60 uV rms before
and after, so the whole-modulator figure now has its own row (`integ1_phase1_step` in `mod_dc`).

## 16. The first integrator's untrimmed offset left no room in the DC budget

Seen in `integ1_offset` with 40 mismatch samples at tt: an input-referred offset sigma of 1.78 mV, where
`mod_dc`'s 0.27 %FS at tt leaves 4.4 mV of the 1 %FS limit for three sigma (1.45 mV). Doubling the input
pair's area gave 1.32 mV and doubling the folding sources' length left 1.75 mV (scratch runs of the same
40 samples), so the input pair carries most of it. The pair is now three times its old width at
L = 0.5 um (72 um2 each): 1.13 mV, with settling at ss_cold 78.3 ns and noise at ff_hot 35.8 uVrms.

## 17. The loop limit-cycles for about 110 cycles after an overload

Seen in `overload` at tt (commit 6a16305, 30 cycles at +1.2 of full scale, then half scale): with the
overload removed, X2 stays at the rail and the loop swings X1 by about 0.9 V and Y by up to 1.77 V for
a hundred cycles. It settles near cycle 160 of the run, about 113 cycles after the step, where the
limit is 50. The first reading of the bench, 48 cycles, was false: its final 100 cycles still held
the swing, so the range it judged against was the swing itself. The bench now counts a run whose last
100 cycles overload the quantizer as not recovered (its length after the step, 149 cycles). Not mended
yet: the OTAs clip at the rails with no overload detection, so both integrators wind up. A clamp of
X2, or an integrator reset when the quantizer's outer comparators fire for several cycles, is the fix
to try first.
## 18. Long pfet fingers broke the latch-up rule in integ1's layout

Seen in the first Magic DRC of the whole drawn integ1: LU.3 (p-diffusion within 15 um of an n-tap)
failed on the top-plate switches' pfets (16 um, one finger) and on OTA1's cascodes (15 um fingers),
whose body tap runs only under the diffusion. `layout/integ1.py` now splits a finger over 14 um in two.

## 19. The extracted integ1 settled 11 ns slower: split fingers changed the model bin

Seen in `settle` on the first extracted integ1 at ss_cold: 90.3 ns against 79.1 ns on the schematic, with
X1's common mode at 0.84 V in place of 0.95 V. The first layout split every finger over 7.5 um (for LU.3),
so OTA1's folding sources went from 13 um to 6.5 um fingers, which the kit models in another width bin:
the sources' current moved, the sinks' gate had to follow, and the SC CMFB, which fixes only the
difference between the output CM and the sinks' gate, let the output CM fall by 100 mV. Removing the
coupling to the CMFB node from the extracted netlist (a scratch run) changed nothing, which ruled out
the wiring. Fingers are now split only over 14 um, into parts over 7 um, and one-finger pairs are no
longer halved: `settle` at ss_cold reads 83.8 ns with the CM at 0.92 V (extracted, before the stretched
phase 2 of the settle bench).

## 20. The first integ1 layout loaded its virtual grounds with 0.48 pF

Seen in the first C-only extraction of integ1: 477 fF on vgp and 405 fF on tp, and 380 fF between
inp and p1. Every row of the capacitor array carried all four top-plate tracks, the trunks of vgp and
vgn ran side by side, the input and clock tracks of every unit row were neighbours, and every track ran
on to trunks right of the widest row. Each array row now carries only its own side's two top-plate nets
(which meet in phase 2), the virtual grounds and top plates keep empty tracks beside them, clocks are
grouped apart from analog tracks, and the trunks sit left of the rows: 168 fF on vgp, 152 fF on tp and
21 fF between inp and p1.

## 21. Contacts 5 nm too narrow or too close

Seen in the kit's DRC of integ1 after the pairs were drawn: mcons 0.165 um wide and licons 0.165 um
apart. Finger widths such as 16/3 um and centred contact rows put centres half a grid step off, and
each edge was snapped alone. Contact centres and the start of each row are now snapped to the 5 nm
grid first.
## 22. The comparators remembered X2 and their last decision

Seen in the first `quant_thresh` runs at tt (all fifteen comparators on the ladder, X2 at +-0.6 V in
the phase before each test, no mismatch): the thresholds moved by 41 mV at k = 8 and 65 mV at k = 1
and 15 between the two X2 values, and the outer ones sat 31 mV out on average (a scratch run of one
comparator on the same drive gave the same). The gates did follow Y: a probe showed them within
0.1 mV of OTA2's output 15 ns after p1. The memory was in p and q, which were reset only through
XM5 and XM6 and crept towards vdd - Vth in subthreshold from where X2 and the last decision had left
them, since the input devices kept drawing on them through the floating tail. A pfet now equalises
p and q while en is low: 0.5 mV of memory at most over the fifteen thresholds at tt.

## 23. The fifteen sampling switches kicked OTA2's output

Seen in `quant_thresh` at tt once the memory was gone: every threshold moved inwards in proportion
to its level, 0.5 mV per step of the ladder and beyond 3.75 mV at k = 1, 14 and 15. One comparator
on the same drive gave 1.3 mV outwards, and the outer error fell from 4.8 to 0.9 mV when OTA2's
source resistance was cut from 2.6 kOhm to 100 Ohm (scratch runs, k = 1). As the gate switches open,
their channel charge grows with the signal, and fifteen of them land on OTA2's output against two on
each ladder tap. A minimum standard pfet in place of the lvt pfet gave -1.2 mV at k = 1 (scratch),
but see the next entry; the nfet's and the pfet's charges push opposite ways, and an lvt nfet of
0.84 um beside the lvt pfet balances them: +0.8 mV at tt and ff_hot, -1.1 mV at ss_cold (scratch).

## 24. The offset bench read the references during the gates' kick

Seen in the first 40-sample `comp_offset` run of the bisection: sample 2 at tt failed because a
higher d had been decided high and a lower one low, 1.1 mV apart. The post script read d at the
middle of pl's rising edge, where the sampling switches' charge moves the references through their
3.75 kOhm by up to 1.5 mV. Both post scripts now read their inputs 1 ns before pl rises.

## 25. The smaller gate switches could not follow Y at ss_cold

Seen in `quant_thresh` at ss_cold with the minimum standard pfet of entry 16: thresholds moved by more
than 7.5 mV between X2 = +0.6 and -0.6 V. A probe of one comparator showed the gate 11 mV from Y
when pl rose, 30 ns after p1: near mid-rail at -40 C neither a minimum lvt nfet nor a standard pfet
has much overdrive, so the gate, with about 130 fF on it, settled with a time constant near 12 ns.
The gate switches are now an lvt nfet of 0.84 um and the lvt pfet (0.84/0.35): 0.1-0.3 mV of
memory at ss_cold in the scratch runs, with the kick on Y balanced as in entry 16.

## 26. OTA2 lost its margin once the comparators floated their gates

Seen in `ota2_ac` at ss_cold once the bench took its phase-1 network from qsum and the quantizer
themselves: 52.7 deg after pq at Y = 0 and 65.3 deg at Y = +-0.3 V, against 60. The old bench held
1.2 pF of comparator load through the whole phase and read 82.5 deg. From pl on the comparators isolate
their gates and OTA2's crossover rises from 37 to 79 MHz. A 0.2 pF capacitor across OTA2's outputs
halved that crossover (39.6 MHz) but raised the margin at Y = 0 only to 53.8 deg and took 1.5 deg
before pl, so it was not kept. The margin at Y = 0 lies 10 to 14 deg under the margins at +-0.3 V in
both phase-1 states, while tt shows no such dip (78.4 and 77.7 deg before pl, 71.6 and 70.7 deg after
pq). The cause is open; one not yet checked is the bench's .op solving the middle comparator and its SR
latch at their balance point, where Y = 0 puts them exactly.

## 27. The weight fit could not tell a capture error that follows the level

Seen in reading `qsum_weight`: its six stored errors and their levels were correlated, so a capture
error of 0.15% of the level read as a 1% weight error. The bench now stores every code with both signs
of E, each cycle reading the one before, and fits the weight, a term in the level and the weight of U
apart. At tt the level term is -0.012 mV at full scale and the weight +0.69%, with a 25 uV residual.

## 28. pl fell with p1e

Seen in reading `clkgen`: pl and p1e were both cut from e1, so the comparators reconnected their gates,
with charge that depends on the decision, onto OTA2's output while Cc's switch could still conduct.
pl is now gated by l1 and falls with p1; `clkgen_timing` checks that pl starts to fall (90%) only
after p1e is below 10%, which the old gate missed (-0.07 ns at tt, order_ok 0) and the new one keeps by 1.05 ns
(ff_hot) to 1.72 ns (ss_cold). At tt the old order left no level term that `qsum_weight` could
measure (-0.017 mV with it, -0.012 mV without). Whether it caused the residual seen at ss_cold has
not been run.

## 29. The first integrator's transfer error grew with its wire loads

Seen in the CI run of commit 983dab3: `integ1_transfer` left 37.4 uV rms and 138 uV worst at tt after
its linear terms, and 46.1 uV rms and 183 uV worst at ff_hot, against 25 and 50 uV. The same bench before
`integ1_wires` joined its fixture, and before OTA1's input pair was tripled, gave 2.2 to 19.1 uV rms and
6 to 42 uV worst at the four corners. The whole modulator's phase-1 step in the same CI run stays
small (`mod_dc`: 1.9 uV rms at ss_cold to 24.8 uV at ff_hot), so the error is in the bench's own
pattern, which swings U by up to 1.4 V from cycle to cycle, or in the couplings that the wire loads add
between the top plates and the virtual grounds. The cause has not been separated yet; both rows are
listed.

## 30. The stored error, not the integrators, held the loop after an overload

Second attempt at entry 17's row (`overload_recovery`). A behavioural loop of the
architecture's equations (scratch, OTA swings clipped at X1 0.7 to 1.2 V and Y 1.2 to 1.77 V) never
recovered with X1 clipped at 0.9 V, as on transistors. With the quantizer stuck at one end, the stored
error fed back with weight -1 integrates, E[n] = E[n-1] + V - U - X1 - b2 X2, and holds Y at OTA2's
rail: clearing X1 and X2 alone after runs of outer codes left 8 to 108 of 576 overload cases
unrecovered. Clamps were tried in the model only: hard clamps of X1 at 0.3 to 0.5 V did recover,
but a diode pair does not clamp there (scratch .op at tt: an lvt nfet pair passes 1 uA at 0.65 V and
24 uA at 1.0 V, where OTA1 sources about 40 uA), and a Y clamp just beyond 0.64 V would load Y at
0.65 V with about 1 uA, some 3 mV through OTA2's estimated closed-loop output resistance (1/(gm beta),
2.8 kOhm); neither was built. Kept:
`rtl/ovld.sv` counts decisions on comparator 15 high or comparator 1 low, and after four in a row
raises orst for one cycle, which clears Ci1 and Ci2 through their reset switches and, in phase 2,
Cc through a new switch pair in `qsum` (E = 0). The behavioural loop at -5 and -4.6 dBFS gives at most
one such decision in a row (two with the outer thresholds 40 mV off) and never fires in 48 runs of
8192 cycles. `overload` at tt (commit d5136fd): 21 cycles (limit 50), the loop inside its
no-overload range from 3 cycles after the step, with one reset after it and 7 in all; the rest of
the 21 is the settled loop's own pattern against its final 100-cycle range, which in the
behavioural loop alone reads up to 49 cycles with no overload at all (quarter scale, outer
thresholds 25 to 31 mV off). `mod_dc` at tt on the same commit: 0.133 %FS, 1.27 mW, no reset fired, DWA
matched in every cycle (`doc/overload_tt.png`).

## 31. The transfer bench counted OTA1's common-mode start-up as transfer error

Seen in `integ1_transfer` (entry 29; 37.4 uV rms, 138 uV worst at tt, CI run of 983dab3, and again on
cb45ed7). Cause, from scratch copies of the tt deck on cb45ed7: the bench counted from the first cycle
after reset, while OTA1's output common mode still settled from the CMFB's initial condition (94 mV high,
about ten cycles) and its input common mode from what reset leaves on the virtual grounds (about 20 mV low,
about two thirds of it left each cycle). The p/n asymmetry of the top-plate and virtual-ground wire loads
(`integ1_wires`: Ctpg 30 against Ctng 21 fF, Cvgp 122 against Cvgn 113 fF) turns that drift into a
differential error. Wire groups left out one at a time (rms/worst uV, tt): output loads 37.0/134, input
and reference loads 36.7/134, top-plate and virtual-ground loads 15.6/35.4, all 14.7/33.4; the same
wiring made symmetric p/n 9.0/21.8. X1 moves 1-2 uV over the last 10 ns of phase 2 at every code and
level, so it is not incomplete settling. In operation the modulator leaves reset once; `mod_dc` counts only after 10 cycles.
Attempts: (1) reset the virtual grounds to vcm as well (two nfet_01v8_lvt w=2 on rst): 16.4/58.2 at tt,
not kept, as the output common mode still settles after reset and drags the virtual grounds through
Ci1. (2) The bench counts from cycle 16 after a warm-up that replays the pattern's last pairs (X1 stays
in its counted range), prints both common-mode drifts over the counted cycles, and a row
(`integ1_transfer_settled`, at most 1 mV) fails it if they have not settled; kept. Figures (commit of
this entry): tt 8.38/16.82, ss_cold 0.77/1.71, ss_hot 4.17/7.21, ff_hot 2.28/8.57, input common-mode
drift at most 0.21 mV.
The wiring asymmetry stays in the drawn integ1; symmetric top-plate and virtual-ground tracks would
remove that conversion of common mode into a differential error. Not separated by a run: the tripled input pair and the clock-line loads.

## 32. OTA2's dip at Y = 0 was Cc's output switch at mid-rail

Seen in `ota2_ac` (entry 26): at ss_cold 52.6 deg after pq and 63.4 deg before pl at Y = 0, against
65.3 and 73.2 deg at Y = +-0.3 V; 42.7 deg after pq at ss transistors, low R and C, -40 C. Not the
bench's .op: a scratch copy of the bench at ss_cold (cb45ed7) read the margin after pq as 52.57, 52.58,
52.59, 52.83, 55.5, 60.9 and 65.3 deg at Y = 0, 2, 10, 30, 100, 200 and 300 mV, with the middle
comparator's latch at balance at 2 mV and decided at 10 mV; before pl the Cdq switches are off, so the
latches' state cannot act. What follows Y is qsum's Cc output switch (tg wn=1 wp=2 on p1e): 10.6 kOhm
a side at Y = 0, where both outputs sit at 0.877 V, against 6.9 and 3.3 kOhm at +-0.3 V. With Cc in
series with the summing node (about 0.32 pF) it lags the feedback near crossover; with that switch at
wn=4 wp=8 (scratch only) the dip was gone (75.9 deg after pq, 88.3 before pl at Y = 0). After pq Y is
-E, within 40 mV of zero, so Y = 0 is the case in operation and the bench stays. The 0.2 pF across the
outputs lowered both the crossover and this pole, hence its 1.2 deg. At the crossing the low poly
raises the bias and gm, and crossover after pq rose from 69 to 103 MHz.
Second attempt, not kept: 2 x 8 kOhm res_high_po and 0.25 pF in series across OTA2's outputs (a1675f1).
Worst margins 73.4 deg at ss_cold, 68.0 at the crossing, 87.1 at tt, 82.9 at ss_hot, 89.7 at ff_hot, but
crossover before pl fell from 36.2 to 29.6 MHz at ss_cold and Y settled too slowly: `phase1_timing` read
4.0 mV at the latch at ss_cold and 4.2 mV at ss_hot (limit 3; 1.60 mV at tt, and `qsum_weight` +0.73%).
Third attempt, kept: 2 x 10 kOhm and 0.146 pF (64a0d67; between the 0.1 and 0.2 pF points of a scratch
sweep over 8-36 kOhm and 0.1-0.35 pF): 68.8 deg at ss_cold, 60.0 deg at the crossing (after pq, Y = 0), and
0.66 mV at the latch at ss_cold (scratch copy of the bench with this network), 0.74 at ss_hot and 1.01
at tt (`phase1_timing`, 64a0d67). qsum's switch keeps wn=1 for its charge on Cc; a wider one (wn=4 wp=8
above) is the other way to margin.

## 33. OTA2's output common mode sat 11 to 23 mV under the ladder's

Seen in a scratch copy of `phase1_timing` (commit 0370a36, tt): at pl Y's common mode was 14.7 mV under
(vrefp + vrefn)/2 by cycle 15 and still falling, while cmfb - vbn stayed at -14.0 mV in every cycle.
The two-pair comparators read such an offset as a scale error: scratch copies of `quant_thresh`
(thresholds 1, 15 and 8 only, bisection from 8 mV to 0.5 mV, tt) moved thresholds 1 and 15 by 2.0 to
2.4 mV for each mV at +-2 and +-5 mV (0.58 and -0.32 mV at zero; +5 mV: +11.34 and -11.09), and the
middle one by none; the new row `y_common_mode` allows 1 mV. Cause: the switched-capacitor CMFB is
proportional, so the output settles at vcm + (cmfb - vbn), and the core's mirrors work at other drain
voltages than their diodes (XMtop at 0.28 V against 1.2 V), so the sinks need a gate 14.2 (tt), 19.6
(ss_cold), 22.9 (ss_hot) and 11.4 mV (ff_hot) under vbn (.op with an ideal common-mode loop). Charge
injection gave under 1 mV. Fix: the refresh sets take vbr from a quarter-scale replica of one output
branch, built on copies of the core's bias branches, its cascoded drain on its sink's gate.
Attempts (ideal-loop .op, cmfb - vbr over the four corners): half-width bias copies and a 1/6 replica,
+21.6 to +58.6 mV, as narrower devices land in other model bins (not kept); full bias copies, 1/6
replica, -5.6 to -10.9 mV (not kept); 1/4 replica with one 6 um sink finger, +1.7 to +3.6 mV; its
cascode at 4.5 um, no better; tail 7.3 um, -0.04 to -2.1 mV; tail 7.35 um kept. `phase1_timing`
(commit 6cce4d4, worst of cycles 20-23, 1 ns before pl): 0.05 mV at tt, 0.72 ss_cold, 1.10 ss_hot
(missed), 0.57 ff_hot, each steady to 0.013 mV; latch error 2.40, 1.39, 2.14, 2.96 mV, all at
cycle 5, against 1.59 mV at tt before; `ota2_ac` at tt 71.3 dB, 70.6 deg, CM 91.3 deg. Open: ss_hot,
the replica's bin steps, and mismatch of the replica, which no bench draws yet.

## 34. Y's common mode missed 1 mV at ss_hot: the replica's odd fingers, then the switches' charge

Seen in `phase1_timing` (256f7d2): 1.10 mV at ss_hot against the 1 mV of `y_common_mode`. An ideal-loop
.op (256f7d2; scratch deck: the core under an ideal common-mode loop, inputs at vcm, the CMFB's replica
beside it) read cmfb - vbr +0.53 (tt), +0.31 (ss_cold), -1.16 (ss_hot), +0.87 mV (ff_hot) and +0.41 to
+0.87 mV at the four crossings of benches/sweeps.toml. Cause, first part: three devices of the 1/4
replica are not whole fingers of the core's (tail one 7.35 um finger against 6, input 15 um against 10,
nfet cascode 3.5 um against 7), and nfet_01v8 has a bin edge at 7 um, so their ratio to the core moves
over corners. A 1/2 replica cannot mend it: one input's share of XMtail is 5 of its 6 um fingers, so half
a side needs 2.5. Attempts (same .op, all eight corners), the rest of the 1/2 replica in whole fingers:
tail 3 x 5 um, -5.8 to -2.5 mV; tail 2 x 7.5 um, +2.6 to +3.9 mV (not kept). The least replica in whole
fingers is one whole side (tail 5, nfet cascode 2 fingers): -0.20 to +0.02 mV over all eight (9041a7e).
`phase1_timing` with it (9041a7e): -0.49 mV at tt, +0.27 ss_cold, -0.026 ss_hot, -1.19 ff_hot (missed;
the figure read 0.04, 0.72, 1.10, 0.54 before). Cause, second part: a scratch copy of the bench at ff_hot
read Y's common mode -1.25 mV through phase 1 of cycle 23 while cmfb - vbr was 0.007 mV; the transient
adds -0.42 (tt), +0.44 (ss_cold), +0.17 (ss_hot) and -1.21 mV (ff_hot) to the .op's figure, most at
ff_hot and 1.9 V. By charge balance, each refresh set brings its switches' charge q into cmfb every half
period, so in steady state the output common mode sits at vcm + (cmfb - vbr) - q/Ca, whatever Cf and the
sinks' gates. Fix: the whole-side replica, and Ca and Cb 35 -> 70 fF (a7b4e0e). `phase1_timing`
(a7b4e0e): Y's common mode -0.67 mV at ff_hot, -0.12 ss_hot, -0.25 tt, +0.15 ss_cold; latch error 0.56,
0.66, 0.87, 0.42 mV; decision to pq 5.54, 6.94, 5.69, 5.38 ns. The transient's part fell to -0.18, +0.32,
+0.08 and -0.69 mV. At two crossings (benches/sweeps.toml, a7b4e0e): -0.40 mV at x_ff_highrc_hot, +0.25
at x_ss_lowrc_cold; latch error 1.20 and 1.12 mV, decision to pq 8.59 and 2.29 ns. `ota2_ac` (a7b4e0e):
71.3 dB, 83.0 deg, CM 90.8 deg, op_dev 0.71 mV at tt; 71.7 dB, 69.1 deg, CM 85.9 deg at ss_cold (9041a7e,
35 fF: 71.3 dB, 82.9 deg, CM 91.4 deg at tt). Cost: the replica draws 183 uA at tt against 66 uA (.op),
which puts OTA2 at 521 uA against its 450 uA budget and the modulator near 1.48 mW against 2.0 (estimated
from the .op; `mod_dc` not run). Not run: the other two crossings in transient, `ota2_ac` at ss_hot and
ff_hot, `settle`, `noise`, `mod_dc`. Open: the budget; sharing the core's bias nets would save the
copies' 30 uA but changes ota2_core's pins, which `ota2_ac` instantiates; ff_hot keeps 0.33 mV to the
row; mismatch of the replica and of the refresh switches, which no bench draws.

## 35. The loop overloaded once in the final 100 cycles of the recovery run (found: entry 36)

Seen in the CI run of a8d0e63: `overload` at tt gave 149 cycles, the post script's figure for a run
whose final 100 cycles still overload the quantizer. The overload reset last fired at cycle 49, two
cycles after the input returned to half scale, and X1, X2 and Y then kept their usual swings (Y 0.05
to 0.61 V at pl) until cycles 183 to 185, where X1 and X2 swung to -0.19 and -0.22 V and then +0.23
and +0.21 V and Y reached 0.694 V, beyond the 0.64 V no-overload range (the outermost level plus half
a step). The CI run of 256f7d2 met the row; between the two, OTA2's CMFB replica became one whole side
and its refresh capacitors 70 fF (failures.md 34), and the benches' max steps changed (the overload
deck's did not). Cause: not found. A half-scale DC input leaves the quantizer a small margin by
design (the no-overload row of the specification is judged by the model of the next issue), so a
rare excursion may have been there before and fallen outside the final window. `overload` at tt on
9041a7e (the whole-side replica with the 35 fF refresh capacitors; signoff sim) recovered in 3 cycles,
its final 100 cycles peaking at 0.613 V, so the 70 fF refresh capacitors, which load OTA2's output
through the CMFB in phase 1, or the changed code sequence that any change brings, made the
difference; which of the two is not found yet. Also in that CI run: `mod_dc` gave 1.598 mW at tt, against the 1.48 mW that
entry 34 estimated from the .op (power row 2.0 mW).
Found later (entry 36): about one decision in a hundred of the whole-modulator benches was
wrong for numerical reasons; with the decisions resolved, `overload` at tt recovers in 37 cycles.

## 36. One quantizer decision in a hundred was the simulator's, not the circuit's

Seen while looking for the cause of entry 35: in the rows of `overload` from the CI run of a8d0e63,
the codes read back from X1's steps were one level off the nearest level to Y in 23 of 143 cycles
after the overload; a 60-cycle copy of `mod_dc` at tt (4a10a81) with the comparators' gates saved gave
9 of 900 decisions against the Y they held, by up to 36 mV (cycle 54: Y 36 mV above threshold 14,
comparator 14 read 0). Cause: the whole-modulator decks (1 ns
max step, reltol 1e-3, trtol 7) took one 1 ns step across the rise of pl in every cycle, from before pl
to after the comparators' tails had turned on, so the sampling switches' opening, the tail's pull on
the floating gates and the start of regeneration were not resolved. The circuit was not at fault. The
same copy with a 0.25 ns max step throughout gave 0 misses (2.8 times the time points), with reltol
1e-4 one miss at 0.09 mV (2.5 times), with trtol 1 two at up to 1.4 mV (2.2 times). Fix: breakpoints
every 0.5 ns from 24 to 44 ns after clk rises, where pl rises at every corner and crossing, in
benches/modulator_fixture.sp: one miss at 0.26 mV, 72 ps steps across pl, 1.6 times the time points.
`mod_dc` now reads Y 1 ns before pl and prints its decisions' misses; the row `quant_decisions`
judges the worst against the 3 mV threshold budget at every corner. The guarded `mod_dc` at tt
(signoff sim, db2b3ef) then gave 3 misses, worst 0.15 mV, but its DWA check found two cycles whose
selection lacked one element against the reference DWA fed the same codes (sel from d_cosim, and
the DAC with it): with finer steps the comparators' outputs reached d_cosim one by one, a few
hundred ps apart, and one change did not come through to the selection; why inside d_cosim is not
established. Fix: the fixture samples the fifteen decisions with XSPICE flip-flops 55 ns after clk
rises (after pq, so after every decision, and 40 ns before phase 2, where integ1 first uses sel)
and hands them to the DWA at one instant. `mod_dc` at tt (signoff sim, working tree on 0c6764d):
1 miss at 0.4 mV, mean error 0.0667 %FS, and no differing selection except the last counted cycle's,
whose sampled selection fell after the run's end; the run now ends 0.75 cycle later, and the post
script refuses to compare a selection beyond the run. `overload` at tt with both changes: 37 cycles
(limit 50), Y's final peak 0.500 V (signoff sim, same tree); with the guard alone 37 cycles, 0.517 V.

## 37. The quantizer's outer thresholds sit 4 mV in at ff, 85 C, 1.7 V (open)

Seen in `quant_thresh` at the crossings x_ff_lowrc_hot_lowv and x_ff_highrc_hot_lowv (`signoff sim
benches/sweeps.toml`, 4a10a81): thresholds 1-3 and 13-15 beyond the bisection's 3.5 mV reach, inwards
(4.17 mV at k = 1 in a scratch copy with a longer bisection), against 1.42 mV at ff_hot, the same
corner at 1.9 V. Cause: the gate switches' kick, whose nfet/pfet balance entry 23 set at 1.8 V, moves
with the supply. Probes of comparator 1 at its threshold showed the four gates within 0.1 mV of Y and
the taps before pl; as the switches opened, the bench's model of OTA2's output (2.6 kOhm, no
capacitance, fifteen switches behind it) kicked by -40 mV on its low side and +200 mV on its high side,
the taps by -13 and +47 mV, and the input gates' difference came out 5.7 mV larger than the
references' (4.8 mV at 1.9 V). Tracking and the ladder's common mode took no part. Attempts (scratch
copies, k = 1 at x_ff_lowrc_hot_lowv): slower switch edges +4.80 mV (worse); the switches' lvt pfet
at 0.42 um -1.58 mV, at 0.6 um +0.42 mV (-2.21 at ss_cold), at 0.7 um +1.92 mV. With 0.7 um (branch
h_qx, 8f4b543, signoff sim) `quant_thresh` met at all four corners and all four crossings (static
2.18 mV worst, at x_ff_lowrc_hot_lowv; memory 0.91 mV), `comp_offset` 2.46 mV at ss_cold and 2.62 at
ff_hot, `comp_speed` 3.71 ns at ss_cold and 0.455 pJ at tt, `ota2_ac` 83.2 deg at tt; but
`phase1_timing` at x_ss_lowrc_cold gave 1.18 ns from the last decision to pq against its 2 ns row
(2.29 ns on 4a10a81): the shifted thresholds changed the loop's codes, and in cycle 11 Y landed 0.66 mV
from comparator 8's threshold, where it had been 9.6 mV away, so that decision took longer. Not
merged: the balance is set against the bench's model of OTA2's output, which has no capacitance and so
kicks more than OTA2 in its phase-1 network does, and the change would move the phase-1 margin at the
slow crossing below its row. Open: drive `quant_thresh` from OTA2's phase-1 output impedance, then set
the balance; the decision-to-pq margin for a decision of under 1 mV at ss, low R and C, -40 C.

## 38. The comparator's energy missed 0.5 pJ once its wiring was estimated

Seen in `comp_speed` at tt with the comparator's estimated wire loads (`blocks/comparator_wires.sp`,
5b784ad; signoff sim beside a checkout of c026207): 0.529 pJ a decision against the 0.5 pJ of
`comp_energy`, 0.458 pJ without them. The 1 mV decision took 3.64 ns at tt (3.30 before) and 4.13 ns at
ss_cold (3.70 before), against 10 ns. Cause: about 22 fF of estimated wiring on nodes that swing the
whole supply at each decision, 22 fF x (1.8 V)^2 = 0.071 pJ, the whole rise: en 3.6 fF, sw and swb 3.0
fF each, xa, xb, p, q and the tail 1.8 fF each, the inverters', the SR latch's and the buffers' outputs
1.2 fF each, the clock gates' inner nodes 0.6 fF each. Fifteen comparators at 0.53 pJ and 5.12 MS/s
draw 41 uW against 35 uW at 0.458 pJ; the power row (2.0 mW at tt) read 1.60 mW in the CI run of
87b9778. Where it went (a scratch copy of `comp_speed` with a source for each group of pfets, tt,
3115a3d): clock sequencer 0.135 pJ; reset pfets 0.225 (xa, xb, p, q, the tail and the input devices'
channels: 94 fC a reset through XM5 and XM6); latch pfets 0.041; inverters 0.052, SR latch 0.035,
output buffers 0.041. The inverters' share was crowbar current (0.018 pJ at ss_cold), through an
inverter that tripped inside the winner's dip (entry 43). Fix (012b3c0): minimum inverters that trip
under the dip, 0.471 pJ; the reset pfets at minimum (they recharge xa in a few ns of the 100 ns reset),
outn's buffer at half size (outn is open in the quantizer) and en's pfet driver at w=1, 6, 6 and 5 fJ;
the wire loads kept at their estimates. `comp_speed` (signoff sim, 012b3c0 against 3115a3d): 0.4525 pJ
at tt (0.529); 1 mV decided in 2.89/3.00 ns at tt (2.87/3.64), 3.73/3.89 at ss_cold (3.94/4.13),
3.22/3.37 at ss_hot (3.13/3.92), 2.63/2.72 at ff_hot (2.45/3.28).

## 39. OTA2's margin and the last decision's lead on pq at ss, low R and C, -40 C, with wire loads (open)

Seen at the crossing x_ss_lowrc_cold (signoff sim of benches/sweeps.toml on 5b784ad, beside a checkout of
c026207): `ota2_ac`'s worst phase margin 58.75 deg against 60 (60.76 before); a scratch copy without
OTA2's own wire loads read 59.35 deg, so OTA2's inner nets take 0.6 deg and the loads on its outputs
and inputs the rest. `phase1_timing`: 1.20 ns from the last decision to pq against 2 (2.29 before).
The loads moved the loop's codes (X2 before cycle 4 read 268 mV against 281): in cycle 7 Y sat 3.6 mV
below comparator 8's threshold at pl, where base came no nearer than 5 mV, and that decision ended
4.99 ns after pl (3.97 ns worst before); a scratch copy without the comparators' own wire loads gave
1.74 ns with Y at -3.9 mV, so they cost 0.53 ns of it (`comp_speed` at ss_cold: 3.70 -> 4.13 ns).
At ss_cold both hold: 67.02 deg (69.05 before), decision to pq 4.48 ns (5.38), latch error 0.43 mV
(0.42). As in entry 37, the row asks for a decision of 1 mV, which base met only because Y did not
land that near a threshold. With the comparator of entry 43 (012b3c0, signoff sim of benches/sweeps.toml
beside 3115a3d): decision to pq 1.61 ns (1.20), the last decision 4.58 ns after pl (4.99), latch error
1.01 mV (1.07); at ss_cold 5.04 ns (4.48) and 0.49 mV (0.43). Open: still under 2 ns at the crossing.
Fix of the margin (commit f6f51af, entry 46): OTA2's pfet cascodes at L = 0.35 um (w = 42, the same W/L)
and its lead network at 2 x 12.4 kOhm (l = 25) with the same 0.146 pF. The cascodes' Cgs is most of the
folding nodes' capacitance, whose pole is the loop's second: an ideal -100 fF on each folding node gave
+1.65 deg at the worst point (state 2, Y = 0) and the shorter cascodes +1.67 deg (scratch probes of
`ota2_ac` there on ba5c2d9), for about 3.2 dB of DC gain. More R takes the lead capacitor off the
outputs near crossover, so crossover and lead both rise, up to about 30 kOhm. `ota2_ac` (signoff sim of
benches/sweeps.toml, f6f51af's netlist): worst margin 61.15 deg at x_ss_lowrc_cold (58.75 on ba5c2d9),
68.97 deg at ss_cold, 79.33 at ss_hot, 84.25 at tt, 87.01 at ff_hot, 84.42 to 88.93 at the three fast
crossings; DC gain 65.33 dB at worst (x_ff_lowrc_hot_lowv; row 60), common-mode margin 86.93 deg, op_dev
1.21 mV and y_hold 0.38 mV at worst. `phase1_timing` (f6f51af's netlist, with the comparator of 3115a3d; ba5c2d9 in brackets): at
x_ss_lowrc_cold latch error 0.69 mV (1.07), decision to pq 1.47 ns (1.20, both with Y 6.2 and 3.6 mV
under comparator 8's threshold in cycle 7), Y's common mode 0.25 mV (0.26); at ss_cold 0.94 mV (0.43),
4.76 ns (4.48), 0.14 mV (0.15); at ss_hot 0.93 mV (0.37), 6.57 ns (6.57), 0.07 mV (0.05). The larger R C
(3.65 ns against 2.9) and the lower gain cost latch error at the slow corners, within the 3 mV row. The
decision to pq stays open (pending, crossings_analog): it is the comparator's time for a few mV at this
crossing, not OTA2's.

## 40. The first integrator's transfer error with its whole extraction as wire loads (open)

Seen in `integ1_transfer` at tt (signoff sim, f20055b with 5b784ad, beside a checkout of c026207): 172 uV
rms and 924 uV worst after the fit, against 25 and 50 (8.35 and 16.9 before); OTA1's input common mode
moved 1.88 mV over the counted cycles against the 1 mV of `integ1_transfer_settled` (0.16 before); the
fit's leak term +3214 ppm (-141 before), U gain -17651 ppm and V gain +20873 ppm (-12810, +12804).
Scratch copies of integ1_wires.sp without one group each: OTA1's CMFB nets (cmfb, vbn, the Cd and
refresh plates) 172 uV, drift 0.93 mV; the 30 bottom plates 171 uV, drift 1.86 mV; OTA1's core nets
172 uV, drift 2.16 mV. So the CMFB nets' loads cause the drift, and the transfer error comes from what
the file gives the nets it held before (virtual grounds, top plates, outputs, inputs, references,
clocks), now with every coupling of 4.5 fF or more between them: one candidate is the 4.7 fF from vgp
to x1p, feedback of the wrong sign worth about 0.24 % of Ci1, near the leak term. The drawn integ1
itself, as signoff extracts it (a scratch configuration with integ1.toml's extracted netlist and
this bench, tt), read 1168 uV rms, 6270 uV worst, drift 2.44 mV, leak +22153 ppm and X1's phase-1
step 6.7 mV rms, so the estimate is milder than the layout it comes from. Open: no device was
resized; the layout is to be redrawn (fifth review, R27).

## 41. The time-point guard across pl missed pl at ss_hot

Seen while making the whole-modulator benches cheaper: 3-cycle probes of the modulator fixture with a
0.05 ns max step (scratch copies of c026207) put pl's rise 35.2 ns after clk rises at ff_hot, 38.3
at tt, 40.9 at ss_cold and 45.5 at ss_hot, while the fixture's guard (entry 36) puts breakpoints
from 24 to 44.5 ns only. In a 60-cycle copy of `mod_dc` at ss_hot (16 reset, 4 warm, 40 counted
cycles) ngspice stepped 0.64 and 0.62 ns across pl (44.10, 44.74, 45.36 ns), against 0.1 ns and
less inside the window; that copy gave one miss at 0.19 mV. Cause: the window was set from "30-38 ns
after p1" but counted from clk, and p1 follows clk by 5 to 8 ns.

Fix: the guard follows pl (adc_bridges that answer pl's rise one period later, first tried in commit
359e1b9 with an 8 ns max step, which moved the X1 step beyond 2 % of its limit), kept with the decks'
1 ns max step (commit e345943). In 30-cycle copies at ss_hot (98821e3, side by side) it
takes 293 s against 344 s and reads one miss, comparator 11 with Y 2.51 mV above its threshold,
where the fixed window, with pl outside it, read none; at tt and ss_cold it holds every figure
(benches/mod_dc.sp). What is left of the ss_hot misses is the quantizer's (pending,
quant_decisions).

## 42. The quantizer's decisions in the loop miss at every corner once the wire loads are in (open)

Seen in the clean-clone CI run of e345943 (`mod_dc`, 200 counted cycles, decisions against Y read
1 ns before pl): the largest miss is 3.02 mV at tt (5 misses), 4.39 mV at ss_cold (10), 4.92 mV at
ss_hot (16) and 2.20 mV at ff_hot (11), against 0.40, 2.12, 4.69 and 0.08 mV in the CI run of
87b9778, before the blocks carried their wire loads (entries 38-40) and before the time-point guard
followed pl (entry 41). Full runs side by side at tt and ss_cold (benches/mod_dc.sp) put the change
on the blocks, not on the guard: the fixed window read 8 misses up to 3.31 mV at tt and 10 up to
4.30 mV at ss_cold on the same blocks. Cause: not found; the comparator's own wiring (gate and
hold nodes, the gate switches' clock lines) and Y's run along the comparator row are the candidates,
as `quant_thresh`, whose Y comes from a source without that row, meets its rows. Open, with the
judging of every threshold in a tone run (fifth review, R25).

## 43. The inverters after the latch tripped inside the winner's dip

Seen in the branch-by-branch energy of `comp_speed` (entry 38, scratch copies on 3115a3d): in a 1 mV
decision the winner's inverter rose to 1.42 V at tt and 1.77 V at ff_hot beside the loser's (1.77 V at
tt for 10 uV), so the SR latch's set and reset came together and both outputs rose until the winner's
fell back. Cause: before regeneration xa and xb fall together and the winner dips to 0.86-1.07 V; the
inverters were a strong pfet (2/0.15) against a weak nfet (0.42/1), which trips high, at 1.00 V at tt
and 1.22 V at ff_hot in a DC sweep, where their comment said 0.5 V. Fix (012b3c0): two minimum devices,
which trip at 0.78-0.86 V over the four corners; the winner's output stays under 0.05 V for 1 mV and
reaches 0.36 V at tt and 0.72 V at ss_cold for 10 uV, and the inverters take 0.020 pJ at tt (0.052). A
lower trip (pfet 0.42/0.5 or 0.42/1 against nfets of 0.42-2 um, 0.63-0.73 V) keeps the winner flat even
at 10 uV but decides 0.7-1.5 ns later at ss_cold.

## 44. comp_offset's memory at its 1 ns step is partly the simulator's (open)

Seen in `comp_offset`, 40 samples (signoff sim, 012b3c0 against 3115a3d): memory -0.69 to +0.70 mV at
tt (sigma 0.32; base -0.03 to +0.24, sigma 0.06) and -1.10 to +1.56 mV at ff_hot (sigma 0.57; base
+0.01 to +0.18), inside the row's 3 mV; at ss_cold and ss_hot 0.18 and 0.35 mV worst (base 0.28 and
0.26). Probes of sample 2 at tt (a scratch copy with the new inverters alone, 0.60 mV) showed p against
q, xa against xb and the four gates alike within 0.1 mV at the start of every test after a high and
after a low decision. Scratch copies of the bench on 012b3c0 at ff_hot, 17 samples: with the bench's 1
ns max step they read the signoff figures (1.56 mV in sample 17); with a 0.05 ns step 0.00 mV in every
sample, with a 0.2 ns step at most 0.001 mV, and both moved single offsets by up to 0.7 mV (sigma 2.35
mV for the 17 at either step, 2.37 at 1 ns). With 40 samples the 0.2 ns copy read memory within 0.004
mV and offset sigma 2.64 mV at tt (2.65 at 1 ns, base 2.58 at 1 ns), and memory -0.002 to +0.12 mV and
sigma 2.70 mV at ff_hot (2.69 at 1 ns, base 2.63). At tt the base design also read 0.00 mV in samples 1
and 2 at 0.05 ns (0.12 and 0.17 at 1 ns). Cause: each test decides a comparator held within a bisection
step of its threshold, near metastability, whose outcome the 1 ns step moves by tenths of a millivolt
to 1.5 mV; why the new design shows more of it (its latch nodes are lighter) was not shown. Open: a 0.2
ns max step costs 2.4 times the bench's CPU (194 s of ngspice for 17 samples against 81 s); the rows
are judged at 1 ns.

## 45. The window after pq fell under 40 ns at ff, high R and C, 1.9 V once the clock lines carried their wiring

Seen in `clkgen_timing` at the crossing x_ff_highrc_hot (signoff sim of benches/sweeps.toml on 404d287,
beside 3115a3d): 39.80 ns from pq rising to p1e falling, against 41.20 ns before and the 40 ns that pq's
resistor's comment sets for this crossing; the row `clkgen_pq_window` held at the four corners (41.62 ns
at ss_hot, 43.51 before). Cause: clkgen's inner wiring (blocks/clkgen_wires.sp: 2.4 fF on pq's RC node,
6 fF on l1, which drives it) and the clock lines' new loads, gate load plus wiring, 2.3 pF in all before
and 2.89 pF to vss and 0.31 pF between lines now, put pq 0.84 ns later after p1 at the crossing (50.20
-> 51.04 ns) and 0.81 ns later at tt. Fix (a042d86): XRq 316 -> 312 um, 40.44 ns at the crossing and
50.96, 47.85, 42.21, 54.79 ns at tt, ss_cold, ss_hot, ff_hot. It costs the last decision's lead on pq:
pq after pl at ss_cold 8.30 ns on 3115a3d, 8.06 now; at x_ss_lowrc_cold 6.17, 6.01 with 312 um (a
scratch copy of the same clkgen), where `phase1_timing`'s decision-to-pq margin is already open (entry
39; not rerun there). `phase1_timing` at ss_cold reads 4.43 ns from the last decision to pq (4.48 on
3115a3d, 4.96 on 404d287).

## 46. OTA2's lead network at 30 kOhm and 0.172 pF slowed Y's large steps

Seen in `phase1_timing` at ss_cold (commit 443d977, signoff sim beside a checkout of ba5c2d9): latch
error 2.63 mV in cycle 5 (Y at -638 mV) and 2.61 mV in cycle 9 (+533 mV), against 0.10 and 0.27 mV on
ba5c2d9 and the row's 3 mV; that network had given the best margin at x_ss_lowrc_cold, 62.89 deg
(`ota2_ac`, 443d977). Cause: the lead capacitor follows a step of Y through the resistors, with R C
at 5.2 ns against 2.9 ns before, so the slow part of Y's settling grows with the step and with R C.
Fix: 25 kOhm and 0.146 pF (3.65 ns, f6f51af): 0.94 mV in cycle 9 at ss_cold, 61.15 deg at the
crossing (entry 39).

## 47. The coupling test read a +5 % error as 0.91 dB from four records

Seen in the first version of `tests/test_loop.py` (loop model of 9c3b1db before its commit): SNDR
at -5 dBFS over four records of 16384 codes read 83.47 dB for the ideal loop and 82.56 dB with a
+5 % coupling error, a cost of 0.91 dB against the test's 1 dB and the 0.57 dB of a white-noise
estimate. Cause: the in-band noise of one record scatters. Sixteen tones of 16384 codes each read
83.31 dB with 0.48 dB standard deviation, and sixteen records put the cost at 0.77 dB (0.45 dB
for -5 %). Fix: the test averages the noise power over eight records, which read 0.59 dB for +5 %
and 0.40 dB for -5 %. The cost is real, so the test's margin is about 0.3 dB, not the estimate's.

## 48. Drawn offsets and scale errors overload the model's quantizer at +5 % coupling error (open)

Seen in the loop model (`model.figures.vq_peak_ratio` on 9c3b1db, -5 dBFS tone of 39.7 kHz,
16384 cycles after 256 of warm-up, every other parameter ideal). With comparator offsets drawn at
3 mV sigma and each comparator's scale at 0.47 % sigma (the largest per-corner sigma that
`comp_offset` reports), 40 seeds: at +5 % coupling error seed 28 reaches 1.012 of the 0.64 V bound,
and the worst at 0 and -5 % are 0.999 and 0.974. Offsets alone give 0.992, 0.986 and 0.972 for
+5, 0 and -5 %. Cause: the ideal loop peaks at 0.93 of the bound at -5 dBFS with up to 5 % coupling
error, and the outer thresholds' errors (about 4 mV rms at comparators 1 and 15) take the rest.
Open: `no_overload` is judged by the `model_sndr` bench, not built yet, as the worst over fixed-seed
draws at each corner (second reading of the plan, S3); the measured coupling errors (+0.2 to +0.9 %
in `qsum_weight`) and the length of the record both move this figure.

## 49. The DWA's routed timing read parasitics that missed its clock trees

Seen in the first run of the stock flow on the logic (flow/dwa with `dwa_cosim` as the top, a scratch
run beside 3b559ac): read_spef gave 41 warnings (STA-1648, STA-1650) that the clock-tree buffers of
pd and pq and their nets were not found, in the flow's own final report and in the script's timing alike,
so the slacks were computed with those nets unextracted. Cause: the clocks entered as bits of the packed
vector `din`, so the tree builder named its buffers `clkbuf_0_din[0]` and the like, and the SPEF's escaped
brackets did not match these names again. Fix (e68672e): `rtl/dwa_logic.sv` holds the decision register,
the DWA and the overload detector with named ports (pd, pq, rst, therm, sel, code, orst) and is the flow's
top; `dwa_cosim` only packs its ports for d_cosim. `benches/dwa_flow.py` now fails on any STA-16xx
warning from read_spef.

## 50. model_thd's unit capacitors spread six times less than the notes' 2.8 % / sqrt(area) (open)

Seen in the first `model_thd` runs (signoff sim of `signoff/gatquill.toml`, tt, 40 samples, 84be5f8):
from sample to sample each 8 x 8 um unit moved by 0.058 % sigma and each 3.5 x 3.5 um unit by
0.128 %, where 2.8 % / sqrt(area in um2) gives 0.344 % and 0.767 %; the 120 instances draw apart
(mean |r| between them 0.13 over 40 samples, what chance gives). Cause: signoff's header loads the
kit's combined models, whose MIM capacitor draws `sw_mm_cmim` = 0.47 % / sqrt(wc lc)
(`libs.tech/combined/continuous/models_global.spice` and `models_capacitors.spice`); 2.8 % is the
coefficient of the older `libs.tech/ngspice` model, which the notes and the architecture's matching
budget (DAC unit <= 0.35 %) quote. The bench keeps what the header loads: the rows' draws are the
kit's as signoff runs it. Figures: worst of the 40, THD -91.14 dBc and SFDR 89.40 dB; the same 40
samples' unit errors scaled by 2.8/0.47 (a scratch run of the model on those logs) read -89.66 dBc
and 90.65 dB, so both rows hold at either coefficient. Open: which coefficient the design is to be
judged at is for the owner of the notes and the budget.

## 51. mod_tone's first run read no pl edge: the deck did not save v(vdd)

Seen in a 21-cycle scratch copy of `benches/mod_tone.sp` (signoff sim, tt, 3539c7c, 247 s of ngspice),
run beside the first full run: every cycle's `meas ... when v(xdut.pl)=half` failed ("&half: no such
variable") and the run was voided. Cause: the deck's `.save` list, written from tone.sp's, left out
v(vdd), from which the control block takes the pl threshold (mod_dc saves it). Fix (48366cc): v(vdd)
saved; the full run was stopped after 5 minutes and started again on 48366cc.

## 52. mod_tone: the quantizer input on transistors reads 13.6 % below the model's (open)

Seen in the first full `mod_tone` run (signoff sim of benches/sweeps.toml, tt, deck of 48366cc, post
script of b5fe214, 2646 s of ngspice): Q = Y - U2 over the 200 counted cycles reads 90.37 mV rms on
transistors against 104.59 mV in the ideal model on the same samples and reset: vq_rms_err_pct 13.60
(row model_agreement, 10 %). The codes part at cycle 19, the first decision that differs (Y 235.1 mV on
transistors, 240.2 mV in the model, threshold 11 at 240 mV); cycles 16-18 agree within 2 mV.
Found so far (scratch analysis of that run's printed rows, not a bench): the transistors follow the
loop equations closely. A least-squares fit over the counted cycles gives Y = 1.0003 U2 + 1.009 X1 +
0.529 X2 - 1.008 E (ideal 1, 1, 8/15, 1), 0.14 mV rms residual; integ2 a2 = 1.874 (ideal 1.875); but
integ1's gain is 2.1 % low (a1 0.979 on U and on V alike, leak 0.9997). X1 reads 49.9 mV rms against the
model's 58.9, E 22.1 mV rms in both. The model with a1 = 0.979 reads 12.4 %; with every fitted
coefficient 15.1 %. The figure over 200 cycles moves by chance once the two loops part: the model with
0.3 mV rms of per-cycle error at X1 (about the transistors' equation residual), 200 seeds, spreads
the figure by 5.2 % sd about -2.9 %; with a1 = 0.979 as well, about -7.1 %, and 21 of the 200 seeds
reach 13.6 %. Cause: not settled. Integ1's 2 % gain deficit and the figure's chance spread over a
200-cycle record are the candidates; neither is fixed, no limit is changed. Next: the bench to measure
the loop coefficients that it can (the fit above) and hand them to the model, and integ1's gain error
to be found (integ1_transfer measures the linear part of integ1 alone).

## 53. Ideal clock sources made the first integrator's model run slower

Seen in `model_sndr`'s first-integrator run at tt (scratch runs of the working tree before dbf616b,
each alone on one core): with ideal clock sources of 1 ns edges through 50 Ohm in place of the clock
generator, 27 cycles took 473 s of analysis (26216 time points) against 295 s (27190 points) on
`clkgen` with its line loads. Cause: not traced; the time a point grew (18 against 10.9 ms), not
the number of points. Fix: the first integrator's run uses `clkgen` (dbf616b). The sum's run keeps
ideal sources at the clock generator's bounds (161 s for 8.5 cycles at tt); it was not compared
with a `clkgen` copy.

## 54. The first model run started OTA1's CMFB node from the operating point

Seen in the first `model_sndr` run at tt (working tree before dbf616b): the initial transient
solution put OTA1's inputs at 1.64 V; the run was stopped there. Cause: the switched-capacitor CMFB
node has no DC path, and the `.ic` that `integ1_fixture.sp` gives it was not carried into the new
deck. Fix: the stimulus file sets it to 0.73 V, under its schematic name (`xinteg1.xota.cmfb`) or
the extracted one (`xota_cmfb`), found in the netlist.

## 55. OTA gains could not be read from the amplifiers' inputs in every state

Seen in `model_sndr` at tt (working tree before dbf616b). OTA1: X1 over OTA1's differential input,
held in phase 1 and at the end of phase 2, gave a fit with r = 0.976, so the bench stopped; the
phase-1 points scatter (-22 uV at X1 = 77 uV, where the phase-2 points follow X1/7000). OTA2: Y over
OTA2's input 0.2 ns before pq and 0.5 ns before p1e gave r = 0.204, with ratios of 530 to 2700.
Cause: in phase 1 OTA1's input carries the charge of the phase change, and OTA2 is still settling
at both reads, so its input is not Y/A. Fix: OTA1's gain from the end of phase 2 only (76.9 dB at
tt); OTA2's gain is taken at its row's bound (60 dB, `ota2_gain`) and the bench says so.

## 56. Eight warm-up cycles left the first integrator's common mode moving

Seen in `model_sndr`'s first-integrator run at tt: OTA1's input common mode moved 7.2 mV over the 16
counted cycles after 8 warm-up cycles (ideal clocks) and 17 mV after 4 (clkgen), where
`integ1_transfer` needs 16 warm-up cycles to hold it within 1 mV. Cause: the common mode settles
from reset by charge sharing, about 0.7 a cycle. Fix: the transfer fit takes the common mode's
change over each cycle as a fifth term, which the running loop does not have, so the warm-up
stays at 4 cycles. The residual read 245 uV rms with it (4 warm-up cycles, clkgen) and 254 uV rms
without it (8, ideal clocks), so most of the residual is not the drift.

## 57. The model bench on the extracted first integrator outran its 20 minutes

Seen in `signoff sim signoff/integ1.toml model_sndr --corner tt` on 2ee211b: the bench was stopped at
its 20-minute limit while the first-integrator run (23 cycles on the extracted integ1) was still
going, where the same run on the schematic takes 188 s. Cause: the extracted netlist's parasitic
capacitors; the run is the same length. Fix: 60 minutes for this bench in `signoff/integ1.toml`
(eeaf714); its cost against the CI budget stays open.

## 58. The loop model on the extracted first integrator misses 68 dB (open)

Seen in `signoff sim signoff/integ1.toml model_sndr --corner tt` on eeaf714: 54.42 dB peak SNDR (at
-7 dBFS) and 0.9818 of the quantizer's range, where the schematic reads 68.69 dB and 0.9542 at tt
(2ee211b, same bench). The extracted integ1's per-cycle transfer error reads 1704 uV rms and
4377 uV worst after the linear terms (245 and 638 uV on the schematic), with a 2227 ppm X1 term
and a -360 uV offset. Cause: the drawn integrator's own transfer error, which `integ1_transfer`
also shows on the schematic carrying its extraction (failures.md 40); the unequal p and n
parasitics of the drawn cell are the candidate that the mirrored floorplan (design review R27)
addresses. Open.

## 59. The sum's short run read a -4.4 % coupling error at ss_cold

Seen in `signoff sim signoff/gatquill.toml model_sndr --corner ss_cold` on dbf616b: coupling error
-4.44 % with a 3.68 mV fit residual and a 2.36 mV offset, where `qsum_weight` reads about +0.2 % there.
Cause: integ2's reset nfet closes OTA2's phase-2 loop slowly at ss_cold (qsum_weight.sp's comment),
so X2 was still up to 20.6 mV when C2 sampled it, and the fit took X2 as zero. Fix (2ee211b): 8/15
of the X2 read before each phase 1 comes off the read; the same run then reads +0.23 % and 56 uV,
and the tt run +0.54 % and 11 uV.

## 60. dwa_flow failed in CI: the stock flow inherited the calling make's flags

Seen in the clean-clone `.ci/run` of 96e1af9: `dwa_flow` exited with "No rule to make target
.../2_1_floorplan.sdc", so its three rows gave no value and `signoff run` ended SIGNOFF FAIL; the same
bench had passed under `signoff sim` alone. `make -j2 dwa_flow` shows it at once. Cause: `make test`
runs signoff under make, whose MAKEFLAGS (job server, -j2), MAKELEVEL and MFLAGS reach the stock
flow's make through the environment. Fix: `benches/dwa_flow.py` runs the flow's make without those
variables; `make -j2 dwa_flow` and the same from a make one level up then read 1.798 ns, 0.266 ns
and 0 violations.

## 61. integ1 missed 90 ns of settling under integ2 and qsum at ss_hot and ss_cold

Seen in `settle` once it stepped integ1 inside the analog top level (2df4e41, extracted integ1,
both signs): 95.00 and 96.87 ns at ss_hot, 91.47 and 94.96 ns at ss_cold, against 90 ns. The deck
before it loaded X1 with one 1.15 pF stand-in a side to vcm and read 81.6 ns at ss_hot. Scratch
copies of the top level at ss_hot (schematic, +0.6 V): 93.5 ns as built, 84.1 ns with qsum's C1
tracking switches held off. Cause: OTA1's folding sources carried 120 uA against a 160 uA tail. A
full-scale step steers the whole tail into one folding node, which empties (0.33 V), so its cascode
cuts off and that output slews on its 40 uA sink while the other takes 80 uA; under the real next
stages the slew took about 45 ns of phase 2, then the error fell with a 9.3 ns time constant. The
same scratch copies: tail at 120 uA with the sources' current unchanged 99.1 ns; sources at 140 uA
with 60 uA sinks 84.2 ns; sources at 160 uA with 80 uA sinks 83.5 ns.
Attempts: (1) sources at 160 uA, cascodes and sinks at 80 uA, 1.8 kOhm under each sink as two
units in parallel: 84.90 ns worst (ss_hot, extracted), but the offset sigma read 1.50 mV (limit
1.45) and `integ1_transfer`'s vg_cm_drift_mv, a listed miss, grew at every corner (tt 1.873 to
2.201, ff_hot 2.247 to 2.528 mV), so it was left out. (2) Sources at 140 uA, sinks at 60 uA: 2.107
mV at tt, left out. (3) Attempt 1 with each degeneration as eight units (offset 1.29 mV) and the
CMFB's Cf and refresh caps at 150 and 53 fF. The drift is the spread of OTA1's input common mode at
the end of phase 2 over the codes; Ca and Cf together set it (tt, with the larger sinks: 35 and 100
fF 2.20 mV, 70 and 100 fF 2.08, 35 and 200 fF 2.41, 70 and 200 fF 1.29), and each 50 fF of Cf
costs about 1 ns of settling. Fix (d87f2c9): attempt 3, 85.95 ns at ss_hot on the extracted integ1,
drift 1.35 to 1.89 mV, below the old circuit's at every corner.
