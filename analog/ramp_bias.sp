* ------------------------------------------------------------------------------
* ramp_bias.sp   comparator tail bias and enable inversion
* ------------------------------------------------------------------------------
.subckt ramp_bias en enb vbn vdd vss

* enable
Npen     enb     en      vdd     vdd     pmos_lvt  l=20n nfin=1     $ one small load, the reset gates
Nnen     enb     en      vss     vss     nmos_lvt  l=20n nfin=1     $ matches the pull-up

* reference branch
Npref    top     enb     vdd     vdd     pmos_lvt  l=20n nfin=4     $ wide, so the resistor sets the current
Rref     top     vbn     {7k*rscale}
Nndiode  vbn     vbn     vss     vss     nmos_lvt  l=20n nfin=8     $ same size as each comparator tail
Nnoff    vbn     enb     vss     vss     nmos_lvt  l=20n nfin=1     $ holds every tail off while en is low
Cvbn     vbn     vss     {10f*cscale}

Ctop     top     vss     {0.15f*wscale}
.ends ramp_bias
