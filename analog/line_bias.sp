* ------------------------------------------------------------------------------
* line_bias.sp   control voltage to starver bias for the line
* ------------------------------------------------------------------------------

.subckt line_bias vctrl vbn vbp vdd vss

* control current
* The fixed branch carries the low end of the window, where the control device is
* near threshold, and so keeps the line's gain g/I from rising steeply there.
Nin  vbp vctrl vss vss nmos_slvt l=20n  nfin=1    $ control device, sets the analog tuning range
Nfix vbp vdd   vss vss nmos_lvt  l=300n nfin=1    $ fixed floor current, long for a small value

* mirrors
Npd vbp vbp vdd vdd pmos_lvt l=60n nfin=5    $ diode for the pull-up starvers
Npm vbn vbp vdd vdd pmos_lvt l=60n nfin=10   $ copies the control current to the n side
Nnd vbn vbn vss vss nmos_lvt l=60n nfin=11   $ diode for the pull-down starvers, ratio evens rise and fall

.ends line_bias
