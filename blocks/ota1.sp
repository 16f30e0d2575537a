* ----------------------------------------------------------------
* ota1.sp  folded-cascode OTA of the first integrator
* ----------------------------------------------------------------
* Budget: <= 300 uA at tt, >= 70 dB, PM >= 60 deg in both phases, <= 30 uV in band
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
XMin1 foldn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=4 ad=10.4 as=10.4 pd=73.7 ps=73.7  $ gm/ID 18 from tools/tables nfet_01v8_lvt L=0.5: 1.4 mS at 80 uA; most of the current here for noise
XMin2 foldp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=4 ad=10.4 as=10.4 pd=73.7 ps=73.7  $ matched to XMin1

* folding sources and cascodes
XMtop1 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=104 l=1 nf=8 ad=18.8 as=18.8 pd=133 ps=133  $ gm/ID 10 from tools/tables pfet_01v8 L=1: 120 uA at 1.15 uA/um, gm/gds 229
XMtop2 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=104 l=1 nf=8 ad=18.8 as=18.8 pd=133 ps=133  $ matched to XMtop1
XMpc1  outn vbpc foldn vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=2 ad=8.7 as=8.7 pd=61.2 ps=61.2  $ gm/ID 12 from tools/tables pfet_01v8 L=0.5: 40 uA at 1.31 uA/um
XMpc2  outp vbpc foldp vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=2 ad=8.7 as=8.7 pd=61.2 ps=61.2  $ matched to XMpc1
XMnc1  outn vbnc sinkn vss sky130_fd_pr__nfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.6 ps=14.6  $ gm/ID 12 from tools/tables nfet_01v8 L=0.5: 40 uA at 5.7 uA/um
XMnc2  outp vbnc sinkp vss sky130_fd_pr__nfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.6 ps=14.6  $ matched to XMnc1

* degenerated sinks
* 3.6 kOhm under each sink (gm 0.45 mS, gm R = 1.6) leaves 0.50 of the sink's noise power, the
* resistor's own noise counted (about 1.4 times less in current), for 0.14 V of headroom that the
* small X1 swing leaves free.
XMsink1 sinkn cmfb srcn vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2  $ ref density, 40 uA when cmfb = vbn
XMsink2 sinkp cmfb srcp vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2  $ matched to XMsink1
XRs1 srcn vss vss sky130_fd_pr__res_high_po_0p35 l=2.65  $ 3.6 kOhm: 0.14 V at 40 uA
XRs2 srcp vss vss sky130_fd_pr__res_high_po_0p35 l=2.65  $ matched to XRs1

* cascode bias
XMbn1 vbp  iref vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ half the ref: 10 uA
XMbp1 vbp  vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=8.67 l=1 nf=1 ad=2.51 as=2.51 pd=17.9 ps=17.9  $ XMtop density at 10 uA
XMbn2 vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 10 uA
XMbp2 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ W/L 1: 0.35 V across XMtop at tt, 0.29 V at ss_cold (swept)
XMbp3 vbnc vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=8.67 l=1 nf=1 ad=2.51 as=2.51 pd=17.9 ps=17.9  $ copy of XMbp1: 10 uA
XMbn3 vbnc vbnc rc1 vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ W/L 1/3: 0.28 V across XMsink at tt (swept)
XRc1 rc1 rc2 vss sky130_fd_pr__res_high_po_0p35 l=2.65  $ four XRs units: lifts vbnc by the sinks' 0.14 V
XRc2 rc2 rc3 vss sky130_fd_pr__res_high_po_0p35 l=2.65  $ as XRc1
XRc3 rc3 rc4 vss sky130_fd_pr__res_high_po_0p35 l=2.65  $ as XRc1
XRc4 rc4 vss vss sky130_fd_pr__res_high_po_0p35 l=2.65  $ as XRc1

* sink reference for the CMFB: a quarter-size degenerated sink at 10 uA
XMbp4 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8.67 l=1 nf=1 ad=2.51 as=2.51 pd=17.9 ps=17.9  $ copy of XMbp1: 10 uA
XMbn4 vbn vbn rb1 vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ XMsink density at 10 uA
XRb1 rb1 rb2 vss sky130_fd_pr__res_high_po_0p35 l=2.65  $ four XRs units in series: 4 x R at a quarter of the current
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
XCfp outp cmfb sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ ~100 fF: 0.55 of cmfb swing reaches the sinks
XCfn outn cmfb sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ matched to XCfp

* set a: senses in phase 1, refreshed in phase 2
XCap lap rap sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ ~35 fF: CM settles in a few cycles, small ripple
XCan lan ran sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ matched to XCap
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
XCbp lbp rbp sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ as XCap
XCbn lbn rbn sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ as XCap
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
