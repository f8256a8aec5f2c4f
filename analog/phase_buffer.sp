* ------------------------------------------------------------------------------
* phase_buffer.sp   non-inverting buffer driving one distribution wire
* ------------------------------------------------------------------------------

.subckt phase_buffer in out vdd vss

* stage 1
Nn1a a in vss vss nmos_lvt l=20n nfin=1
Nn1b a in vss vss nmos_lvt l=20n nfin=1
Np1a a in vdd vdd pmos_lvt l=20n nfin=1
Np1b a in vdd vdd pmos_lvt l=20n nfin=1
Np1c a in vdd vdd pmos_lvt l=20n nfin=1

* stage 2
Nn2a b a vss vss nmos_lvt l=20n nfin=1
Nn2b b a vss vss nmos_lvt l=20n nfin=1
Np2a b a vdd vdd pmos_lvt l=20n nfin=1
Np2b b a vdd vdd pmos_lvt l=20n nfin=1
Np2c b a vdd vdd pmos_lvt l=20n nfin=1

* stage 3
Nn3a c b vss vss nmos_lvt l=20n nfin=2
Nn3b c b vss vss nmos_lvt l=20n nfin=2
Nn3c c b vss vss nmos_lvt l=20n nfin=2
Nn3d c b vss vss nmos_lvt l=20n nfin=2
Nn3e c b vss vss nmos_lvt l=20n nfin=2
Np3a c b vdd vdd pmos_lvt l=20n nfin=2
Np3b c b vdd vdd pmos_lvt l=20n nfin=2
Np3c c b vdd vdd pmos_lvt l=20n nfin=2
Np3d c b vdd vdd pmos_lvt l=20n nfin=2
Np3e c b vdd vdd pmos_lvt l=20n nfin=2

* stage 4
Nn4a out c vss vss nmos_lvt l=20n nfin=4
Nn4b out c vss vss nmos_lvt l=20n nfin=4
Nn4c out c vss vss nmos_lvt l=20n nfin=4
Nn4d out c vss vss nmos_lvt l=20n nfin=4
Nn4e out c vss vss nmos_lvt l=20n nfin=4
Nn4f out c vss vss nmos_lvt l=20n nfin=4
Nn4g out c vss vss nmos_lvt l=20n nfin=4
Nn4h out c vss vss nmos_lvt l=20n nfin=4
Nn4i out c vss vss nmos_lvt l=20n nfin=4
Nn4j out c vss vss nmos_lvt l=20n nfin=4
Nn4k out c vss vss nmos_lvt l=20n nfin=4
Nn4l out c vss vss nmos_lvt l=20n nfin=4
Nn4m out c vss vss nmos_lvt l=20n nfin=4
Np4a out c vdd vdd pmos_lvt l=20n nfin=4
Np4b out c vdd vdd pmos_lvt l=20n nfin=4
Np4c out c vdd vdd pmos_lvt l=20n nfin=4
Np4d out c vdd vdd pmos_lvt l=20n nfin=4
Np4e out c vdd vdd pmos_lvt l=20n nfin=4
Np4f out c vdd vdd pmos_lvt l=20n nfin=4
Np4g out c vdd vdd pmos_lvt l=20n nfin=4
Np4h out c vdd vdd pmos_lvt l=20n nfin=4
Np4i out c vdd vdd pmos_lvt l=20n nfin=4
Np4j out c vdd vdd pmos_lvt l=20n nfin=4
Np4k out c vdd vdd pmos_lvt l=20n nfin=4
Np4l out c vdd vdd pmos_lvt l=20n nfin=4

* local nets
Ca a vss {0.15f*wscale}
Cb b vss {0.15f*wscale}
Cc c vss {0.15f*wscale}

.ends phase_buffer
