* ----------------------------------------------------------------
* integ1_wires.sp  wire loads beside integ1's schematic, from its extraction
* ----------------------------------------------------------------
* integ1's schematic holds devices only, so the level above places this beside it and reaches
* the inner nets by their hierarchical names (xinteg1.xu1.bp, xinteg1.xota.xcore.foldn).
* Values: C-only extraction by Magic of the integ1 that layout/integ1.py draws at commit c026207
* (signoff run signoff/integ1.toml --only pex). Each net's total; a coupling of 4.5 fF or more
* to another net of this file stays between the two, the rest (supplies, the units' gate logic,
* smaller couplings) goes to vss. Not here: s1-s15 and the units' gate-logic nets (a, b, c, d,
* g1, g2: 8 to 34 fF a net), which drive only switch gates.
* Ports past iref: bpK, bnK are unit K's bottom plates; the rest are OTA1's nets of the same
* name (ota1_core: foldn to rb4, rc2-rc4 and rb2-rb4 between its resistors; ota1: cmfb, vbn;
* ota1_sc: dp to rbn).
.subckt integ1_wires vss x1p x1n vgp vgn tp tn inp inn vrefp vrefn vcm
+ p1 p1b p1e p1eb p2 p2b p2e p2eb rst iref
+ bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15
+ bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15
+ foldn foldp tail sinkn sinkp srcn srcp vbp vbpc vbnc rc1 rc2 rc3 rc4 rb1 rb2 rb3 rb4
+ cmfb vbn dp dn lap lan lbp lbn rap ran rbp rbn

* virtual grounds and top plates
Cvgp          vgp    vss    100f
Ctn_vgp       tn     vgp    21f
Cvgn_vgp      vgn    vgp    8.0f
Cvgn          vgn    vss    102f
Ctp_vgn       tp     vgn    30f
Ctp           tp     vss    92f
Ctn_tp        tn     tp     6.6f
Ctn           tn     vss    96f

* outputs
Cx1p          x1p    vss    242f
Cvgp_x1p      vgp    x1p    4.7f
Cvgn_x1p      vgn    x1p    25f
Ctp_x1p       tp     x1p    19f
Cx1n_x1p      x1n    x1p    49f
Cx1n          x1n    vss    251f
Cvgp_x1n      vgp    x1n    25f
Ctn_x1n       tn     x1n    19f

* inputs, references and common mode
Cinp          inp    vss    193f
Cinn_inp      inn    inp    29f
Cinn          inn    vss    152f
Cinn_vgp      inn    vgp    6.7f
Cinn_vrefp    inn    vrefp  8.3f
Cvrefp        vrefp  vss    212f
Cvrefn_vrefp  vrefn  vrefp  191f
Cvrefn        vrefn  vss    185f
Cvcm          vcm    vss    128f
Ctp_vcm       tp     vcm    5.6f
Ctn_vcm       tn     vcm    6.4f
Cvcm_x1n      vcm    x1n    11f

* clocks and reset
Cp1           p1     vss    160f
Cinp_p1       inp    p1     21f
Cinn_p1       inn    p1     10f
Cp1_vcm       p1     vcm    7.2f
Cp1_p1b       p1     p1b    151f
Cp1_p2eb      p1     p2eb   6.0f
Cp1b          p1b    vss    162f
Cinp_p1b      inp    p1b    9.4f
Cinn_p1b      inn    p1b    9.2f
Cp1b_vcm      p1b    vcm    7.0f
Cp1b_p2       p1b    p2     40f
Cp1e          p1e    vss    4.7f
Cp1e_p1eb     p1e    p1eb   4.8f
Cp1eb         p1eb   vss    5.3f
Cp1eb_p2e     p1eb   p2e    5.3f
Cp2           p2     vss    254f
Cp2_p2b       p2     p2b    100f
Cp2b          p2b    vss    280f
Cp2e          p2e    vss    4.0f
Cp2e_p2eb     p2e    p2eb   6.0f
Cp2eb         p2eb   vss    6.4f
Crst          rst    vss    23f

* bias line
Ciref         iref   vss    43f

