* ------------------------------------------------------------------------------
* phase_buffer.sp   four-inverter buffer driving one distribution wire
* ------------------------------------------------------------------------------

* Every inverter is a set of equal parallel lines, because each instance draws its own
* offset. The wire end must settle to the rails every half period at ss and wscale 2, or
* the next edge starts from a level set by the tap's duty.
.subckt phase_buffer in out vdd vss

* input inverter
* Its trip point sets how the tap's slow edge moves rise against fall, so p is 4:3 on n.
Nn1a a in vss vss nmos_lvt l=20n nfin=1    $ 7 one-fin gates keep the tap load small
Nn1b a in vss vss nmos_lvt l=20n nfin=1    $ line for matching
Nn1c a in vss vss nmos_lvt l=20n nfin=1    $ line for matching
Np1a a in vdd vdd pmos_lvt l=20n nfin=1    $ trip point near vdd/2
Np1b a in vdd vdd pmos_lvt l=20n nfin=1    $ line for matching
Np1c a in vdd vdd pmos_lvt l=20n nfin=1    $ line for matching
Np1d a in vdd vdd pmos_lvt l=20n nfin=1    $ line for matching

* second inverter
Nn2a b a vss vss nmos_lvt l=20n nfin=1     $ fan-out near 2
Nn2b b a vss vss nmos_lvt l=20n nfin=1     $ line for matching
Nn2c b a vss vss nmos_lvt l=20n nfin=1     $ line for matching
Np2a b a vdd vdd pmos_lvt l=20n nfin=1     $ weaker p fin, one line more
Np2b b a vdd vdd pmos_lvt l=20n nfin=1     $ line for matching
Np2c b a vdd vdd pmos_lvt l=20n nfin=1     $ line for matching
Np2d b a vdd vdd pmos_lvt l=20n nfin=1     $ line for matching

* third inverter
Nn3a c b vss vss nmos_lvt l=20n nfin=2     $ fan-out near 3
Nn3b c b vss vss nmos_lvt l=20n nfin=2     $ line for matching
Nn3c c b vss vss nmos_lvt l=20n nfin=2     $ line for matching
Nn3d c b vss vss nmos_lvt l=20n nfin=2     $ line for matching
Nn3e c b vss vss nmos_lvt l=20n nfin=2     $ line for matching
Np3a c b vdd vdd pmos_lvt l=20n nfin=2     $ fan-out near 3
Np3b c b vdd vdd pmos_lvt l=20n nfin=2     $ line for matching
Np3c c b vdd vdd pmos_lvt l=20n nfin=2     $ line for matching
Np3d c b vdd vdd pmos_lvt l=20n nfin=2     $ line for matching
Np3e c b vdd vdd pmos_lvt l=20n nfin=2     $ line for matching

* wire driver
* 56 n fins against 50 p fins put rise and fall within 1 ps at tt, ss and ff.
Nn4a out c vss vss nmos_lvt l=20n nfin=4   $ settles 60 fF of wire and four lane inputs at ss
Nn4b out c vss vss nmos_lvt l=20n nfin=4   $ line
Nn4c out c vss vss nmos_lvt l=20n nfin=4   $ line
Nn4d out c vss vss nmos_lvt l=20n nfin=4   $ line
Nn4e out c vss vss nmos_lvt l=20n nfin=4   $ line
Nn4f out c vss vss nmos_lvt l=20n nfin=4   $ line
Nn4g out c vss vss nmos_lvt l=20n nfin=4   $ line
Nn4h out c vss vss nmos_lvt l=20n nfin=4   $ line
Nn4i out c vss vss nmos_lvt l=20n nfin=4   $ line
Nn4j out c vss vss nmos_lvt l=20n nfin=4   $ line
Nn4k out c vss vss nmos_lvt l=20n nfin=4   $ line
Nn4l out c vss vss nmos_lvt l=20n nfin=4   $ line
Nn4m out c vss vss nmos_lvt l=20n nfin=4   $ line
Nn4n out c vss vss nmos_lvt l=20n nfin=4   $ line
Np4a out c vdd vdd pmos_lvt l=20n nfin=5   $ rise matched to fall
Np4b out c vdd vdd pmos_lvt l=20n nfin=5   $ line
Np4c out c vdd vdd pmos_lvt l=20n nfin=5   $ line
Np4d out c vdd vdd pmos_lvt l=20n nfin=5   $ line
Np4e out c vdd vdd pmos_lvt l=20n nfin=5   $ line
Np4f out c vdd vdd pmos_lvt l=20n nfin=5   $ line
Np4g out c vdd vdd pmos_lvt l=20n nfin=5   $ line
Np4h out c vdd vdd pmos_lvt l=20n nfin=5   $ line
Np4i out c vdd vdd pmos_lvt l=20n nfin=5   $ line
Np4j out c vdd vdd pmos_lvt l=20n nfin=5   $ line

* local nets
Ca a vss {0.15f*wscale}
Cb b vss {0.15f*wscale}
Cc c vss {0.15f*wscale}

.ends phase_buffer
