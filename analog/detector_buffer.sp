* ------------------------------------------------------------------------------
* detector_buffer.sp   slope-insensitive buffer for the detector inputs
* ------------------------------------------------------------------------------

* The two buffers take the starved edges of tap 0 and tap 8, and only the rising input is
* compared. Doubled wires and the corners move the two slopes apart (up to 60 ps), so the
* buffer is made insensitive to slope as well. A ramp input makes a
* stage's delay grow with the input's transition time, while a trip point below VDD/2 takes
* a slow rising edge sooner. The first stage is skewed toward its pull-down so that the two
* cancel over that range, and it drives a one-fin stage so its own node stays fast and the
* growth small. Both its device types are slvt, so the skew holds from ss to ff. At 20n the
* pull-up left ss 0.95 ps above and ff 0.49 ps below the sharp edge's delay, and at 22n the
* two sit at 0.81 and 0.72 ps.
.subckt detector_buffer in out vdd vss

* input stage, skewed
Nn1 first in vss vss nmos_slvt l=20n nfin=1    $ pull-down, one of four lines for matching
Nn2 first in vss vss nmos_slvt l=20n nfin=1    $ pull-down
Nn3 first in vss vss nmos_slvt l=20n nfin=1    $ pull-down
Nn4 first in vss vss nmos_slvt l=20n nfin=1    $ pull-down
Np1 first in vdd vdd pmos_slvt l=22n nfin=1    $ pull-up, three long lines against four set the skew
Np2 first in vdd vdd pmos_slvt l=22n nfin=1    $ pull-up
Np3 first in vdd vdd pmos_slvt l=22n nfin=1    $ pull-up

* gain stage
Nn5 second first vss vss nmos_slvt l=20n nfin=1    $ least load on the input stage
Np5 second first vdd vdd pmos_slvt l=20n nfin=1    $ least load on the input stage

* driver
Nn6 third second vss vss nmos_lvt l=20n nfin=3    $ taper to the output stage
Np6 third second vdd vdd pmos_lvt l=20n nfin=3    $ taper to the output stage
Nn7 out third vss vss nmos_lvt l=20n nfin=8      $ nine sampler clocks on the third buffer
Np7 out third vdd vdd pmos_lvt l=20n nfin=8      $ nine sampler clocks on the third buffer

* local nets
Cfirst  first  vss {0.15f*wscale}
Csecond second vss {0.15f*wscale}
Cthird  third  vss {0.15f*wscale}

.ends detector_buffer
