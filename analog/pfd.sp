* ------------------------------------------------------------------------------
* pfd.sp   tri-state phase-frequency detector with start gate
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Edge-armed flop, D tied high
* ------------------------------------------------------------------------------

* The arm node is set while the clock is low and cleared by rst or by a low enr,
* so a release during a high clock waits for the next rising edge. It floats
* for at most one period, which leakage at 125 C moves by a few mV.
.subckt pfd_flop clk rst enr enrb hold out outb vdd vss
Narmp1 arms1 rst  vdd   vdd pmos_slvt l=20n nfin=1   $ arming is not timed, keeps rst light
Narmp2 arms2 enrb arms1 vdd pmos_slvt l=20n nfin=1   $ arming is not timed
Narmp3 arm   clk  arms2 vdd pmos_slvt l=20n nfin=2   $ arming is not timed
Nclr   arm   rst  vss   vss nmos_slvt l=20n nfin=5   $ clear edge sets reset width, sized to the 6-fin release gate
Nstop  arm   enrb vss   vss nmos_slvt l=20n nfin=1   $ start gate clear

* hold is low while armed and clock high
Nnp1   hold  clk  vdd   vdd pmos_slvt l=20n nfin=2   $ release edge
Nnp2   hold  arm  vdd   vdd pmos_slvt l=20n nfin=6   $ release edge sets reset width, 6 fins for doubled wire loads
Nnn1   hold  clk  mid   vss nmos_slvt l=20n nfin=3   $ stacked pair, set edge
Nnn2   mid   arm  vss   vss nmos_slvt l=20n nfin=3   $ stacked pair, set edge

* complementary outputs
Nop    out   hold vdd   vdd pmos_slvt l=20n nfin=4   $ drives pump switches
Non    out   hold vss   vss nmos_slvt l=20n nfin=3   $ drives pump switches
Ntgn   hold  vdd  outb  vss nmos_slvt l=20n nfin=1   $ pass gate, at nfin 2 it led the inverter by 1.4 ps
Ntgp   hold  vss  outb  vdd pmos_slvt l=20n nfin=1   $ pass gate, at nfin 2 it led the inverter by 1.4 ps

Carms1 arms1 vss {0.15f*wscale}
Carms2 arms2 vss {0.15f*wscale}
Carm   arm   vss {0.15f*wscale}
Cmid   mid   vss {0.15f*wscale}
.ends pfd_flop

* ------------------------------------------------------------------------------
* Detector
* ------------------------------------------------------------------------------

.subckt pfd ref fb clk en up upb dn dnb vdd vss
Xup ref rstd enr enrb holdup up upb vdd vss pfd_flop
Xdn fb  rstd enr enrb holddn dn dnb vdd vss pfd_flop

* reset while both holds are low
Nrp1   rsts  holdup vdd  vdd pmos_slvt l=20n nfin=6   $ series pair, rising edge sets reset width, 6 fins for doubled wire loads
Nrp2   rst   holddn rsts vdd pmos_slvt l=20n nfin=6   $ series pair, rising edge sets reset width, 6 fins for doubled wire loads
Nrn1   rst   holdup vss  vss nmos_slvt l=20n nfin=1   $ release only
Nrn2   rst   holddn vss  vss nmos_slvt l=20n nfin=1   $ release only

* The reset is delayed by two inverters, so the later output still reaches the
* rail and the pump sees no dead zone around zero phase error. The path is sized
* so that doubled wire loads at ss keep the pulse well under 30 ps.
Nd1p   rsti  rst    vdd  vdd pmos_slvt l=20n nfin=3   $ delay, sized to the second inverter
Nd1n   rsti  rst    vss  vss nmos_slvt l=20n nfin=3   $ delay, sized to the second inverter
Nd2p   rstd  rsti   vdd  vdd pmos_slvt l=20n nfin=4   $ drives two 5-fin clears and two arming gates
Nd2n   rstd  rsti   vss  vss nmos_slvt l=20n nfin=4   $ drives two 5-fin clears and two arming gates

* start gate, en retimed on the falling edge of clk
* A release on the falling edge pairs each reference edge with the tap 8 edge of
* the one before it for any line delay from T/2 to 3T/2. clk is tap 0 through a
* third buffer like those of ref and fb, so the latch loads neither of them.
Nckp   clkb  clk  vdd  vdd pmos_slvt l=20n nfin=1   $ local clock inverse
Nckn   clkb  clk  vss  vss nmos_slvt l=20n nfin=1   $ local clock inverse

