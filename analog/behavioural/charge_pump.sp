* ------------------------------------------------------------------------------
* charge_pump.sp   behavioural charge pump with loop capacitor
* ------------------------------------------------------------------------------

* ibias carries the pump current as a voltage across 1 kohm.
.subckt charge_pump up upb dn dnb ibias preset vctrl vdd vss
Bi vss vctrl I = v(ibias)*1m*((v(up)>v(vdd)/2 ? 1 : 0)-(v(dn)>v(vdd)/2 ? 1 : 0))
Bp vss vctrl I = (v(preset)>v(vdd)/2 ? 1m*(v(vdd)/2-v(vctrl)) : 0)
Cl vctrl vss {300f*cscale}
.ends charge_pump
