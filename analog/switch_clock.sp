* ------------------------------------------------------------------------------
* switch_clock.sp   delayed clocks for the edge-finder ramp switches
* ------------------------------------------------------------------------------
.subckt switch_clock bclk bclkb sclk sclkb vdd vss

* The ramp switches run on these copies, two gates later than bclk and bclkb, so that every
* finder's precharge and offset storage, which end on the undelayed clock, are over before its
* measure begins. Both chains are alike and every stage has two units, so that their offsets
* average.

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

Ct1      t1      vss     {0.15f*wscale}
Cc1      c1      vss     {0.15f*wscale}
.ends switch_clock
