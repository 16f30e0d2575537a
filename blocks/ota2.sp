* ----------------------------------------------------------------
* ota2.sp  folded-cascode OTA of integrator two and the sum
* ----------------------------------------------------------------
* Budget: <= 450 uA at tt, PM >= 60 deg in both phases, Y to 0.5% in 35 ns
* Draws 521 uA at tt: core 338 uA, CMFB replica and its bias 183 uA (ideal-loop .op, 9041a7e),
* over the budget by the whole-side replica (doc/failures.md 34)
.include ota2_wires.sp
.subckt ota2 vdd vss inp inn outp outn vcm iref p1 p1b p2 p2b
Xcore vdd vss inp inn outp outn iref cmfb ota2_core
Xcmfb vdd vss outp outn vcm iref cmfb p1 p1b p2 p2b ota2_cmfb
.ends ota2

* ----------------------------------------------------------------
* amplifier core; cmfb drives the output sinks
* ----------------------------------------------------------------
.subckt ota2_core vdd vss inp inn outp outn iref cmfb
* reference and tail
XMref  iref iref vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6  $ gm/ID 11 from tools/tables nfet_01v8 L=1: 20 uA at 3.6 uA/um; also the CMFB's vbn
XMtail tail iref vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=10 ad=10.4 as=10.4 pd=75.5 ps=75.5  $ 10 x ref: 200 uA tail, L=1 for CMRR

* input pair
XMin1 foldn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=6 ad=11.6 as=11.6 pd=82.3 ps=82.3  $ gm/ID 18 from tools/tables nfet_01v8_lvt L=0.5: 1.8 mS at 100 uA for Y in 35 ns at beta 0.21
XMin2 foldp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=6 ad=11.6 as=11.6 pd=82.3 ps=82.3  $ matched to XMin1

* folding sources and cascodes
XMtop1 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=156 l=1 nf=12 ad=26.4 as=26.4 pd=186 ps=186  $ gm/ID 10 from tools/tables pfet_01v8 L=1: 180 uA at 1.15 uA/um
XMtop2 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=156 l=1 nf=12 ad=26.4 as=26.4 pd=186 ps=186  $ matched to XMtop1
* The cascodes' gates set the folding nodes' pole, the second one in both phases: their Cgs is most
* of the node. At L=0.5 (w=60, gm/ID 12) the worst phase-1 margin at x_ss_lowrc_cold was 58.75 deg;
* 100 fF less on each folding node (an ideal -100 fF there, scratch probe) gave +1.65 deg. At L=0.35
* and the same W/L the gate area halves and fT rises from about 1.0 to 1.9 GHz (tools/tables pfet_01v8
* tt, between L=0.25 and 0.5), for +1.67 deg there (state 2, Y = 0, scratch probe on ba5c2d9); the
* lower gm ro costs about 3.2 dB of DC gain (71.8 -> 68.6 dB there; row 60 dB).
XMpc1  outn vbpc foldn vdd sky130_fd_pr__pfet_01v8 w=42 l=0.35 nf=4 ad=9.1 as=9.1 pd=64.2 ps=64.2  $ gm/ID about 12 at 80 uA, 1.9 uA/um (W/L 120 as at L=0.5); 16 mV less Vsg at x_ss_lowrc_cold (scratch op), which XMtop gains in Vsd
XMpc2  outp vbpc foldp vdd sky130_fd_pr__pfet_01v8 w=42 l=0.35 nf=4 ad=9.1 as=9.1 pd=64.2 ps=64.2  $ matched to XMpc1
XMnc1  outn vbnc sinkn vss sky130_fd_pr__nfet_01v8 w=14 l=0.5 nf=2 ad=4.06 as=4.06 pd=29.2 ps=29.2  $ gm/ID 12 from tools/tables nfet_01v8 L=0.5: 80 uA at 5.7 uA/um
XMnc2  outp vbnc sinkp vss sky130_fd_pr__nfet_01v8 w=14 l=0.5 nf=2 ad=4.06 as=4.06 pd=29.2 ps=29.2  $ matched to XMnc1
XMsink1 sinkn cmfb vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=5.22 as=5.22 pd=37.7 ps=37.7  $ ref density: 80 uA when cmfb = vbn
XMsink2 sinkp cmfb vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=5.22 as=5.22 pd=37.7 ps=37.7  $ matched to XMsink1

* cascode bias
XMbn1 vbp  iref vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ half the ref: 10 uA
XMbp1 vbp  vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=8.67 l=1 nf=1 ad=2.51 as=2.51 pd=17.9 ps=17.9  $ XMtop density at 10 uA
XMbn2 vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 10 uA
XMbp2 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ W/L 1.5: 0.28 V across XMtop at tt, 0.24 V at ss_cold, for outputs to 1.25 V (swept)
XMbp3 vbnc vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=8.67 l=1 nf=1 ad=2.51 as=2.51 pd=17.9 ps=17.9  $ copy of XMbp1: 10 uA
XMbn3 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ W/L 1/3: 0.28 V across XMsink at tt (swept)

