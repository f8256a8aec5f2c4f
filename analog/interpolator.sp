* ------------------------------------------------------------------------------
* interpolator.sp   128-code current-integrating phase interpolator
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Static gates
* ------------------------------------------------------------------------------

.subckt interp_inv a y vdd vss
Nn  y  a  vss vss nmos_lvt l=20n nfin=1     $ static select, minimum
Np  y  a  vdd vdd pmos_lvt l=20n nfin=1     $ static select, minimum
.ends interp_inv

.subckt interp_nand2 a b y vdd vss
Nna y  a  m   vss nmos_lvt l=20n nfin=1     $ static select, minimum
Nnb m  b  vss vss nmos_lvt l=20n nfin=1     $ static select, minimum
Npa y  a  vdd vdd pmos_lvt l=20n nfin=1     $ static select, minimum
Npb y  b  vdd vdd pmos_lvt l=20n nfin=1     $ static select, minimum
Cm  m  vss {0.15f*wscale}
.ends interp_nand2

.subckt interp_aoi22 a1 a2 b1 b2 y vdd vss
Nna1 y  a1 ma  vss nmos_lvt l=20n nfin=1    $ static select, minimum
Nna2 ma a2 vss vss nmos_lvt l=20n nfin=1    $ static select, minimum
Nnb1 y  b1 mb  vss nmos_lvt l=20n nfin=1    $ static select, minimum
Nnb2 mb b2 vss vss nmos_lvt l=20n nfin=1    $ static select, minimum
Npa1 mp a1 vdd vdd pmos_lvt l=20n nfin=1    $ static select, minimum
Npa2 mp a2 vdd vdd pmos_lvt l=20n nfin=1    $ static select, minimum
Npb1 y  b1 mp  vdd pmos_lvt l=20n nfin=1    $ static select, minimum
Npb2 y  b2 mp  vdd pmos_lvt l=20n nfin=1    $ static select, minimum
Cma ma vss {0.15f*wscale}
Cmb mb vss {0.15f*wscale}
Cmp mp vss {0.15f*wscale}
.ends interp_aoi22

* Unit select drivers are sized with the group they drive, so that every select net recovers
* from the summing node's swing (coupled through the unit gates) equally fast.
.subckt interp_drv2 a y vdd vss
Nn  y  a  vss vss nmos_lvt l=20n nfin=2     $ two unit gates
Np  y  a  vdd vdd pmos_lvt l=20n nfin=2     $ two unit gates
.ends interp_drv2

.subckt interp_drv4 a y vdd vss
Nn  y  a  vss vss nmos_lvt l=20n nfin=4     $ four unit gates
Np  y  a  vdd vdd pmos_lvt l=20n nfin=4     $ four unit gates
.ends interp_drv4

.subckt interp_drv8 a y vdd vss
Nn  y  a  vss vss nmos_lvt l=20n nfin=8     $ eight unit gates
Np  y  a  vdd vdd pmos_lvt l=20n nfin=8     $ eight unit gates
.ends interp_drv8

* ------------------------------------------------------------------------------
* Phase path
* ------------------------------------------------------------------------------

.subckt interp_tristate in en enb y vdd vss
Npd hp in  vdd vdd pmos_lvt l=20n nfin=2    $ input under 2 fF, drives the mux node
Npe y  enb hp  vdd pmos_lvt l=20n nfin=2    $ matches the data device
Nne y  en  ln  vss nmos_lvt l=20n nfin=2    $ matches the data device
Nnd ln in  vss vss nmos_lvt l=20n nfin=2    $ input under 2 fF, drives the mux node
Chp hp vss {0.15f*wscale}
Cln ln vss {0.15f*wscale}
.ends interp_tristate