Nm1p   m1s   en   vdd  vdd pmos_lvt  l=20n nfin=1   $ master input, open while clk high
Nm2p   m     clkb m1s  vdd pmos_lvt  l=20n nfin=1   $ master input, open while clk high
Nm2n   m     clk  m1n  vss nmos_lvt  l=20n nfin=1   $ master input, open while clk high
Nm1n   m1n   en   vss  vss nmos_lvt  l=20n nfin=1   $ master input, open while clk high
Nmip   mb    m    vdd  vdd pmos_lvt  l=20n nfin=1   $ master loop
Nmin   mb    m    vss  vss nmos_lvt  l=20n nfin=1   $ master loop
Nk1p   k1s   mb   vdd  vdd pmos_lvt  l=20n nfin=1   $ master hold, open while clk low
Nk2p   m     clk  k1s  vdd pmos_lvt  l=20n nfin=1   $ master hold, open while clk low
Nk2n   m     clkb k1n  vss nmos_lvt  l=20n nfin=1   $ master hold, open while clk low
Nk1n   k1n   mb   vss  vss nmos_lvt  l=20n nfin=1   $ master hold, open while clk low

Ns1p   s1s   m    vdd  vdd pmos_lvt  l=20n nfin=1   $ slave input, open while clk low
Ns2p   enr   clk  s1s  vdd pmos_lvt  l=20n nfin=1   $ slave input, open while clk low
Ns2n   enr   clkb s1n  vss nmos_lvt  l=20n nfin=1   $ slave input, open while clk low
Ns1n   s1n   m    vss  vss nmos_lvt  l=20n nfin=1   $ slave input, open while clk low
Nsip   enrb  enr  vdd  vdd pmos_lvt  l=20n nfin=1   $ slave loop, also clears both arms
Nsin   enrb  enr  vss  vss nmos_lvt  l=20n nfin=1   $ slave loop, also clears both arms
Nh1p   h1s   enrb vdd  vdd pmos_lvt  l=20n nfin=1   $ slave hold, open while clk high
Nh2p   enr   clkb h1s  vdd pmos_lvt  l=20n nfin=1   $ slave hold, open while clk high
Nh2n   enr   clk  h1n  vss nmos_lvt  l=20n nfin=1   $ slave hold, open while clk high
Nh1n   h1n   enrb vss  vss nmos_lvt  l=20n nfin=1   $ slave hold, open while clk high

* A low en clears both latches at once, not only through their clocked paths. At power-up
* the latch can come up set, and the detector then pumps the preset vctrl before en rises.
Nenp   enb   en   vdd  vdd pmos_lvt  l=20n nfin=1   $ local en inverse
Nenn   enb   en   vss  vss nmos_lvt  l=20n nfin=1   $ local en inverse
Nclm   m     en   vdd  vdd pmos_lvt  l=20n nfin=3   $ sets the master while en is low, beats its 1-fin hold stack
Ncls   enr   enb  vss  vss nmos_lvt  l=20n nfin=2   $ clears the slave while en is low, beats its 1-fin hold stack

Crst    rst    vss {0.15f*wscale}
Crsti   rsti   vss {0.15f*wscale}
Crstd   rstd   vss {0.15f*wscale}
Crsts   rsts   vss {0.15f*wscale}
Choldup holdup vss {0.15f*wscale}
Cholddn holddn vss {0.15f*wscale}
Cenr    enr    vss {0.15f*wscale}
Cenrb   enrb   vss {0.15f*wscale}
Cclkb   clkb   vss {0.15f*wscale}
Cm      m      vss {0.15f*wscale}
Cmb     mb     vss {0.15f*wscale}
Cm1s    m1s    vss {0.15f*wscale}
Cm1n    m1n    vss {0.15f*wscale}
Ck1s    k1s    vss {0.15f*wscale}
Ck1n    k1n    vss {0.15f*wscale}
Cs1s    s1s    vss {0.15f*wscale}
Cs1n    s1n    vss {0.15f*wscale}
Ch1s    h1s    vss {0.15f*wscale}
Ch1n    h1n    vss {0.15f*wscale}
Cenb    enb    vss {0.15f*wscale}
.ends pfd