* DAC bottom plates, units 1-15 (p side then n side)
Cbp1          bp1    vss    50f
Cx1n_bp1      x1n    bp1    8.2f
Cinp_bp1      inp    bp1    18f
Cinn_bp1      inn    bp1    14f
Cbn10_bp1     bn10   bp1    31f
Cbn1_bp1      bn1    bp1    33f
Cbp2          bp2    vss    42f
Cvrefn_bp2    vrefn  bp2    23f
Cbn2_bp2      bn2    bp2    45f
Cbp2_bn3      bp2    bn3    19f
Cbp2_bn9      bp2    bn9    10f
Cbp2_bp9      bp2    bp9    8.8f
Cbp3          bp3    vss    40f
Cinp_bp3      inp    bp3    13f
Cinn_bp3      inn    bp3    10f
Cbn10_bp3     bn10   bp3    11f
Cbp10_bp3     bp10   bp3    10f
Cbn3_bp3      bn3    bp3    22f
Cbp3_bn4      bp3    bn4    19f
Cbp4          bp4    vss    43f
Cvrefn_bp4    vrefn  bp4    23f
Cbn11_bp4     bn11   bp4    14f
Cbp11_bp4     bp11   bp4    12f
Cbn4_bp4      bn4    bp4    43f
Cbp4_bn5      bp4    bn5    16f
Cbp5          bp5    vss    40f
Cinp_bp5      inp    bp5    13f
Cinn_bp5      inn    bp5    10f
Cbn12_bp5     bn12   bp5    16f
Cbp12_bp5     bp12   bp5    14f
Cbn5_bp5      bn5    bp5    19f
Cbp5_bn6      bp5    bn6    15f
Cbp6          bp6    vss    44f
Cvrefn_bp6    vrefn  bp6    23f
Cbn13_bp6     bn13   bp6    18f
Cbp13_bp6     bp13   bp6    16f
Cbn6_bp6      bn6    bp6    40f
Cbp6_bn7      bp6    bn7    12f
Cbp7          bp7    vss    40f
Cinp_bp7      inp    bp7    13f
Cinn_bp7      inn    bp7    10f
Cbn14_bp7     bn14   bp7    20f
Cbp14_bp7     bp14   bp7    18f
Cbn7_bp7      bn7    bp7    16f
Cbp7_bn8      bp7    bn8    12f
Cbp8          bp8    vss    44f
Cvrefn_bp8    vrefn  bp8    23f
Cbn15_bp8     bn15   bp8    22f
Cbp15_bp8     bp15   bp8    20f
Cbn8_bp8      bn8    bp8    36f
Cbp8_bn9      bp8    bn9    10f
Cbp9          bp9    vss    52f
Cinp_bp9      inp    bp9    5.0f
Cbn1_bp9      bn1    bp9    8.4f
Cbn9_bp9      bn9    bp9    18f
Cbp10         bp10   vss    54f
Cvrefn_bp10   vrefn  bp10   28f
Cbp10_bn2     bp10   bn2    11f
Cbn10_bp10    bn10   bp10   57f
Cbp10_bn11    bp10   bn11   28f
Cbp11         bp11   vss    43f
Cinp_bp11     inp    bp11   13f
Cinn_bp11     inn    bp11   10f
Cbp11_bn3     bp11   bn3    13f
Cbn11_bp11    bn11   bp11   30f
Cbp11_bn12    bp11   bn12   27f
Cbp12         bp12   vss    46f
Cvrefn_bp12   vrefn  bp12   23f
Cbp12_bn4     bp12   bn4    15f
Cbn12_bp12    bn12   bp12   50f
Cbp12_bn13    bp12   bn13   24f
Cbp13         bp13   vss    43f
Cinp_bp13     inp    bp13   13f
Cinn_bp13     inn    bp13   10f
Cbp13_bn5     bp13   bn5    17f
Cbn13_bp13    bn13   bp13   26f
Cbp13_bn14    bp13   bn14   24f
Cbp14         bp14   vss    46f
Cvrefn_bp14   vrefn  bp14   23f
Cbp14_bn6     bp14   bn6    20f
Cbn14_bp14    bn14   bp14   47f
Cbp14_bn15    bp14   bn15   21f
Cbp15         bp15   vss    43f
Cinp_bp15     inp    bp15   13f
Cinn_bp15     inn    bp15   10f
Cbp15_bn2     bp15   bn2    21f
Cbp15_bn7     bp15   bn7    22f
Cbn15_bp15    bn15   bp15   23f
Cbn1          bn1    vss    58f
Cx1p_bn1      x1p    bn1    12f
Cinn_bn1      inn    bn1    19f
Cvrefp_bn1    vrefp  bn1    20f
Cbn2          bn2    vss    53f
Cbn2_bn9      bn2    bn9    10f
Cbn3          bn3    vss    40f
Cinn_bn3      inn    bn3    14f
Cvrefp_bn3    vrefp  bn3    15f
Cbn10_bn3     bn10   bn3    11f
Cbn4          bn4    vss    53f
Cbn11_bn4     bn11   bn4    13f
Cbn5          bn5    vss    40f
Cinn_bn5      inn    bn5    14f
Cvrefp_bn5    vrefp  bn5    15f
Cbn12_bn5     bn12   bn5    15f
Cbn6          bn6    vss    53f
Cbn13_bn6     bn13   bn6    17f
Cbn7          bn7    vss    41f
Cinn_bn7      inn    bn7    14f
Cvrefp_bn7    vrefp  bn7    15f
Cbn14_bn7     bn14   bn7    19f
Cbn8          bn8    vss    49f
Cx1p_bn8      x1p    bn8    10f
Cx1n_bn8      x1n    bn8    10f
Cbn9          bn9    vss    39f
Cinn_bn9      inn    bn9    5.9f
Cvrefp_bn9    vrefp  bn9    14f
Cbn10         bn10   vss    65f
Cbn11         bn11   vss    41f
Cinn_bn11     inn    bn11   14f
Cvrefp_bn11   vrefp  bn11   15f
Cbn12         bn12   vss    55f
Cbn13         bn13   vss    41f
Cinn_bn13     inn    bn13   14f
Cvrefp_bn13   vrefp  bn13   15f
Cbn14         bn14   vss    55f
Cbn15         bn15   vss    49f
Cinn_bn15     inn    bn15   14f
Cvrefp_bn15   vrefp  bn15   15f

