* ----------------------------------------------------------------
* ota1.sp  folded-cascode OTA of the first integrator
* ----------------------------------------------------------------
* Budget: <= 370 uA at tt, >= 70 dB, PM >= 60 deg in both phases, <= 30 uV in band
.subckt ota1 vdd vss inp inn outp outn vcm iref p1 p1b p2 p2b
Xcore vdd vss inp inn outp outn iref cmfb vbn ota1_core
Xsc   vdd vss outp outn vcm vbn cmfb p1 p1b p2 p2b ota1_sc
.ends ota1

* ----------------------------------------------------------------
* amplifier core; cmfb drives the output sinks
* ----------------------------------------------------------------
.subckt ota1_core vdd vss inp inn outp outn iref cmfb vbn
* reference and tail
XMref  iref iref vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6  $ gm/ID 11 from tools/tables nfet_01v8 L=1: 20 uA at 3.6 uA/um
XMtail tail iref vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=8 ad=8.7 as=8.7 pd=62.9 ps=62.9  $ 8 x ref: 160 uA tail, L=1 for CMRR

* input pair
XMin1 foldn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=144 l=0.5 nf=12 ad=27.9 as=27.9 pd=203 ps=203  $ 72 um2 for the untrimmed offset: integ1_offset sigma 1.13 mV (w=48: 1.78 mV); gm/ID 21 from tools/tables nfet_01v8_lvt L=0.5: 1.7 mS at 80 uA
XMin2 foldp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=144 l=0.5 nf=12 ad=27.9 as=27.9 pd=203 ps=203  $ matched to XMin1

* folding sources and cascodes
* Each folding source carries the whole tail, so a full-scale step never empties a folding node and
* the output slews at +-80 uA a side. At 120 uA a source the stepped side's node fell to 0.33 V, its
* cascode cut off and that output slewed on its 40 uA sink alone: 93.5 ns to settle at ss_hot under
* integ2 and qsum (settle), against 83.5 ns with these sizes.
XMtop1 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=138.72 l=1 nf=12 ad=23.5 as=23.5 pd=166 ps=166  $ 16 x XMbp1: 160 uA, the tail's, at 1.15 uA/um (gm/ID 10 from tools/tables pfet_01v8 L=1, gm/gds 229)
XMtop2 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=138.72 l=1 nf=12 ad=23.5 as=23.5 pd=166 ps=166  $ matched to XMtop1
XMpc1  outn vbpc foldn vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=4 ad=13.1 as=13.1 pd=91.7 ps=91.7  $ gm/ID 12 from tools/tables pfet_01v8 L=0.5: 80 uA at 1.33 uA/um
XMpc2  outp vbpc foldp vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=4 ad=13.1 as=13.1 pd=91.7 ps=91.7  $ matched to XMpc1
XMnc1  outn vbnc sinkn vss sky130_fd_pr__nfet_01v8 w=14 l=0.5 nf=2 ad=4.06 as=4.06 pd=29.2 ps=29.2  $ gm/ID 12 from tools/tables nfet_01v8 L=0.5: 80 uA at 5.7 uA/um
XMnc2  outp vbnc sinkp vss sky130_fd_pr__nfet_01v8 w=14 l=0.5 nf=2 ad=4.06 as=4.06 pd=29.2 ps=29.2  $ matched to XMnc1

* degenerated sinks
* 1.8 kOhm under each sink (gm 0.9 mS, gm R = 1.6) leaves 0.50 of the sink's noise power, the
* resistor's own noise counted (about 1.4 times less in current), for 0.14 V of headroom that the
* small X1 swing leaves free. Each is eight units, two in series four times over: as two units in
* parallel their mismatch put the input offset at 1.50 mV sigma (integ1_offset, tt), eight read 1.29.
XMsink1 sinkn cmfb srcn vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=5.22 as=5.22 pd=37.7 ps=37.7  $ 8 x XMbn4 at its density: 80 uA when cmfb = vbn
XMsink2 sinkp cmfb srcp vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=5.22 as=5.22 pd=37.7 ps=37.7  $ matched to XMsink1
XRs1a srcn rs1a vss sky130_fd_pr__res_high_po_0p35 l=2.65  $ XRb1's unit; 2 in series x 4 = an eighth of XRb1-4: 0.14 V at 80 uA
XRs1b rs1a vss  vss sky130_fd_pr__res_high_po_0p35 l=2.65  $ as XRs1a
XRs1c srcn rs1c vss sky130_fd_pr__res_high_po_0p35 l=2.65  $ as XRs1a
XRs1d rs1c vss  vss sky130_fd_pr__res_high_po_0p35 l=2.65  $ as XRs1a
XRs1e srcn rs1e vss sky130_fd_pr__res_high_po_0p35 l=2.65  $ as XRs1a
XRs1f rs1e vss  vss sky130_fd_pr__res_high_po_0p35 l=2.65  $ as XRs1a
XRs1g srcn rs1g vss sky130_fd_pr__res_high_po_0p35 l=2.65  $ as XRs1a
XRs1h rs1g vss  vss sky130_fd_pr__res_high_po_0p35 l=2.65  $ as XRs1a
XRs2a srcp rs2a vss sky130_fd_pr__res_high_po_0p35 l=2.65  $ matched to XRs1a
XRs2b rs2a vss  vss sky130_fd_pr__res_high_po_0p35 l=2.65  $ as XRs2a
XRs2c srcp rs2c vss sky130_fd_pr__res_high_po_0p35 l=2.65  $ as XRs2a
XRs2d rs2c vss  vss sky130_fd_pr__res_high_po_0p35 l=2.65  $ as XRs2a
XRs2e srcp rs2e vss sky130_fd_pr__res_high_po_0p35 l=2.65  $ as XRs2a
XRs2f rs2e vss  vss sky130_fd_pr__res_high_po_0p35 l=2.65  $ as XRs2a
XRs2g srcp rs2g vss sky130_fd_pr__res_high_po_0p35 l=2.65  $ as XRs2a
XRs2h rs2g vss  vss sky130_fd_pr__res_high_po_0p35 l=2.65  $ as XRs2a

