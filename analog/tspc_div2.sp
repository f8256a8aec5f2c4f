* ------------------------------------------------------------------------------
* tspc_div2.sp   true single-phase clock divide-by-two
* ------------------------------------------------------------------------------

* Every device is slvt. With lvt, the nodes that float at DC leave ngspice no
* operating point at ff -40 C in decks with several dividers.
.subckt tspc_div2 in out outb vdd vss

* input stage, transparent while in is low
Np1  first_p  state  vdd      vdd pmos_slvt l=20n nfin=1   $ one fin, the state node is light
Np2  first    in     first_p  vdd pmos_slvt l=20n nfin=1   $ least clock load
Nn3  first    state  vss      vss nmos_slvt l=20n nfin=1   $ one fin, the state node is light

* precharged stage
Np4  second   in     vdd      vdd pmos_slvt l=20n nfin=1   $ precharge has half a period
Nn5  second   first  second_n vss nmos_slvt l=20n nfin=2   $ stacked pair, discharge before first falls
Nn6  second_n in     vss      vss nmos_slvt l=20n nfin=2   $ stacked pair, discharge before first falls

* state stage
Np7  state    second vdd      vdd pmos_slvt l=20n nfin=1   $ drives the input stage and buffer only
Nn8  state    in     state_n  vss nmos_slvt l=20n nfin=2   $ stacked pair matches the pull-up
Nn9  state_n  second vss      vss nmos_slvt l=20n nfin=2   $ stacked pair matches the pull-up

* output buffers
Np10 out      state  vdd      vdd pmos_slvt l=20n nfin=1   $ drives the next divider's clock input
Nn10 out      state  vss      vss nmos_slvt l=20n nfin=1   $ drives the next divider's clock input
Np11 outb     out    vdd      vdd pmos_slvt l=20n nfin=1   $ complement, lightly loaded
Nn11 outb     out    vss      vss nmos_slvt l=20n nfin=1   $ complement, lightly loaded

Cfirst_p  first_p  vss {0.15f*wscale}
Cfirst    first    vss {0.15f*wscale}
Csecond   second   vss {0.15f*wscale}
Csecond_n second_n vss {0.15f*wscale}
Cstate    state    vss {0.15f*wscale}
Cstate_n  state_n  vss {0.15f*wscale}

.ends tspc_div2