* Four stages of delay put the unit switches about 10 ps behind the precharge control, so the
* precharge is off before any unit starts to discharge the summing node.
.subckt interp_phasebuf in out vdd vss
Nan a   in vss vss nmos_lvt l=20n nfin=1    $ delay, light load on the mux node
Nap a   in vdd vdd pmos_lvt l=20n nfin=1    $ delay, light load on the mux node
Nbn b   a  vss vss nmos_lvt l=20n nfin=1    $ delay
Nbp b   a  vdd vdd pmos_lvt l=20n nfin=1    $ delay
Ncn c   b  vss vss nmos_lvt l=20n nfin=1    $ delay
Ncp c   b  vdd vdd pmos_lvt l=20n nfin=1    $ delay
Ndn d   c  vss vss nmos_lvt l=20n nfin=1    $ delay
Ndp d   c  vdd vdd pmos_lvt l=20n nfin=1    $ delay
Nun out d  vss vss nmos_lvt l=20n nfin=2    $ sixteen unit switch gates
Nup out d  vdd vdd pmos_lvt l=20n nfin=2    $ sixteen unit switch gates
Ca  a vss {0.15f*wscale}
Cb  b vss {0.15f*wscale}
Cc  c vss {0.15f*wscale}
Cd  d vss {0.15f*wscale}
.ends interp_phasebuf

* Precharge control, high while either phase is high. The NAND is minimum size and has both
* stacking orders, so the earlier and the later phase of a pair see the same load.
.subckt interp_precharge a b y vdd vss
Nna1 n  a  ma  vss nmos_lvt l=20n nfin=1    $ light load on the mux node
Nnb1 ma b  vss vss nmos_lvt l=20n nfin=1    $ light load on the mux node
Nnb2 n  b  mb  vss nmos_lvt l=20n nfin=1    $ light load on the mux node
Nna2 mb a  vss vss nmos_lvt l=20n nfin=1    $ light load on the mux node
Npa  n  a  vdd vdd pmos_lvt l=20n nfin=1    $ light load on the mux node
Npb  n  b  vdd vdd pmos_lvt l=20n nfin=1    $ light load on the mux node
Nin  nb n  vss vss nmos_lvt l=20n nfin=1    $ taper
Nip  nb n  vdd vdd pmos_lvt l=20n nfin=1    $ taper
Non  y  nb vss vss nmos_lvt l=20n nfin=3    $ drives the precharge gate
Nop  y  nb vdd vdd pmos_lvt l=20n nfin=4    $ drives the precharge gate
Cma ma vss {0.15f*wscale}
Cmb mb vss {0.15f*wscale}
Cn  n  vss {0.15f*wscale}
Cnb nb vss {0.15f*wscale}
.ends interp_precharge

* One weight unit: a long-channel current device, gated on by its select, over a switch driven
* by the even or the odd phase. The current device sits next to the summing node, so a branch
* that is not selected never shares charge with it.
.subckt interp_unit sum even odd seleven selodd vss
Nce sum seleven se  vss nmos_lvt l=200n nfin=1  $ unit current near 9 uA, long for matching
Nde se  even    vss vss nmos_lvt l=20n  nfin=1  $ unit switch
Nco sum selodd  so  vss nmos_lvt l=200n nfin=1  $ unit current near 9 uA, long for matching
Ndo so  odd     vss vss nmos_lvt l=20n  nfin=1  $ unit switch
Cse se vss {0.15f*wscale}
Cso so vss {0.15f*wscale}
.ends interp_unit

* ------------------------------------------------------------------------------
* Interpolator
* ------------------------------------------------------------------------------

.subckt interpolator ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 code0 code1 code2 code3 code4 code5 code6 out vdd vss

* pair decode, odd phase 2m+1 and even phase 2m or 2m+2
Xk0  code4 k0b vdd vss interp_inv
Xk0i k0b   k0  vdd vss interp_inv
Xk1  code5 k1b vdd vss interp_inv
Xk2  code6 k2b vdd vss interp_inv
Xd0  k2b   k1b   d0b vdd vss interp_nand2
Xd1  k2b   code5 d1b vdd vss interp_nand2
Xd2  code6 k1b   d2b vdd vss interp_nand2
Xd3  code6 code5 d3b vdd vss interp_nand2
Xd0i d0b d0 vdd vss interp_inv
Xd1i d1b d1 vdd vss interp_inv
Xd2i d2b d2 vdd vss interp_inv
Xd3i d3b d3 vdd vss interp_inv
Xe0  d0 k0b d3 k0 e0b vdd vss interp_aoi22
Xe1  d1 k0b d0 k0 e1b vdd vss interp_aoi22
Xe2  d2 k0b d1 k0 e2b vdd vss interp_aoi22
Xe3  d3 k0b d2 k0 e3b vdd vss interp_aoi22
Xe0i e0b e0 vdd vss interp_inv
Xe1i e1b e1 vdd vss interp_inv
Xe2i e2b e2 vdd vss interp_inv
Xe3i e3b e3 vdd vss interp_inv

