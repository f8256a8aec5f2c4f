* ------------------------------------------------------------------------------
* switch_clock.sp   delayed clocks for the edge-finder switches and windows
* ------------------------------------------------------------------------------
.subckt switch_clock bclk bclkb sclk sclkb wclk wclkb vdd vss

* The ramp switches run on these copies, two gates later than bclk and bclkb. Each finder's
* precharge and offset storage end on a window clock one gate after bclk or bclkb, so they are
* over before its measure begins. Both chains are alike and every stage has two units, so that
* their offsets average.

* true chain
Npt1a    t1      bclk    vdd     vdd     pmos_lvt  l=20n nfin=1     $ light load on bclk, two units
Npt1b    t1      bclk    vdd     vdd     pmos_lvt  l=20n nfin=1     $ second unit
Nnt1a    t1      bclk    vss     vss     nmos_lvt  l=20n nfin=1     $ light load on bclk, two units
Nnt1b    t1      bclk    vss     vss     nmos_lvt  l=20n nfin=1     $ second unit
Npt2a    sclk    t1      vdd     vdd     pmos_lvt  l=20n nfin=2     $ drives the clock gates of two finders
Npt2b    sclk    t1      vdd     vdd     pmos_lvt  l=20n nfin=2     $ second unit
Nnt2a    sclk    t1      vss     vss     nmos_lvt  l=20n nfin=2     $ drives the clock gates of two finders
Nnt2b    sclk    t1      vss     vss     nmos_lvt  l=20n nfin=2     $ second unit

* complement chain
Npc1a    c1      bclkb   vdd     vdd     pmos_lvt  l=20n nfin=1     $ same as the true chain
Npc1b    c1      bclkb   vdd     vdd     pmos_lvt  l=20n nfin=1     $ second unit
Nnc1a    c1      bclkb   vss     vss     nmos_lvt  l=20n nfin=1     $ same as the true chain
Nnc1b    c1      bclkb   vss     vss     nmos_lvt  l=20n nfin=1     $ second unit
Npc2a    sclkb   c1      vdd     vdd     pmos_lvt  l=20n nfin=2     $ same as the true chain
Npc2b    sclkb   c1      vdd     vdd     pmos_lvt  l=20n nfin=2     $ second unit
Nnc2a    sclkb   c1      vss     vss     nmos_lvt  l=20n nfin=2     $ same as the true chain
Nnc2b    sclkb   c1      vss     vss     nmos_lvt  l=20n nfin=2     $ second unit

* window clocks, each the inverse of the other input clock
* A window clock sets no measured phase, so the skew between bclk and bclkb does not reach
* the edges through it. Taking one gate here lengthens every zeroing window by one gate.
Npw1a    wclk    bclkb   vdd     vdd     pmos_lvt  l=20n nfin=8     $ precharge and zeroing gates of four finders
Npw1b    wclk    bclkb   vdd     vdd     pmos_lvt  l=20n nfin=8     $ second unit
Nnw1a    wclk    bclkb   vss     vss     nmos_lvt  l=20n nfin=6     $ precharge and zeroing gates of four finders
Nnw1b    wclk    bclkb   vss     vss     nmos_lvt  l=20n nfin=6     $ second unit
Npw2a    wclkb   bclk    vdd     vdd     pmos_lvt  l=20n nfin=8     $ same as wclk
Npw2b    wclkb   bclk    vdd     vdd     pmos_lvt  l=20n nfin=8     $ second unit
Nnw2a    wclkb   bclk    vss     vss     nmos_lvt  l=20n nfin=6     $ same as wclk
Nnw2b    wclkb   bclk    vss     vss     nmos_lvt  l=20n nfin=6     $ second unit

Ct1      t1      vss     {0.15f*wscale}
Cc1      c1      vss     {0.15f*wscale}
.ends switch_clock