* differential lead network across the outputs, 25 kOhm in series with 0.146 pF
* In phase 1 the feedback runs through qsum's Cc output switch (tg wn=1 wp=2 on p1e), 10.6 kOhm at
* mid-rail at ss_cold against 3.3-6.9 kOhm at Y = +-0.3 V: with Cc's 0.32 pF in series it put a pole
* near crossover and cost 10-14 deg at Y = 0 (doc/failures.md 32). Above 1/(2 pi 25k 0.146p) = 44 MHz
* the outputs see 25 kOhm, a resistive load whose lead cancels most of that lag; below it, 0.146 pF.
* 16 kOhm with 0.25 pF gave more margin but slowed Y: phase1_timing 4.0 mV at the latch at ss_cold.
* Swept in scratch runs at ss_cold and x_ss_lowrc_cold (R 8-36 kOhm, C 0.1-0.35 pF); the poly
* resistor tracks the constant-gm bias, so R gm holds over the resistor corners. No DC flows; the
* common-mode loop does not see it.
* 20 kOhm met 60 deg until the wire loads came (58.75 deg at x_ss_lowrc_cold, state 2, Y = 0, fu
* 62.8 MHz; doc/failures.md 39). With the cascodes at L=0.35 (above), scratch probes of that point
* (ba5c2d9): 20k, 0.146p 60.43 deg at 63.5 MHz; 30k 61.29 deg at 67.6 MHz; 40k 60.59 deg at 70.9 MHz;
* 30k, 0.172p 62.89 deg at 67.3 MHz; 30k, 0.19p 64.27 deg at 67.1 MHz. More R takes the capacitor
* off the outputs near crossover, so crossover rises while the lead grows, up to about 30k. But R C
* is the time constant with which the capacitor follows a large step of Y: at 30k and 0.172p (5.2 ns
* against 2.9) phase1_timing read 2.63 mV at the latch at ss_cold against 0.43 (doc/failures.md 46).
* 25k and 0.146p (3.65 ns): 61.15 deg at 65.6 MHz there, 0.94 mV at the latch at ss_cold.
XRz1 outp za vss sky130_fd_pr__res_high_po_0p69 l=25  $ about 12.4 kOhm at tt (l=20 read 9.95 kOhm, scratch op); half of the 25 kOhm, one a side for symmetry
XRz2 outn zb vss sky130_fd_pr__res_high_po_0p69 l=25  $ as XRz1
XCz1 za zb sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9  $ 2 fF/um2 on 6.05 x 6.05 um: 73 fF; with XCz2 0.146 pF
XCz2 zb za sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9  $ as XCz1, plates reversed so each side carries one bottom plate

* estimated wire loads (blocks/ota2_wires.sp)
Xwires vss inp inn outp outn tail foldn foldp sinkn sinkp iref vbp vbpc vbnc cmfb za zb ota2_core_wires
.ends ota2_core