* phase multiplexers
Xm0 ph0 e0 e0b meven vdd vss interp_tristate
Xm2 ph2 e1 e1b meven vdd vss interp_tristate
Xm4 ph4 e2 e2b meven vdd vss interp_tristate
Xm6 ph6 e3 e3b meven vdd vss interp_tristate
Xm1 ph1 d0 d0b modd  vdd vss interp_tristate
Xm3 ph3 d1 d1b modd  vdd vss interp_tristate
Xm5 ph5 d2 d2b modd  vdd vss interp_tristate
Xm7 ph7 d3 d3b modd  vdd vss interp_tristate
Xbe meven even vdd vss interp_phasebuf
Xbo modd  odd  vdd vss interp_phasebuf
Xpc meven modd charge vdd vss interp_precharge

* weight decode, w = code[3:0] xor k0 counts the units on the odd phase
Xc0 code0 c0b vdd vss interp_inv
Xc1 code1 c1b vdd vss interp_inv
Xc2 code2 c2b vdd vss interp_inv
Xc3 code3 c3b vdd vss interp_inv
Nx0n code0 k0b w0 vss nmos_lvt l=20n nfin=1  $ static select, minimum
Nx0p code0 k0  w0 vdd pmos_lvt l=20n nfin=1  $ static select, minimum
Ny0n c0b   k0  w0 vss nmos_lvt l=20n nfin=1  $ static select, minimum
Ny0p c0b   k0b w0 vdd pmos_lvt l=20n nfin=1  $ static select, minimum
Nx1n code1 k0b w1 vss nmos_lvt l=20n nfin=1  $ static select, minimum
Nx1p code1 k0  w1 vdd pmos_lvt l=20n nfin=1  $ static select, minimum
Ny1n c1b   k0  w1 vss nmos_lvt l=20n nfin=1  $ static select, minimum
Ny1p c1b   k0b w1 vdd pmos_lvt l=20n nfin=1  $ static select, minimum
Nx2n code2 k0b w2 vss nmos_lvt l=20n nfin=1  $ static select, minimum
Nx2p code2 k0  w2 vdd pmos_lvt l=20n nfin=1  $ static select, minimum
Ny2n c2b   k0  w2 vss nmos_lvt l=20n nfin=1  $ static select, minimum
Ny2p c2b   k0b w2 vdd pmos_lvt l=20n nfin=1  $ static select, minimum
Nx3n code3 k0b w3 vss nmos_lvt l=20n nfin=1  $ static select, minimum
Nx3p code3 k0  w3 vdd pmos_lvt l=20n nfin=1  $ static select, minimum
Ny3n c3b   k0  w3 vss nmos_lvt l=20n nfin=1  $ static select, minimum
Ny3p c3b   k0b w3 vdd pmos_lvt l=20n nfin=1  $ static select, minimum
Xw0 w0 w0b vdd vss interp_inv
Xw1 w1 w1b vdd vss interp_inv
Xw2 w2 w2b vdd vss interp_inv
Xw3 w3 w3b vdd vss interp_inv

* unit selects, a group of 2^i units for bit i and one more unit on k0
Xse0 w0  se0 vdd vss interp_inv
Xso0 w0b so0 vdd vss interp_inv
Xse1 w1  se1 vdd vss interp_drv2
Xso1 w1b so1 vdd vss interp_drv2
Xse2 w2  se2 vdd vss interp_drv4
Xso2 w2b so2 vdd vss interp_drv4
Xse3 w3  se3 vdd vss interp_drv8
Xso3 w3b so3 vdd vss interp_drv8
Xsex k0  sex vdd vss interp_inv
Xsox k0b sox vdd vss interp_inv

* sixteen units
Xu0  sum even odd se0 so0 vss interp_unit
Xu1  sum even odd se1 so1 vss interp_unit
Xu2  sum even odd se1 so1 vss interp_unit
Xu3  sum even odd se2 so2 vss interp_unit
Xu4  sum even odd se2 so2 vss interp_unit
Xu5  sum even odd se2 so2 vss interp_unit
Xu6  sum even odd se2 so2 vss interp_unit
Xu7  sum even odd se3 so3 vss interp_unit
Xu8  sum even odd se3 so3 vss interp_unit
Xu9  sum even odd se3 so3 vss interp_unit
Xu10 sum even odd se3 so3 vss interp_unit
Xu11 sum even odd se3 so3 vss interp_unit
Xu12 sum even odd se3 so3 vss interp_unit
Xu13 sum even odd se3 so3 vss interp_unit
Xu14 sum even odd se3 so3 vss interp_unit
Xu15 sum even odd sex sox vss interp_unit

