* ------------------------------------------------------------------------------
* phase_buffer.sp   non-inverting buffer driving one distribution wire
* ------------------------------------------------------------------------------

.subckt phase_buffer in out vdd vss

* input inverter
Nn1 mid in vss vss nmos_lvt  l=20n nfin=1    $ small tap load, split in two lines for matching
Nn2 mid in vss vss nmos_lvt  l=20n nfin=1    $ second line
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