* OTA1: folding nodes, tail, sinks and their resistors
Cfoldn        foldn  vss    35f
Cvgp_foldn    vgp    foldn  7.4f
Cfoldn_tail   foldn  tail   16f
Cfoldp        foldp  vss    34f
Cvgn_foldp    vgn    foldp  7.0f
Cfoldp_tail   foldp  tail   14f
Ctail         tail   vss    20f
Cvgp_tail     vgp    tail   6.8f
Cvgn_tail     vgn    tail   6.6f
Ciref_tail    iref   tail   6.8f
Csinkn        sinkn  vss    19f
Csinkp        sinkp  vss    17f
Csrcn         srcn   vss    14f
Csrcp         srcp   vss    19f

* OTA1: bias branches
Cvbp          vbp    vss    58f
Cx1n_vbp      x1n    vbp    6.8f
Cfoldn_vbp    foldn  vbp    7.3f
Cfoldp_vbp    foldp  vbp    8.6f
Cvbpc         vbpc   vss    31f
Cx1p_vbpc     x1p    vbpc   7.2f
Cx1n_vbpc     x1n    vbpc   6.5f
Cvbnc         vbnc   vss    28f
Csinkn_vbnc   sinkn  vbnc   5.1f
Crc1          rc1    vss    9.4f
Crc2          rc2    vss    7.3f
Crc3          rc3    vss    7.4f
Crc4          rc4    vss    7.2f
Crb1          rb1    vss    11f
Crb2          rb2    vss    7.5f
Crb3          rb3    vss    7.6f
Crb4          rb4    vss    7.4f
Cvbn          vbn    vss    71f

* OTA1: CMFB node, phase-1 load plates, refresh capacitors
Ccmfb         cmfb   vss    55f
Cx1p_cmfb     x1p    cmfb   15f
Cx1n_cmfb     x1n    cmfb   5.4f
Cvcm_cmfb     vcm    cmfb   23f
Ccmfb_sinkp   cmfb   sinkp  6.0f
Ccmfb_srcn    cmfb   srcn   5.8f
Ccmfb_vbn     cmfb   vbn    11f
Ccmfb_lap     cmfb   lap    4.5f
Cdp           dp     vss    26f
Cx1p_dp       x1p    dp     47f
Cx1n_dp       x1n    dp     5.5f
Cdn           dn     vss    22f
Cx1n_dn       x1n    dn     46f
Cvcm_dn       vcm    dn     10f
Clap          lap    vss    30f
Clap_rap      lap    rap    6.6f
Clan          lan    vss    31f
Clan_ran      lan    ran    7.0f
Clan_rap      lan    rap    4.9f
Clbp          lbp    vss    31f
Cvbn_lbp      vbn    lbp    4.6f
Clbp_rbp      lbp    rbp    6.7f
Clbn          lbn    vss    31f
Clbn_rbn      lbn    rbn    7.1f
Clbn_rbp      lbn    rbp    5.0f
Crap          rap    vss    20f
Cran          ran    vss    18f
Cvbn_ran      vbn    ran    6.5f
Crbp          rbp    vss    20f
Crbn          rbn    vss    21f
.ends integ1_wires
