* ------------------------------------------------------------------------------
* toggle.sp   odd and even cycle toggles for the edge finders
* ------------------------------------------------------------------------------
.subckt toggle bclk bclkb enb p pb q qb vdd vss

* p toggles on rising bclk
Xphase   bclk    bclkb   pb      enb     p       vdd     vss     toggle_flop
Npp      pb      p       vdd     vdd     pmos_lvt  l=20n nfin=4     $ drives finder and clock gates
Nnp      pb      p       vss     vss     nmos_lvt  l=20n nfin=2     $ half the pull-up fins, PMOS is weaker

* q takes p on falling bclk
Xparity  bclkb   bclk    p       enb     q       vdd     vss     toggle_flop
Npq      qb      q       vdd     vdd     pmos_lvt  l=20n nfin=4     $ drives finder and clock gates
Nnq      qb      q       vss     vss     nmos_lvt  l=20n nfin=2     $ half the pull-up fins, PMOS is weaker
.ends toggle

* ------------------------------------------------------------------------------
* Rising-edge flop on complementary clocks, output held low while enb is high
* ------------------------------------------------------------------------------
.subckt toggle_flop clk clkb d enb out vdd vss

* master, open while clk is low
Npmd     mtop    d       vdd     vdd     pmos_lvt  l=20n nfin=1     $ minimum, timing is not critical
Npmc     master  clk     mtop    vdd     pmos_lvt  l=20n nfin=1     $ minimum
Nnmc     master  clkb    mbot    vss     nmos_lvt  l=20n nfin=1     $ minimum
Nnmd     mbot    d       vss     vss     nmos_lvt  l=20n nfin=1     $ minimum
Npmi     mout    master  vdd     vdd     pmos_lvt  l=20n nfin=1     $ minimum
Nnmi     mout    master  vss     vss     nmos_lvt  l=20n nfin=1     $ minimum

* master keeper, on while clk is high, so that every node has a defined operating point
Npmkd    mktop   mout    vdd     vdd     pmos_lvt  l=20n nfin=1     $ minimum keeper
Npmkc    master  clkb    mktop   vdd     pmos_lvt  l=20n nfin=1     $ minimum keeper
Nnmkc    master  clk     mkbot   vss     nmos_lvt  l=20n nfin=1     $ minimum keeper
Nnmkd    mkbot   mout    vss     vss     nmos_lvt  l=20n nfin=1     $ minimum keeper

* slave, open while clk is high
Npsd     stop    mout    vdd     vdd     pmos_lvt  l=20n nfin=1     $ minimum
Npsc     slave   clkb    stop    vdd     pmos_lvt  l=20n nfin=1     $ minimum
Nnsc     slave   clk     sbot    vss     nmos_lvt  l=20n nfin=1     $ minimum
Nnsd     sbot    mout    vss     vss     nmos_lvt  l=20n nfin=1     $ minimum

* output with reset
Npoe     otop    enb     vdd     vdd     pmos_lvt  l=20n nfin=4     $ stacked pair matches one nfin=2 pull-down
Npos     out     slave   otop    vdd     pmos_lvt  l=20n nfin=4     $ stacked with the reset device
Nnos     out     slave   vss     vss     nmos_lvt  l=20n nfin=2     $ drives finder and clock gates
Nnoe     out     enb     vss     vss     nmos_lvt  l=20n nfin=1     $ reset only

* slave keeper, on while clk is low
Npkd     ktop    out     vdd     vdd     pmos_lvt  l=20n nfin=1     $ minimum keeper
Npkc     slave   clk     ktop    vdd     pmos_lvt  l=20n nfin=1     $ minimum keeper
Nnkc     slave   clkb    kbot    vss     nmos_lvt  l=20n nfin=1     $ minimum keeper
Nnkd     kbot    out     vss     vss     nmos_lvt  l=20n nfin=1     $ minimum keeper

Cmtop    mtop    vss     {0.15f*wscale}
Cmaster  master  vss     {0.15f*wscale}
Cmbot    mbot    vss     {0.15f*wscale}
Cmout    mout    vss     {0.15f*wscale}
Cmktop   mktop   vss     {0.15f*wscale}
Cmkbot   mkbot   vss     {0.15f*wscale}
Cstop    stop    vss     {0.15f*wscale}
Cslave   slave   vss     {0.15f*wscale}
Csbot    sbot    vss     {0.15f*wscale}
Cotop    otop    vss     {0.15f*wscale}
Cktop    ktop    vss     {0.15f*wscale}
Ckbot    kbot    vss     {0.15f*wscale}
.ends toggle_flop