* summing node
* The precharge is a single device, because the middle node of a stacked pull-up stays on the
* summing node through the earlier phase only and bends the weighting.
Npu  sum charge vdd vdd pmos_lvt l=20n  nfin=32  $ settles the summing node within the 94 ps low time
Ncap vss sum    vss vss nmos_lvt l=100n nfin=70  $ 45 ps ramp at tt, tracks the unit current over corners

* restore
Nr1n r1  sum vss vss nmos_lvt l=20n nfin=1   $ slow input, limits crowbar current
Nr1p r1  sum vdd vdd pmos_lvt l=20n nfin=1   $ slow input, limits crowbar current
Nr2n r2  r1  vss vss nmos_lvt l=20n nfin=2   $ taper
Nr2p r2  r1  vdd vdd pmos_lvt l=20n nfin=2   $ taper
Nr3n out r2  vss vss nmos_lvt l=20n nfin=3   $ sampler clock input, 4 fF
Nr3p out r2  vdd vdd pmos_lvt l=20n nfin=4   $ sampler clock input, 4 fF

* local nets
Ck0b    k0b    vss {0.15f*wscale}
Ck0     k0     vss {0.15f*wscale}
Ck1b    k1b    vss {0.15f*wscale}
Ck2b    k2b    vss {0.15f*wscale}
Cd0b    d0b    vss {0.15f*wscale}
Cd1b    d1b    vss {0.15f*wscale}
Cd2b    d2b    vss {0.15f*wscale}
Cd3b    d3b    vss {0.15f*wscale}
Cd0     d0     vss {0.15f*wscale}
Cd1     d1     vss {0.15f*wscale}
Cd2     d2     vss {0.15f*wscale}
Cd3     d3     vss {0.15f*wscale}
Ce0b    e0b    vss {0.15f*wscale}
Ce1b    e1b    vss {0.15f*wscale}
Ce2b    e2b    vss {0.15f*wscale}
Ce3b    e3b    vss {0.15f*wscale}
Ce0     e0     vss {0.15f*wscale}
Ce1     e1     vss {0.15f*wscale}
Ce2     e2     vss {0.15f*wscale}
Ce3     e3     vss {0.15f*wscale}
Cmeven  meven  vss {0.15f*wscale}
Cmodd   modd   vss {0.15f*wscale}
Ceven   even   vss {0.15f*wscale}
Codd    odd    vss {0.15f*wscale}
Ccharge charge vss {0.15f*wscale}
Cc0b    c0b    vss {0.15f*wscale}
Cc1b    c1b    vss {0.15f*wscale}
Cc2b    c2b    vss {0.15f*wscale}
Cc3b    c3b    vss {0.15f*wscale}
Cw0     w0     vss {0.15f*wscale}
Cw1     w1     vss {0.15f*wscale}
Cw2     w2     vss {0.15f*wscale}
Cw3     w3     vss {0.15f*wscale}
Cw0b    w0b    vss {0.15f*wscale}
Cw1b    w1b    vss {0.15f*wscale}
Cw2b    w2b    vss {0.15f*wscale}
Cw3b    w3b    vss {0.15f*wscale}
Cse0    se0    vss {0.15f*wscale}
Cse1    se1    vss {0.15f*wscale}
Cse2    se2    vss {0.15f*wscale}
Cse3    se3    vss {0.15f*wscale}
Cso0    so0    vss {0.15f*wscale}
Cso1    so1    vss {0.15f*wscale}
Cso2    so2    vss {0.15f*wscale}
Cso3    so3    vss {0.15f*wscale}
Csex    sex    vss {0.15f*wscale}
Csox    sox    vss {0.15f*wscale}
Csum    sum    vss {0.15f*wscale}
Cr1     r1     vss {0.15f*wscale}
Cr2     r2     vss {0.15f*wscale}

.ends interpolator
