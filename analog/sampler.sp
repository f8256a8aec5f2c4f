* ------------------------------------------------------------------------------
* sampler.sp   rising-edge TSPC flop with static output
* ------------------------------------------------------------------------------

* Every signal device is slvt. With lvt, the nodes that float at DC leave
* ngspice no operating point at ff -40 C once a deck holds a few samplers.
.subckt sampler d clk q vdd vss

* input stage, transparent while clk is low
Np1  first_p  d      vdd      vdd pmos_slvt l=20n nfin=1   $ one fin keeps d under 1 fF
Np2  first    clk    first_p  vdd pmos_slvt l=20n nfin=1   $ least clock load
Nn3  first    d      vss      vss nmos_slvt l=20n nfin=1   $ one fin keeps d under 1 fF

* precharged stage
Np4  second   clk    vdd      vdd pmos_slvt l=20n nfin=1   $ precharge has half a period
Nn5  second   first  second_n vss nmos_slvt l=20n nfin=2   $ stacked pair, discharge before first falls
Nn6  second_n clk    vss      vss nmos_slvt l=20n nfin=2   $ stacked pair, discharge before first falls
Np13 second   state  vdd      vdd pmos_rvt  l=40n nfin=1   $ weak keeper, loses to the stacked pair

* state stage, overrides the keeper
Np7  state    second vdd      vdd pmos_slvt l=20n nfin=2   $ well above the long rvt keeper
Nn8  state    clk    state_n  vss nmos_slvt l=20n nfin=2   $ stacked pair above the keeper
Nn9  state_n  second vss      vss nmos_slvt l=20n nfin=2   $ stacked pair above the keeper

* output and keeper
* The keeper holds state while clk is low, when the state stage floats, so q
* stays static between rising edges.
Np10 q        state  vdd      vdd pmos_slvt l=20n nfin=2   $ clean edge into the logic
Nn10 q        state  vss      vss nmos_slvt l=20n nfin=2   $ clean edge into the logic
Np11 state    q      vdd      vdd pmos_rvt  l=40n nfin=1   $ weak keeper, long rvt
Nn11 state    q      vss      vss nmos_rvt  l=40n nfin=1   $ weak keeper, long rvt

Cfirst_p  first_p  vss {0.15f*wscale}
Cfirst    first    vss {0.15f*wscale}
Csecond   second   vss {0.15f*wscale}
Csecond_n second_n vss {0.15f*wscale}
Cstate    state    vss {0.15f*wscale}
Cstate_n  state_n  vss {0.15f*wscale}

.ends sampler
