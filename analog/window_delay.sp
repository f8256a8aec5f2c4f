* ------------------------------------------------------------------------------
* window_delay.sp   three delayed copies for the lock window
* ------------------------------------------------------------------------------

.subckt window_inverter a y vdd vss nfin=1
Nn y a vss vss nmos_lvt l=20n nfin={nfin}   $ set per instance
Np y a vdd vdd pmos_lvt l=20n nfin={nfin}   $ set per instance
.ends window_inverter

.subckt window_delay in early mid late vdd vss

* chain, two stages a step
x1  in      chain1  vdd vss window_inverter nfin=1   $ one fin gives 5.5 ps a stage
x2  chain1  chain2  vdd vss window_inverter nfin=1   $ one fin gives 5.5 ps a stage
x3  chain2  chain3  vdd vss window_inverter nfin=1   $ one fin gives 5.5 ps a stage
x4  chain3  chain4  vdd vss window_inverter nfin=1   $ one fin gives 5.5 ps a stage
x5  chain4  chain5  vdd vss window_inverter nfin=1   $ one fin gives 5.5 ps a stage
x6  chain5  chain6  vdd vss window_inverter nfin=1   $ one fin gives 5.5 ps a stage
x7  chain6  dummy   vdd vss window_inverter nfin=1   $ loads chain6 as chain2 and chain4 are

* tap buffers
xe1 chain2  early_b vdd vss window_inverter nfin=1   $ same load on every tap
xe2 early_b early   vdd vss window_inverter nfin=2   $ drives one sampler clock input
xm1 chain4  mid_b   vdd vss window_inverter nfin=1   $ same load on every tap
xm2 mid_b   mid     vdd vss window_inverter nfin=1   $ drives two sampler data inputs
xl1 chain6  late_b  vdd vss window_inverter nfin=1   $ same load on every tap
xl2 late_b  late    vdd vss window_inverter nfin=2   $ drives one sampler clock input

* The sampler still captures data that arrives up to 8 ps after its clock edge
* (tt), so mid is delayed by a gate load to centre the window on tap 0.
Nmid_n vss mid_b vss vss nmos_lvt l=20n nfin=6   $ gate load, 7.4 ps at tt
Nmid_p vdd mid_b vdd vdd pmos_lvt l=20n nfin=6   $ gate load, 7.4 ps at tt

Cchain1  chain1  vss {0.15f*wscale}
Cchain2  chain2  vss {0.15f*wscale}
Cchain3  chain3  vss {0.15f*wscale}
Cchain4  chain4  vss {0.15f*wscale}
Cchain5  chain5  vss {0.15f*wscale}
Cchain6  chain6  vss {0.15f*wscale}
Cdummy   dummy   vss {0.15f*wscale}
Cearly_b early_b vss {0.15f*wscale}
Cmid_b   mid_b   vss {0.15f*wscale}
Clate_b  late_b  vss {0.15f*wscale}

.ends window_delay
