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
* An offset of Npm or Nnd moves this ratio in every stage at once, so each is split into
* twelve lines (thirteen for the odd fin), since the bench draws one offset a device.
Npd   vbp vbp vdd vdd pmos_lvt l=60n nfin=12  $ diode for the pull-up starvers, with Nin sets the line's speed
Npm1  vbn vbp vdd vdd pmos_lvt l=60n nfin=2   $ copies the control current to the n side, one of twelve lines
Npm2  vbn vbp vdd vdd pmos_lvt l=60n nfin=2   $ copy line
Npm3  vbn vbp vdd vdd pmos_lvt l=60n nfin=2   $ copy line
Npm4  vbn vbp vdd vdd pmos_lvt l=60n nfin=2   $ copy line
Npm5  vbn vbp vdd vdd pmos_lvt l=60n nfin=2   $ copy line
Npm6  vbn vbp vdd vdd pmos_lvt l=60n nfin=2   $ copy line
Npm7  vbn vbp vdd vdd pmos_lvt l=60n nfin=2   $ copy line
Npm8  vbn vbp vdd vdd pmos_lvt l=60n nfin=2   $ copy line
Npm9  vbn vbp vdd vdd pmos_lvt l=60n nfin=2   $ copy line
Npm10 vbn vbp vdd vdd pmos_lvt l=60n nfin=2   $ copy line
Npm11 vbn vbp vdd vdd pmos_lvt l=60n nfin=2   $ copy line
Npm12 vbn vbp vdd vdd pmos_lvt l=60n nfin=2   $ copy line
Nnd1  vbn vbn vss vss nmos_lvt l=60n nfin=2   $ diode for the pull-down starvers, one of thirteen lines
Nnd2  vbn vbn vss vss nmos_lvt l=60n nfin=2   $ diode line
Nnd3  vbn vbn vss vss nmos_lvt l=60n nfin=2   $ diode line
Nnd4  vbn vbn vss vss nmos_lvt l=60n nfin=2   $ diode line
Nnd5  vbn vbn vss vss nmos_lvt l=60n nfin=2   $ diode line
Nnd6  vbn vbn vss vss nmos_lvt l=60n nfin=2   $ diode line
Nnd7  vbn vbn vss vss nmos_lvt l=60n nfin=2   $ diode line
Nnd8  vbn vbn vss vss nmos_lvt l=60n nfin=2   $ diode line
Nnd9  vbn vbn vss vss nmos_lvt l=60n nfin=2   $ diode line
Nnd10 vbn vbn vss vss nmos_lvt l=60n nfin=2   $ diode line
Nnd11 vbn vbn vss vss nmos_lvt l=60n nfin=2   $ diode line
Nnd12 vbn vbn vss vss nmos_lvt l=60n nfin=2   $ diode line
Nnd13 vbn vbn vss vss nmos_lvt l=60n nfin=1   $ odd fin, 25/24 evens rise and fall at tt

.ends line_bias
