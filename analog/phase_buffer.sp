* ------------------------------------------------------------------------------
* phase_buffer.sp   non-inverting buffer driving one distribution wire
* ------------------------------------------------------------------------------

.subckt phase_buffer in out vdd vss

* input inverter
* The detector's feedback buffer takes tap 8's slow edge and its reference buffer rclk's
* sharp one. A low trip point (slvt n side) lets the slow rising edge through sooner and
* brings the two buffers within 2.1 ps of each other at tt, against 4.7 ps with lvt.
Nn1 mid in vss vss nmos_slvt l=20n nfin=1    $ low trip point, split in two lines for matching
Nn2 mid in vss vss nmos_slvt l=20n nfin=1    $ second line
Np1 mid in vdd vdd pmos_lvt  l=20n nfin=1    $ small tap load
Np2 mid in vdd vdd pmos_lvt  l=20n nfin=1    $ second line

* wire driver
* The pull-up sets the phase's rising edge, so it is split into five lines for matching.
Nn3 out mid vss vss nmos_lvt l=20n nfin=8    $ drives 30 fF of wire and four 2 fF inputs
Np3 out mid vdd vdd pmos_lvt l=20n nfin=2    $ matches the n side drive, one of five lines
Np4 out mid vdd vdd pmos_lvt l=20n nfin=2    $ second line
Np5 out mid vdd vdd pmos_lvt l=20n nfin=2    $ third line
Np6 out mid vdd vdd pmos_lvt l=20n nfin=2    $ fourth line
Np7 out mid vdd vdd pmos_lvt l=20n nfin=2    $ fifth line

* local nets
Cmid mid vss {0.15f*wscale}

.ends phase_buffer
