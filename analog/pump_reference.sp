* ------------------------------------------------------------------------------
* pump_reference.sp   switched-capacitor pump current reference
* ------------------------------------------------------------------------------

.subckt pump_reference rclk ibias vdd vss

* non-overlapping phases
Nckp   rclkb rclk  vdd  vdd pmos_slvt l=20n nfin=1   $ minimum, light load on rclk
Nckn   rclkb rclk  vss  vss nmos_slvt l=20n nfin=1   $ minimum, light load on rclk

Na1p   a1s   rclkb vdd  vdd pmos_slvt l=20n nfin=2   $ nor, series pair
Na2p   n1    ph2   a1s  vdd pmos_slvt l=20n nfin=2   $ nor, series pair
Na1n   n1    rclkb vss  vss nmos_slvt l=20n nfin=1   $ nor
Na2n   n1    ph2   vss  vss nmos_slvt l=20n nfin=1   $ nor
Nb1p   n1b   n1    vdd  vdd pmos_slvt l=20n nfin=1   $ buffer, sets non-overlap
Nb1n   n1b   n1    vss  vss nmos_slvt l=20n nfin=1   $ buffer, sets non-overlap
Nc1p   ph1   n1b   vdd  vdd pmos_slvt l=20n nfin=1   $ drives one switch
Nc1n   ph1   n1b   vss  vss nmos_slvt l=20n nfin=1   $ drives one switch

Na3p   a3s   rclk  vdd  vdd pmos_slvt l=20n nfin=2   $ nor, series pair
Na4p   n2    ph1   a3s  vdd pmos_slvt l=20n nfin=2   $ nor, series pair
Na3n   n2    rclk  vss  vss nmos_slvt l=20n nfin=1   $ nor
Na4n   n2    ph1   vss  vss nmos_slvt l=20n nfin=1   $ nor
Nb2p   n2b   n2    vdd  vdd pmos_slvt l=20n nfin=1   $ buffer, sets non-overlap
Nb2n   n2b   n2    vss  vss nmos_slvt l=20n nfin=1   $ buffer, sets non-overlap
Nc2p   ph2   n2b   vdd  vdd pmos_slvt l=20n nfin=1   $ drives one switch
Nc2n   ph2   n2b   vss  vss nmos_slvt l=20n nfin=1   $ drives one switch

* switched capacitor, I_ref = C_sc * V_ref * F_ref
* C_sc sets the pump current (I_cp = 4 * I_ref). Switch and wiring capacitance
* adds about 0.9 fF to it. Scale this line to move I_cp, because the loop gain
* follows C_sc / C_loop.
Csc    top   vss   {2.7f*cscale}
Nsw1   xnode ph1   top  vss nmos_slvt l=20n nfin=3   $ settles C_sc within a phase at ss
Nsw2   top   ph2   vss  vss nmos_slvt l=20n nfin=3   $ settles C_sc within a phase at ss
Cx     xnode vss   {20f*cscale}

* reference voltage, VDD/2
Rtop   vdd   vref  {200k*rscale}
Rbot   vref  vss   {200k*rscale}
Cref   vref  vss   {20f*cscale}

* amplifier tail bias
* With rclk stopped the follower carries no current, so its gate starts about
* 0.19 V low. The tail and the small Cgate let the gate slew there within 1 ns
* of the first rclk edge, and the small Cx keeps the follower pole above the
* loop's crossover.
Rtail  vdd   nbias {15k*rscale}
Nbd    nbias nbias vss  vss nmos_slvt l=40n nfin=1   $ diode for the tail
Ntail  tail  nbias vss  vss nmos_slvt l=40n nfin=1   $ 17 uA tail at tt, slews Cgate

* one-stage amplifier driving the follower that holds xnode at vref
Nin1   d1    vref  tail vss nmos_slvt l=20n nfin=2   $ input pair
Nin2   gate  xnode tail vss nmos_slvt l=20n nfin=2   $ input pair
Nld1   d1    d1    vdd  vdd pmos_slvt l=40n nfin=1   $ mirror load
Nld2   gate  d1    vdd  vdd pmos_slvt l=40n nfin=1   $ mirror load
Cgate  gate  vss   {25f*cscale}

* follower and mirrors to ibias
Nfol   dp    gate  xnode vss nmos_slvt l=20n nfin=4  $ wide, low Vgs keeps the amplifier output in range
Npd    dp    dp    vdd  vdd pmos_slvt l=20n nfin=4   $ wide, low drop keeps the follower saturated
Npm    ibias dp    vdd  vdd pmos_slvt l=20n nfin=4   $ 1:1 with the diode
Nnd    ibias ibias vss  vss nmos_slvt l=80n nfin=4   $ unit line of the pump sources
Cib    ibias vss   {20f*cscale}

Crclkb rclkb vss {0.15f*wscale}
Ca1s   a1s   vss {0.15f*wscale}
Ca3s   a3s   vss {0.15f*wscale}
Cn1    n1    vss {0.15f*wscale}
Cn1b   n1b   vss {0.15f*wscale}
Cn2    n2    vss {0.15f*wscale}
Cn2b   n2b   vss {0.15f*wscale}
Cph1   ph1   vss {0.15f*wscale}
Cph2   ph2   vss {0.15f*wscale}
Ctop   top   vss {0.15f*wscale}
Cnbias nbias vss {0.15f*wscale}
Ctail  tail  vss {0.15f*wscale}
Cd1    d1    vss {0.15f*wscale}
Cdp    dp    vss {0.15f*wscale}
Cxnode xnode vss {0.15f*wscale}
Cvref  vref  vss {0.15f*wscale}
Cgatew gate  vss {0.15f*wscale}
.ends pump_reference
