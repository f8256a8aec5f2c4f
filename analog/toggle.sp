* ------------------------------------------------------------------------------
* toggle.sp   odd and even cycle selects for the edge finders
* ------------------------------------------------------------------------------
.subckt toggle bclk bclkb enb p pb q qb vdd vss

* p toggles on rising bclk, pb follows one cycle later
Xphase   bclk    bclkb   pn      enb     p       vdd     vss     toggle_flop
Npp      pn      p       vdd     vdd     pmos_lvt  l=20n nfin=1     $ feedback only
Nnp      pn      p       vss     vss     nmos_lvt  l=20n nfin=1     $ feedback only
Xphaseb  bclk    bclkb   p       enb     pb      vdd     vss     toggle_flop

* q and qb take p and pb on rising bclkb
Xparity  bclkb   bclk    p       enb     q       vdd     vss     toggle_flop
Xparityb bclkb   bclk    pb      enb     qb      vdd     vss     toggle_flop

Cpn      pn      vss     {0.15f*wscale}
.ends toggle

* ------------------------------------------------------------------------------
* Rising-edge flop on complementary clocks, output held low while enb is high
* ------------------------------------------------------------------------------
.subckt toggle_flop clk clkb d enb out vdd vss

* The latches are dynamic, which the input rates allow (2.4 GHz at least). Benches start
* them from a supply ramp or from initial conditions, never from an operating point.

* master, open while clk is low
Npmd     mtop    d       vdd     vdd     pmos_lvt  l=20n nfin=1     $ minimum, timing is not critical
Npmc     master  clk     mtop    vdd     pmos_lvt  l=20n nfin=1     $ minimum
Nnmc     master  clkb    mbot    vss     nmos_lvt  l=20n nfin=1     $ minimum
Nnmd     mbot    d       vss     vss     nmos_lvt  l=20n nfin=1     $ minimum
Npmi     mout    master  vdd     vdd     pmos_lvt  l=20n nfin=1     $ minimum
Nnmi     mout    master  vss     vss     nmos_lvt  l=20n nfin=1     $ minimum

* slave, open while clk is high
Npsd     stop    mout    vdd     vdd     pmos_lvt  l=20n nfin=1     $ minimum
Npsc     slave   clkb    stop    vdd     pmos_lvt  l=20n nfin=1     $ minimum
Nnsc     slave   clk     sbot    vss     nmos_lvt  l=20n nfin=1     $ minimum
Nnsd     sbot    mout    vss     vss     nmos_lvt  l=20n nfin=1     $ minimum

* output with reset
Npoe     otop    enb     vdd     vdd     pmos_lvt  l=20n nfin=4     $ stacked pair matches one nfin=2 pull-down
Npos     out     slave   otop    vdd     pmos_lvt  l=20n nfin=4     $ stacked with the reset device
Nnos     out     slave   vss     vss     nmos_lvt  l=20n nfin=4     $ ends each finder's window promptly
Nnoe     out     enb     vss     vss     nmos_lvt  l=20n nfin=1     $ reset only

Cmtop    mtop    vss     {0.15f*wscale}
Cmaster  master  vss     {0.15f*wscale}
Cmbot    mbot    vss     {0.15f*wscale}
Cmout    mout    vss     {0.15f*wscale}
Cstop    stop    vss     {0.15f*wscale}
Cslave   slave   vss     {0.15f*wscale}
Csbot    sbot    vss     {0.15f*wscale}
Cotop    otop    vss     {0.15f*wscale}
.ends toggle_flop
