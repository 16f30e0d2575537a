* ----------------------------------------------------------------
* comparator.sp  StrongARM with two input pairs and SR latch
* ----------------------------------------------------------------
* Budget: offset sigma <= 3 mV; 1 mV decided in <= 10 ns at ss_cold; <= 0.5 pJ a decision at tt
.include comparator_wires.sp
.subckt comparator vdd vss inp inn refp refn clk outp outn

* The four gates are sampled and float while the comparator evaluates. Each input device draws
* about 30 fC from its gate as the tail falls; fifteen of them on OTA2's output and two on a
* ladder tap would move those nodes by unequal amounts and shift the outer thresholds by tens of
* millivolts. With the gates isolated the kick stays inside each comparator, where it is equal
* on the two sides at the threshold.

* clock sequence: gates open before the tail turns on, and close after it turns off
* en waits for swb, and sw waits for en, so the two never overlap at any corner
XMo1 no   clk  vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR2 of clk and en; sw rises only into reset, so minimum
XMo2 sw   en   no   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMo1
XMo3 sw   clk  vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ sw = neither clk nor en: sampling switches on
XMo4 sw   en   vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ as XMo3
XMo5 swb  sw   vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ complement for the pfets of the switches
XMo6 swb  sw   vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ as XMo5
XMa1 enb  clk  vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 of clk and swb
XMa2 enb  swb  vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMa1
XMa3 enb  clk  na   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
XMa4 na   swb  vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
XMa5 en   enb  vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ en = clk and swb: tail, reset and equaliser gates, about 10 fF with its wire; w=1 (was 2) -5 fJ a decision, +0.05 ns (comp_speed scratch, tt, on 3115a3d)
XMa6 en   enb  vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMa5

* gate sampling switches, lvt transmission gates
* Each channel leaves a charge that grows with the signal as the switch opens, and fifteen of them
* sit on OTA2's output against two on each tap, so the nfet's and the pfet's must balance. Outer
* threshold k = 1 at tt (quant_thresh scratch runs): nfet 0.42 with this pfet +4.8 mV; nfet 0.42,
* standard pfet 0.42/0.15 -1.2 mV; nfet 1, standard pfet 0.84/0.15 -5.2 mV; these +0.8 mV
* (+0.8 at ff_hot, -1.1 at ss_cold).
XMs1n inp  sw   gip  vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice minimum: at ss_cold a minimum nfet beside a minimum standard pfet left 11 mV of X2 on the gate at pl, 30 ns after p1; this one 0.1-0.3 mV of memory (scratch runs)
XMs1p inp  swb  gip  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum L of the lvt pfet; conducts above 0.9 V where the nfet fades, and its channel charge balances the nfet's (see above)
XMs2n refn sw   grn  vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XMs1n
XMs2p refn swb  grn  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XMs1p
XMs3n inn  sw   gin  vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XMs1n
XMs3p inn  swb  gin  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XMs1p
XMs4n refp sw   grp  vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XMs1n
XMs4p refp swb  grp  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XMs1p

* hold capacitors: without them a floating gate follows the tail and the pair barely turns on;
* 26.7 fF each keeps the load on OTA2 at 15 x 55 fF a side
XCh1 gip vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ one qsum unit; halves the gates' bootstrap to the tail
XCh2 grn vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCh3 gin vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCh4 grp vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* tail switch
XMt  tail en   vss  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the floating gates follow the tail; w=2 still decides 1 mV in 3.6 ns at ss_cold (budget 10)

* input pairs, inp and refn pull p, inn and refp pull q
XM1  p    gip  tail vss sky130_fd_pr__nfet_01v8 w=8 l=1.5 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ WL 12 um2 for matching, long and narrow so p and q carry less junction: 2.3 mV with 40 samples (budget 3)
XM2  p    grn  tail vss sky130_fd_pr__nfet_01v8 w=8 l=1.5 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XM1, so both pairs share one transfer curve at 0.9 V common mode
XM3  q    gin  tail vss sky130_fd_pr__nfet_01v8 w=8 l=1.5 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XM1
XM4  q    grp  tail vss sky130_fd_pr__nfet_01v8 w=8 l=1.5 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XM1

