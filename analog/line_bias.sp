* ------------------------------------------------------------------------------
* line_bias.sp   control voltage to starver bias for the line
* ------------------------------------------------------------------------------

.subckt line_bias vctrl vbn vbp vdd vss

* control current
* Every device here acts on all stages at once, so each is split into parallel lines of
* one fin. The lines are long to keep the bias current small.
Nin1  vbp vctrl vss vss nmos_lvt l=120n nfin=1   $ control device, one of 16 lines
Nin2  vbp vctrl vss vss nmos_lvt l=120n nfin=1   $ control line
Nin3  vbp vctrl vss vss nmos_lvt l=120n nfin=1   $ control line
Nin4  vbp vctrl vss vss nmos_lvt l=120n nfin=1   $ control line
Nin5  vbp vctrl vss vss nmos_lvt l=120n nfin=1   $ control line
Nin6  vbp vctrl vss vss nmos_lvt l=120n nfin=1   $ control line
Nin7  vbp vctrl vss vss nmos_lvt l=120n nfin=1   $ control line
Nin8  vbp vctrl vss vss nmos_lvt l=120n nfin=1   $ control line
Nin9  vbp vctrl vss vss nmos_lvt l=120n nfin=1   $ control line
Nin10 vbp vctrl vss vss nmos_lvt l=120n nfin=1   $ control line
Nin11 vbp vctrl vss vss nmos_lvt l=120n nfin=1   $ control line
Nin12 vbp vctrl vss vss nmos_lvt l=120n nfin=1   $ control line
Nin13 vbp vctrl vss vss nmos_lvt l=120n nfin=1   $ control line
Nin14 vbp vctrl vss vss nmos_lvt l=120n nfin=1   $ control line
Nin15 vbp vctrl vss vss nmos_lvt l=120n nfin=1   $ control line
Nin16 vbp vctrl vss vss nmos_lvt l=120n nfin=1   $ control line
Npd1  vbp vbp   vdd vdd pmos_lvt l=120n nfin=1   $ diode for the pull-up starvers, one of 16 lines
Npd2  vbp vbp   vdd vdd pmos_lvt l=120n nfin=1   $ diode line
Npd3  vbp vbp   vdd vdd pmos_lvt l=120n nfin=1   $ diode line
Npd4  vbp vbp   vdd vdd pmos_lvt l=120n nfin=1   $ diode line
Npd5  vbp vbp   vdd vdd pmos_lvt l=120n nfin=1   $ diode line
Npd6  vbp vbp   vdd vdd pmos_lvt l=120n nfin=1   $ diode line
Npd7  vbp vbp   vdd vdd pmos_lvt l=120n nfin=1   $ diode line
Npd8  vbp vbp   vdd vdd pmos_lvt l=120n nfin=1   $ diode line
Npd9  vbp vbp   vdd vdd pmos_lvt l=120n nfin=1   $ diode line
Npd10 vbp vbp   vdd vdd pmos_lvt l=120n nfin=1   $ diode line
Npd11 vbp vbp   vdd vdd pmos_lvt l=120n nfin=1   $ diode line
Npd12 vbp vbp   vdd vdd pmos_lvt l=120n nfin=1   $ diode line
Npd13 vbp vbp   vdd vdd pmos_lvt l=120n nfin=1   $ diode line
Npd14 vbp vbp   vdd vdd pmos_lvt l=120n nfin=1   $ diode line
Npd15 vbp vbp   vdd vdd pmos_lvt l=120n nfin=1   $ diode line
Npd16 vbp vbp   vdd vdd pmos_lvt l=120n nfin=1   $ diode line

* mirror to the pull-down side
Npm1  vbn vbp vdd vdd pmos_lvt l=120n nfin=1   $ copies the control current, one of 16 lines
Npm2  vbn vbp vdd vdd pmos_lvt l=120n nfin=1   $ copy line
Npm3  vbn vbp vdd vdd pmos_lvt l=120n nfin=1   $ copy line
Npm4  vbn vbp vdd vdd pmos_lvt l=120n nfin=1   $ copy line
Npm5  vbn vbp vdd vdd pmos_lvt l=120n nfin=1   $ copy line
Npm6  vbn vbp vdd vdd pmos_lvt l=120n nfin=1   $ copy line
Npm7  vbn vbp vdd vdd pmos_lvt l=120n nfin=1   $ copy line
Npm8  vbn vbp vdd vdd pmos_lvt l=120n nfin=1   $ copy line
Npm9  vbn vbp vdd vdd pmos_lvt l=120n nfin=1   $ copy line
Npm10 vbn vbp vdd vdd pmos_lvt l=120n nfin=1   $ copy line
Npm11 vbn vbp vdd vdd pmos_lvt l=120n nfin=1   $ copy line
Npm12 vbn vbp vdd vdd pmos_lvt l=120n nfin=1   $ copy line
Npm13 vbn vbp vdd vdd pmos_lvt l=120n nfin=1   $ copy line
Npm14 vbn vbp vdd vdd pmos_lvt l=120n nfin=1   $ copy line
Npm15 vbn vbp vdd vdd pmos_lvt l=120n nfin=1   $ copy line
Npm16 vbn vbp vdd vdd pmos_lvt l=120n nfin=1   $ copy line
Nnd1  vbn vbn vss vss nmos_lvt l=120n nfin=1   $ diode for the pull-down starvers, one of 16 lines
Nnd2  vbn vbn vss vss nmos_lvt l=120n nfin=1   $ diode line
Nnd3  vbn vbn vss vss nmos_lvt l=120n nfin=1   $ diode line
Nnd4  vbn vbn vss vss nmos_lvt l=120n nfin=1   $ diode line
Nnd5  vbn vbn vss vss nmos_lvt l=120n nfin=1   $ diode line
Nnd6  vbn vbn vss vss nmos_lvt l=120n nfin=1   $ diode line
Nnd7  vbn vbn vss vss nmos_lvt l=120n nfin=1   $ diode line
Nnd8  vbn vbn vss vss nmos_lvt l=120n nfin=1   $ diode line
Nnd9  vbn vbn vss vss nmos_lvt l=120n nfin=1   $ diode line
Nnd10 vbn vbn vss vss nmos_lvt l=120n nfin=1   $ diode line
Nnd11 vbn vbn vss vss nmos_lvt l=120n nfin=1   $ diode line
Nnd12 vbn vbn vss vss nmos_lvt l=120n nfin=1   $ diode line
Nnd13 vbn vbn vss vss nmos_lvt l=120n nfin=1   $ diode line
Nnd14 vbn vbn vss vss nmos_lvt l=120n nfin=1   $ diode line
Nnd15 vbn vbn vss vss nmos_lvt l=120n nfin=1   $ diode line
Nnd16 vbn vbn vss vss nmos_lvt l=120n nfin=1   $ diode line

.ends line_bias