* ----------------------------------------------------------------
* switched-capacitor CMFB, one refresh set per phase
* ----------------------------------------------------------------
* The switched capacitors hold outp + outn - 2 cmfb at 2 (vcm - vbr), so the output common mode
* sits at vcm + (cmfb - vbr), where cmfb is the gate voltage the sinks need. With vbr = vbn the
* core's mirrors (XMtop at 0.28 V against its diode's 1.2 V, the sinks and tail at 0.3 V against
* their diode's 0.74 V) made that need 11 to 23 mV below vbn over the corners: Y's common mode
* sat that far under the ladder's at pl (phase1_timing scratch, tt: cmfb - vbn = -14.0 mV, Y's
* CM -14.7 mV at cycle 15; ideal-loop .op: -14.2 tt, -19.6 ss_cold, -22.9 ss_hot, -11.4 ff_hot).
* vbr now comes from a replica of one whole side of the core with the core's own bias voltages and
* drain voltages, whose cascoded output drives its own sink's gate: vbr is the gate voltage at
* which a sink carries what the folding source leaves after the input device. What is left is the
* switches' charge: each refresh set brings it into cmfb every half period, and the output common
* mode settles at vcm + (cmfb - vbr) - q/Ca, so Ca sets it (doc/failures.md 34).
.subckt ota2_cmfb vdd vss outp outn vcm vbn cmfb p1 p1b p2 p2b
* replica bias: copies of the core's bias branches, so vbpr, vbpcr, vbncr = vbp, vbpc, vbnc (half-width
* copies fall in other model bins: vbpr 19 mV above vbp at tt, vbr 35 mV off, scratch .op)
XMrbn1 vbpr  vbn   vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ copy of ota2_core XMbn1: 10 uA
XMrbp1 vbpr  vbpr  vdd vdd sky130_fd_pr__pfet_01v8 w=8.67 l=1 nf=1 ad=2.51 as=2.51 pd=17.9 ps=17.9  $ copy of XMbp1
XMrbn2 vbpcr vbn   vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ copy of XMbn2
XMrbp2 vbpcr vbpcr vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ copy of XMbp2
XMrbp3 vbncr vbpr  vdd vdd sky130_fd_pr__pfet_01v8 w=8.67 l=1 nf=1 ad=2.51 as=2.51 pd=17.9 ps=17.9  $ copy of XMbp3
XMrbn3 vbncr vbncr vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ copy of XMbn3
* replica branch: one whole side of the core, each device a copy of the core's (the tail half of
* XMtail), in the core's finger widths, so every device sits in its core twin's model bin at the core's
* densities and drain voltages. Smaller replicas cannot keep all fingers whole: the tail's 5 fingers a
* side and the nfet cascode's 2 make one side the least. Ideal-loop .op over tt, ss_cold, ss_hot, ff_hot
* and the four crossings (scratch, 9041a7e), cmfb - vbr: this replica -0.20 to +0.02 mV; the 1/4 one
* it replaces -1.16 to +0.87; 1/2 ones with the tail in 5 um fingers -5.8 to -2.5, in 7.5 um fingers
* +2.6 to +3.9 (failures.md 34). 183 uA with the bias copies at tt, 151 to 224 uA over those corners.
XMrt   tailr vbn   vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=5 ad=5.22 as=5.22 pd=37.7 ps=37.7  $ half of XMtail, 5 of its 6 um fingers: one input's share
XMri   foldr vcm   tailr vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=6 ad=11.6 as=11.6 pd=82.3 ps=82.3  $ copy of XMin1, gate at the inputs' common mode
XMrtop foldr vbpr  vdd vdd sky130_fd_pr__pfet_01v8 w=156 l=1 nf=12 ad=26.4 as=26.4 pd=186 ps=186  $ copy of XMtop1
XMrpc  vbr   vbpcr foldr vdd sky130_fd_pr__pfet_01v8 w=42 l=0.35 nf=4 ad=9.1 as=9.1 pd=64.2 ps=64.2  $ copy of XMpc1
XMrnc  vbr   vbncr sinkr vss sky130_fd_pr__nfet_01v8 w=14 l=0.5 nf=2 ad=4.06 as=4.06 pd=29.2 ps=29.2  $ copy of XMnc1
XMrs   sinkr vbr   vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=5.22 as=5.22 pd=37.7 ps=37.7  $ copy of XMsink1; gate on the cascoded drain: sinks what the branch leaves
XCr    vbr   vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ ~200 fF: holds vbr against the refresh sets' charge, 70 fF a side each half period
* CMFB sense caps
XCfp outp cmfb sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ ~100 fF: 0.55 of cmfb swing reaches the sinks
XCfn outn cmfb sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ matched to XCfp

* set a: senses in phase 1, refreshed in phase 2
XCap lap rap sky130_fd_pr__cap_mim_m3_1 w=5.75 l=5.75  $ 2 fF/um2 on 5.9 x 5.9 um: 70 fF; at 35 fF the switches' charge put Y's CM -1.25 mV off at ff_hot with cmfb = vbr (scratch phase1_timing, 9041a7e)
XCan lan ran sky130_fd_pr__cap_mim_m3_1 w=5.75 l=5.75  $ matched to XCap
XMa1  lap p1  outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small TG: 70 fF needs no speed
XMa2  lap p1b outp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice the nfet
XMa3  lan p1  outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMa1
XMa4  lan p1b outn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMa2
XMa5  rap p1  cmfb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ nfet alone: cmfb sits near 0.72 V
XMa6  ran p1  cmfb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMa5
XMa7  lap p2  vcm  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMa1
XMa8  lap p2b vcm  vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMa2
XMa9  lan p2  vcm  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMa1
XMa10 lan p2b vcm  vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMa2
XMa11 rap p2  vbr  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMa5
XMa12 ran p2  vbr  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMa5

* set b: senses in phase 2, refreshed in phase 1
XCbp lbp rbp sky130_fd_pr__cap_mim_m3_1 w=5.75 l=5.75  $ as XCap
XCbn lbn rbn sky130_fd_pr__cap_mim_m3_1 w=5.75 l=5.75  $ as XCap
XMb1  lbp p2  outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMa1
XMb2  lbp p2b outp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMa2
XMb3  lbn p2  outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMa1
XMb4  lbn p2b outn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMa2
XMb5  rbp p2  cmfb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMa5
XMb6  rbn p2  cmfb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMa5
XMb7  lbp p1  vcm  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMa1
XMb8  lbp p1b vcm  vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMa2
XMb9  lbn p1  vcm  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMa1
XMb10 lbn p1b vcm  vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMa2
XMb11 rbp p1  vbr  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMa5
XMb12 rbn p1  vbr  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMa5

* estimated wire loads (blocks/ota2_wires.sp)
Xwires vss outp outn vcm vbn cmfb p1 p1b p2 p2b lap lan rap ran lbp lbn rbp rbn
+ vbr tailr foldr sinkr vbpr vbpcr vbncr ota2_cmfb_wires
.ends ota2_cmfb
