* ----------------------------------------------------------------
* tg.sp  low-threshold transmission gate for sampling switches
* ----------------------------------------------------------------
* Budget: ron <= 3 kOhm (defaults, 400 fF) and <= 6 kOhm (wn=2, one 133 fF unit) over 0.6-1.2 V at ss_cold
.subckt tg a b en enb vdd vss wn=4 wp=8
* lvt pair: standard devices leave a dead zone at vcm at ss_cold
XMn a en  b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ minimum L, least gate charge per ohm; switch_ron: 2.2 kOhm at vcm, ss_cold
XMp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ minimum L of the lvt pfet; wp = 2 wn keeps 0.6 V and 1.2 V within 2x of vcm
.ends tg