* cascode bias
XMbn1 vbp  iref vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ half the ref: 10 uA
XMbp1 vbp  vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=8.67 l=1 nf=1 ad=2.51 as=2.51 pd=17.9 ps=17.9  $ XMtop density at 10 uA
XMbn2 vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 10 uA
XMbp2 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ W/L 1: 0.35 V across XMtop at tt, 0.29 V at ss_cold (swept)
XMbp3 vbnc vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=8.67 l=1 nf=1 ad=2.51 as=2.51 pd=17.9 ps=17.9  $ copy of XMbp1: 10 uA
XMbn3 vbnc vbnc rc1 vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ W/L 1/3: 0.28 V across XMsink at tt (swept)
XRc1 rc1 rc2 vss sky130_fd_pr__res_high_po_0p35 l=2.65  $ four units as in XRb1-4: lifts vbnc by the sinks' 0.14 V
XRc2 rc2 rc3 vss sky130_fd_pr__res_high_po_0p35 l=2.65  $ as XRc1
XRc3 rc3 rc4 vss sky130_fd_pr__res_high_po_0p35 l=2.65  $ as XRc1
XRc4 rc4 vss vss sky130_fd_pr__res_high_po_0p35 l=2.65  $ as XRc1

* sink reference for the CMFB: an eighth-size degenerated sink at 10 uA
XMbp4 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8.67 l=1 nf=1 ad=2.51 as=2.51 pd=17.9 ps=17.9  $ copy of XMbp1: 10 uA
XMbn4 vbn vbn rb1 vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ XMsink density at 10 uA
XRb1 rb1 rb2 vss sky130_fd_pr__res_high_po_0p35 l=2.65  $ four units in series: 8 x XRs1a-h at an eighth of the current
XRb2 rb2 rb3 vss sky130_fd_pr__res_high_po_0p35 l=2.65  $ as XRb1
XRb3 rb3 rb4 vss sky130_fd_pr__res_high_po_0p35 l=2.65  $ as XRb1
XRb4 rb4 vss vss sky130_fd_pr__res_high_po_0p35 l=2.65  $ as XRb1
.ends ota1_core

* ----------------------------------------------------------------
* switched output network: CMFB and phase-1 load
* ----------------------------------------------------------------
.subckt ota1_sc vdd vss outp outn vcm vbn cmfb p1 p1b p2 p2b
* phase-1 dummy load
* Beta rises to 0.9 and Cs leaves the output in phase 1, so 1 pF per side is switched in
* to hold the phase margin. Its bottom plate floats in phase 2 and loads nothing then.
XCdp outp dp sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ ~1 pF: phase-1 crossover back near phase-2 value
XCdn outn dn sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ matched to XCdp
XMdp  dp p1  vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ ron ~300 Ohm: load zero well above crossover
XMdpp dp p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2  $ twice XMdp
XMdn  dn p1  vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ as XMdp
XMdnp dn p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2  $ as XMdpp

* CMFB sense caps
* Cf and the refresh caps grew by half with the sinks' gate area. At 100 and 35 fF, with the
* sinks doubled, OTA1's input common mode at the end of phase 2 spread 2.20 mV over the codes
* (integ1_transfer, tt; 1.87 mV with the smaller sinks); at 150 and 53 fF, 1.65 mV. Each 50 fF of
* Cf costs about 1 ns of settling at ss_hot (settle, extracted).
XCfp outp cmfb sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5  $ ~150 fF: about half of the outputs' common-mode swing reaches the sinks
XCfn outn cmfb sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5  $ matched to XCfp

* set a: senses in phase 1, refreshed in phase 2
XCap lap rap sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ ~53 fF: a quarter of the charge shared with Cf each refresh
XCan lan ran sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ matched to XCap
XMa1  lap p1  outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small TG: 35 fF needs no speed
XMa2  lap p1b outp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice the nfet
XMa3  lan p1  outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMa1
XMa4  lan p1b outn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMa2
XMa5  rap p1  cmfb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ nfet alone: cmfb sits near 0.75 V
XMa6  ran p1  cmfb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMa5
XMa7  lap p2  vcm  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMa1
XMa8  lap p2b vcm  vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMa2
XMa9  lan p2  vcm  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMa1
XMa10 lan p2b vcm  vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMa2
XMa11 rap p2  vbn  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMa5
XMa12 ran p2  vbn  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMa5

* set b: senses in phase 2, refreshed in phase 1
XCbp lbp rbp sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ as XCap
XCbn lbn rbn sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ as XCap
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
XMb11 rbp p1  vbn  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMa5
XMb12 rbn p1  vbn  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMa5
.ends ota1_sc
