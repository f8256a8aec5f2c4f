* ------------------------------------------------------------------------------
* line_bias.sp   control voltage to starver bias for the line
* ------------------------------------------------------------------------------

.subckt line_bias vctrl vbn vbp vdd vss

* control current
* The fixed branch carries the low end of the window, where the control device is
* near threshold, and so keeps the line's gain g/I from rising steeply there.
Nin  vbp vctrl vss vss nmos_slvt l=20n  nfin=2    $ control device, sets the analog tuning range
Nfix vbp vdd   vss vss nmos_lvt  l=300n nfin=2    $ fixed floor current, long for a small value

* mirrors
* The pull-up to pull-down current ratio is Nnd / Npm. Twice the fins give a step of 4%.
Npd vbp vbp vdd vdd pmos_lvt l=60n nfin=12   $ diode for the pull-up starvers, with Nin sets the line's speed
Npm vbn vbp vdd vdd pmos_lvt l=60n nfin=24   $ copies the control current to the n side
Nnd vbn vbn vss vss nmos_lvt l=60n nfin=25   $ diode for the pull-down starvers, 25/24 evens rise and fall at tt

.ends line_bias
