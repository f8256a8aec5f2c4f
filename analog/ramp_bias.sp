* ------------------------------------------------------------------------------
* ramp_bias.sp   comparator tail bias and offset reset level
* ------------------------------------------------------------------------------
.subckt ramp_bias vbn vaz vdd vss

* tail reference
Rbias    vdd     vbn     {24k*rscale}
Nndiode1 vbn     vbn     vss     vss     nmos_lvt  l=80n nfin=1     $ two units set every tail current
Nndiode2 vbn     vbn     vss     vss     nmos_lvt  l=80n nfin=1     $ second unit

* reset level of the stored offsets
Rzero    vdd     vaz     {10k*rscale}
Nnzdiode vaz     vaz     vss     vss     nmos_lvt  l=80n nfin=4     $ low impedance, settles within a cycle
Cvaz     vaz     vss     {10f*cscale}
.ends ramp_bias
