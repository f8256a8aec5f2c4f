* ------------------------------------------------------------------------------
* dist_wire.sp   phase distribution wire, three RC pi sections
* ------------------------------------------------------------------------------

.subckt dist_wire near far vss

C1 near vss {5f*wscale}
R1 near m1  {50*wscale}
C2 m1   vss {10f*wscale}
R2 m1   m2  {50*wscale}
C3 m2   vss {10f*wscale}
R3 m2   far {50*wscale}
C4 far  vss {5f*wscale}

* local nets
Cm1 m1 vss {0.15f*wscale}
Cm2 m2 vss {0.15f*wscale}

.ends dist_wire
