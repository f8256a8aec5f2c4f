* ------------------------------------------------------------------------------
* vc_monitor.sp   clocked window comparators on vctrl
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* NMOS-input StrongARM latch with NAND SR output, q = 1 when inp > inm
* ------------------------------------------------------------------------------

.subckt vc_compare_n inp inm clk q vdd vss
Ntail  tail  clk  vss  vss nmos_slvt l=20n nfin=2   $ evaluate switch
Nin1   x1    inp  tail vss nmos_slvt l=20n nfin=2   $ input pair, one gate on vctrl
Nin2   x2    inm  tail vss nmos_slvt l=20n nfin=2   $ input pair
Nl1    o1    o2   x1   vss nmos_slvt l=20n nfin=1   $ latch
Nl2    o2    o1   x2   vss nmos_slvt l=20n nfin=1   $ latch
Npl1   o1    o2   vdd  vdd pmos_slvt l=20n nfin=1   $ latch
Npl2   o2    o1   vdd  vdd pmos_slvt l=20n nfin=1   $ latch
Nr1    o1    clk  vdd  vdd pmos_slvt l=20n nfin=1   $ precharge
Nr2    o2    clk  vdd  vdd pmos_slvt l=20n nfin=1   $ precharge
Nr3    x1    clk  vdd  vdd pmos_slvt l=20n nfin=1   $ precharge
Nr4    x2    clk  vdd  vdd pmos_slvt l=20n nfin=1   $ precharge

Ns1p   q     o1   vdd  vdd pmos_lvt  l=20n nfin=1   $ set-reset latch
Ns2p   q     qb   vdd  vdd pmos_lvt  l=20n nfin=1   $ set-reset latch
Ns1n   q     o1   sq   vss nmos_lvt  l=20n nfin=1   $ set-reset latch
Ns2n   sq    qb   vss  vss nmos_lvt  l=20n nfin=1   $ set-reset latch
Nr1p   qb    o2   vdd  vdd pmos_lvt  l=20n nfin=1   $ set-reset latch
Nr2p   qb    q    vdd  vdd pmos_lvt  l=20n nfin=1   $ set-reset latch
Nr1n   qb    o2   sqb  vss nmos_lvt  l=20n nfin=1   $ set-reset latch
Nr2n   sqb   q    vss  vss nmos_lvt  l=20n nfin=1   $ set-reset latch

Ctail  tail  vss {0.15f*wscale}
Cx1    x1    vss {0.15f*wscale}
Cx2    x2    vss {0.15f*wscale}
Co1    o1    vss {0.15f*wscale}
Co2    o2    vss {0.15f*wscale}
Cqb    qb    vss {0.15f*wscale}
Csq    sq    vss {0.15f*wscale}
Csqb   sqb   vss {0.15f*wscale}
.ends vc_compare_n

* ------------------------------------------------------------------------------
* PMOS-input StrongARM latch with NOR SR output, q = 1 when inp > inm
* ------------------------------------------------------------------------------

* The two lower thresholds sit near 0.2 V, where an NMOS pair has almost no
* gate drive, so they use the PMOS dual.
.subckt vc_compare_p inp inm clkb q vdd vss
Nptail tail  clkb vdd  vdd pmos_slvt l=20n nfin=2   $ evaluate switch
Npin1  y1    inp  tail vdd pmos_slvt l=20n nfin=2   $ input pair, one gate on vctrl
Npin2  y2    inm  tail vdd pmos_slvt l=20n nfin=2   $ input pair
Npl1   o1    o2   y1   vdd pmos_slvt l=20n nfin=1   $ latch
Npl2   o2    o1   y2   vdd pmos_slvt l=20n nfin=1   $ latch
Nl1    o1    o2   vss  vss nmos_slvt l=20n nfin=1   $ latch
Nl2    o2    o1   vss  vss nmos_slvt l=20n nfin=1   $ latch
Nr1    o1    clkb vss  vss nmos_slvt l=20n nfin=1   $ discharge
Nr2    o2    clkb vss  vss nmos_slvt l=20n nfin=1   $ discharge
Nr3    y1    clkb vss  vss nmos_slvt l=20n nfin=1   $ discharge
Nr4    y2    clkb vss  vss nmos_slvt l=20n nfin=1   $ discharge

Ns1p   sq    o1   vdd  vdd pmos_lvt  l=20n nfin=1   $ set-reset latch
Ns2p   q     qb   sq   vdd pmos_lvt  l=20n nfin=1   $ set-reset latch
Ns1n   q     o1   vss  vss nmos_lvt  l=20n nfin=1   $ set-reset latch
Ns2n   q     qb   vss  vss nmos_lvt  l=20n nfin=1   $ set-reset latch
Nr1p   sqb   o2   vdd  vdd pmos_lvt  l=20n nfin=1   $ set-reset latch
Nr2p   qb    q    sqb  vdd pmos_lvt  l=20n nfin=1   $ set-reset latch
Nr1n   qb    o2   vss  vss nmos_lvt  l=20n nfin=1   $ set-reset latch
Nr2n   qb    q    vss  vss nmos_lvt  l=20n nfin=1   $ set-reset latch

Ctail  tail  vss {0.15f*wscale}
Cy1    y1    vss {0.15f*wscale}
Cy2    y2    vss {0.15f*wscale}
Co1    o1    vss {0.15f*wscale}
Co2    o2    vss {0.15f*wscale}
Cqb    qb    vss {0.15f*wscale}
Csq    sq    vss {0.15f*wscale}
Csqb   sqb   vss {0.15f*wscale}
.ends vc_compare_p

* ------------------------------------------------------------------------------
* Monitor
* ------------------------------------------------------------------------------

.subckt vc_monitor vctrl clk vc_min vc_low vc_high vc_max vdd vss

* thresholds, 20 6 18 6 20 parts of VDD from vss
* The taps are 0.2 V, 20% and 80% of the window and VDD - 0.2 V at 0.7 V.
Rl1    vss   tmin  {100k*rscale}
Rl2    tmin  tlow  {30k*rscale}
Rl3    tlow  thigh {90k*rscale}
Rl4    thigh tmax  {30k*rscale}
Rl5    tmax  vdd   {100k*rscale}

* The latches kick charge back into their inputs as they resolve. The taps are
* held by capacitors because the ladder alone would let a tap move by tens of mV.
Cdmin  tmin  vss   {50f*cscale}
Cdlow  tlow  vss   {50f*cscale}
Cdhigh thigh vss   {50f*cscale}
Cdmax  tmax  vss   {50f*cscale}

Nckp   clkb  clk  vdd  vdd pmos_slvt l=20n nfin=2   $ drives two PMOS tails and eight discharges
Nckn   clkb  clk  vss  vss nmos_slvt l=20n nfin=2   $ drives two PMOS tails and eight discharges

Xmin   vctrl tmin  clkb vc_min  vdd vss vc_compare_p
Xlow   vctrl tlow  clkb vc_low  vdd vss vc_compare_p
Xhigh  vctrl thigh clk  vc_high vdd vss vc_compare_n
Xmax   vctrl tmax  clk  vc_max  vdd vss vc_compare_n

Ctmin  tmin  vss {0.15f*wscale}
Ctlow  tlow  vss {0.15f*wscale}
Cthigh thigh vss {0.15f*wscale}
Ctmax  tmax  vss {0.15f*wscale}
Cclkb  clkb  vss {0.15f*wscale}
.ends vc_monitor
