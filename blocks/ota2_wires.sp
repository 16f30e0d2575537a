* ----------------------------------------------------------------
* ota2_wires.sp  estimated wire loads inside OTA2's core and CMFB
* ----------------------------------------------------------------
* ota2.sp includes this file, and ota2_core and ota2_cmfb each place theirs inside, so ota2_ac,
* which builds OTA2 from the two halves, sees them too. Floorplan (not drawn): the core about 80 x
* 60 um in rows, pfet folding sources, pfet cascodes, input pair over its tail, nfet cascodes and
* sinks, the bias branches and the lead network at one end; the CMFB about 60 x 40 um beside it,
* its whole-side replica in the core's row order, then the caps and their switches. Each value is
* a route's length in that floorplan at 0.12 fF/um, the metal-2 or metal-3 track of
* gatquill_wires.sp.
* For scale: OTA1's folding nodes read 64-66 fF in integ1's extraction (c026207), in a drawn cell
* that the fifth review found four times larger than its devices need.
.subckt ota2_core_wires vss inp inn outp outn tail foldn foldp sinkn sinkp iref vbp vbpc vbnc
+ cmfb za zb
* input gates from the pair's two ends, 40 um
Cinp   inp   vss 4.8f
Cinn   inn   vss 4.8f
* tail under the pair, 60 um
Ctail  tail  vss 7.2f
* folding nodes: a strap along the folding-source row, down to the cascode and pair rows, 150 um
Cfoldn foldn vss 18f
Cfoldp foldp vss 18f
* outputs: cascode drains to the nfet cascodes and the lead network, 100 um
Coutp  outp  vss 12f
Coutn  outn  vss 12f
* sinks to their cascodes, 30 um
Csinkn sinkn vss 3.6f
Csinkp sinkp vss 3.6f
* bias and cascode gates along the rows they serve: iref to the tail, reference and bias
* branches 100 um; vbp and vbpc along the pfet rows 80 um; vbnc 60 um
Ciref  iref  vss 12f
Cvbp   vbp   vss 9.6f
Cvbpc  vbpc  vss 9.6f
Cvbnc  vbnc  vss 7.2f
* sinks' gates, 40 um
Ccmfb  cmfb  vss 4.8f
* lead network, 10 um a side
Cza    za    vss 1.2f
Czb    zb    vss 1.2f
.ends ota2_core_wires

.subckt ota2_cmfb_wires vss outp outn vcm vbn cmfb p1 p1b p2 p2b lap lan rap ran lbp lbn rbp rbn
+ vbr tailr foldr sinkr vbpr vbpcr vbncr
* outputs from the core to the sense caps and four switches each, 40 um
Coutp  outp  vss 4.8f
Coutn  outn  vss 4.8f
* vcm to four switches and the replica's input, vbn to the replica's bias copies, 40 and 30 um
Cvcm   vcm   vss 4.8f
Cvbn   vbn   vss 3.6f
* cmfb from the sense caps and four switches to the core, 40 um
Ccmfb  cmfb  vss 4.8f
* clocks along the 24 refresh switches, 60 um each
Cp1    p1    vss 7.2f
Cp1b   p1b   vss 7.2f
Cp2    p2    vss 7.2f
Cp2b   p2b   vss 7.2f
* refresh caps' plates: three switches on the left, two on the right, 20 and 15 um
Clap   lap   vss 2.4f
Clan   lan   vss 2.4f
Clbp   lbp   vss 2.4f
Clbn   lbn   vss 2.4f
Crap   rap   vss 1.8f
Cran   ran   vss 1.8f
Crbp   rbp   vss 1.8f
Crbn   rbn   vss 1.8f
* replica: vbr to its hold cap and four switches 50 um; folding node 60 um as in the core's
* rows at half their length; the rest 15 to 40 um
Cvbr   vbr   vss 6.0f
Cfoldr foldr vss 7.2f
Ctailr tailr vss 2.4f
Csinkr sinkr vss 1.8f
Cvbpr  vbpr  vss 4.8f
Cvbpcr vbpcr vss 3.6f
Cvbncr vbncr vss 3.6f
.ends ota2_cmfb_wires
