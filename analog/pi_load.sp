* ------------------------------------------------------------------------------
* pi_load.sp   one interpolator phase input, for the other lanes
* ------------------------------------------------------------------------------

* The multiplexer stage is copied enabled, because the Miller charge of a selected input is the
* larger load. Its own node keeps the 0.57 fF that the other stages, the phase buffer and the
* precharge gate put on the interpolator's mux node.
.subckt pi_load in vdd vss
Npd hp in  vdd vdd pmos_lvt l=20n nfin=2    $ copy of the interpolator input
Npe y  vss hp  vdd pmos_lvt l=20n nfin=2    $ copy of the interpolator input
Nne y  vdd ln  vss nmos_lvt l=20n nfin=2    $ copy of the interpolator input
Nnd ln in  vss vss nmos_lvt l=20n nfin=2    $ copy of the interpolator input
Cload y vss {0.42f*cscale}
Chp hp vss {0.15f*wscale}
Cln ln vss {0.15f*wscale}
Cy  y  vss {0.15f*wscale}
.ends pi_load