* regenerative latch
XM5  xa   xb   p    vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 x 0.5: xa and xb hold less charge a decision; referred through a gain of about 6.7, under 1 mV for the pair
XM6  xb   xa   q    vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XM5
XM7  xa   xb   vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enters late, once xa or xb is a Vth down; referred gain 20, so 0.6 mV for the pair
XM8  xb   xa   vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XM7

* reset while en is low; p and q reach vdd - Vth through XM5 and XM6, which saves 40% of their charge
XMr1 xa   en   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum: recharges xa's 20-25 fF in a few ns of the 100 ns reset; w=1 to 0.42 took 1.5 fF off en and 6 fJ off a decision (comp_speed scratch, tt, on 3115a3d)
XMr2 xb   en   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMr1

* p and q equalised while en is low. Reset through XM5 and XM6 alone leaves p and q creeping up
* to vdd - Vth in subthreshold from where the last decision and X2 left them; the difference was
* an input offset of up to 65 mV that followed X2 and the previous decision (quant_thresh, tt).
XMeq p    en   q    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum: 10 kOhm at ss_cold against 15 fF settles in ns of the 100 ns reset

* equal inverters on xa and xb; a gate of the SR latch here would load them by its state.
* Before regeneration xa and xb fall together, and the winner dips to 0.87-1.11 V for 1 mV (0.71 V at
* ss_cold for 10 uV) before it returns to vdd (comp_speed scratch copies, 3115a3d). The inverter
* must stay low through that dip, so it trips low: the earlier strong pfet and weak nfet (2/0.15
* against 0.42/1) tripped at 1.00 V at tt and 1.22 V at ff_hot (DC sweep), so the winner's inverter
* rose to 1.42 V at tt and 1.77 V at ff_hot with the loser's, set and reset came together, and the
* crowbar current through the strong pfet took 0.052 pJ of the 0.529 pJ at tt. Two minimum devices
* trip at 0.78-0.86 V over the four corners: the winner's output stays under 0.05 V for 1 mV (0.72
* V at ss_cold for 10 uV, against 1.69 V before), the inverters take 0.020 pJ, and the gates on xa
* and xb fall from 0.72 to 0.13 um2, so the latch regenerates faster (comp_speed scratch, tt: 0.471
* pJ, 2.91/3.04 ns, against 0.529 pJ, 2.87/3.64 ns).
XMi1 ya   xa   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum: trips at 0.78-0.86 V with XMi2, under the winner's dip (see above)
XMi2 ya   xa   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; a longer pfet (0.42/0.5) trips at 0.71 V but decides 0.7 ns later at ss_cold
XMi3 yb   xb   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMi1
XMi4 yb   xb   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMi2

* SR latch of two NORs: ya rises when inp wins, setting sp
XMl1 ma   yb   vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pfets at twice the nfet width; the latch drives only the output buffers
XMl2 sp   sn   ma   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMl1
XMl3 sp   yb   vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum
XMl4 sp   sn   vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum
XMl5 mb   ya   vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of XMl1
XMl6 sn   sp   mb   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of XMl2
XMl7 sn   ya   vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ mirror of XMl3
XMl8 sn   sp   vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ mirror of XMl4

* output buffers, sn inverted gives outp
XMb1 outp sn   vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 20 fF of logic in about 0.3 ns
XMb2 outp sn   vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet for a centred trip point
XMb3 outn sp   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ outn is open in the quantizer (2 fF of wire), so 0.84/0.42 in place of XMb1's 2/1; 6 fJ a decision less (comp_speed scratch, tt, on 3115a3d)
XMb4 outn sp   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, half of XMb3

* estimated wire loads (blocks/comparator_wires.sp)
Xwires vss inp inn refp refn clk outp outn gip gin grp grn tail p q xa xb
+ en enb sw swb no na ya yb sp sn ma mb comparator_wires
.ends comparator
