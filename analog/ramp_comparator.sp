* ------------------------------------------------------------------------------
* ramp_comparator.sp   offset-stored comparator of the two edge-finder ramps
* ------------------------------------------------------------------------------
.subckt ramp_comparator measure replay pre_b zero vbn vaz cross vdd vss

* Two resistor-loaded stages, each with its output offset stored on coupling capacitors while
* both ramps sit at VDD, then two decision inverters zeroed at their own thresholds. The decision
* is single-ended, so the second stage is there for its common-mode rejection.

* first stage, scaled two to one like the ramps it reads
* The input pair is regular-threshold, so that its drains keep their headroom while the ramps
* sit at VDD during the offset storage, and its gain is the same there as at the crossing.
Ntail1   tail1   vbn     vss     vss     nmos_lvt  l=80n nfin=9     $ long, so the current holds over the input range
Nin1m1   out1m   measure tail1   vss     nmos_rvt  l=20n nfin=2     $ two units load the measure ramp twice
Nin1m2   out1m   measure tail1   vss     nmos_rvt  l=20n nfin=2     $ second unit
Nin1r    out1r   replay  tail1   vss     nmos_rvt  l=20n nfin=2     $ one unit on the half-size replay ramp
Rload1m  vdd     out1m   {4k*rscale}
Rload1r  vdd     out1r   {8k*rscale}

* first stored offset
Cstore1m out1m   in2m    {0.7f*cscale}
Cstore1r out1r   in2r    {0.7f*cscale}
Nnzero2m in2m    zero    vaz     vss     nmos_slvt l=20n nfin=2     $ small, its charge on opening carries its offset
Nnzero2r in2r    zero    vaz     vss     nmos_slvt l=20n nfin=2     $ small, its charge on opening carries its offset

* second stage
Ntail2a  tail2   vbn     vss     vss     nmos_lvt  l=80n nfin=1     $ six units average the gain
Ntail2b  tail2   vbn     vss     vss     nmos_lvt  l=80n nfin=1     $ second unit
Ntail2c  tail2   vbn     vss     vss     nmos_lvt  l=80n nfin=1     $ third unit
Ntail2d  tail2   vbn     vss     vss     nmos_lvt  l=80n nfin=1     $ fourth unit
Ntail2e  tail2   vbn     vss     vss     nmos_lvt  l=80n nfin=1     $ fifth unit
Ntail2f  tail2   vbn     vss     vss     nmos_lvt  l=80n nfin=1     $ sixth unit
Nin2m1   out2m   in2m    tail2   vss     nmos_slvt l=20n nfin=2     $ two units a side average the gain
Nin2m2   out2m   in2m    tail2   vss     nmos_slvt l=20n nfin=2     $ second unit
Nin2r1   out2r   in2r    tail2   vss     nmos_slvt l=20n nfin=2     $ two units a side average the gain
Nin2r2   out2r   in2r    tail2   vss     nmos_slvt l=20n nfin=2     $ second unit
Rload2m  vdd     out2m   {10k*rscale}
Rload2r  vdd     out2r   {10k*rscale}

* second stored offset, one side decides and the other carries a like load
Cstore2m out2m   decide  {1f*cscale}
Cstore2r out2r   dummy   {1f*cscale}
Nnzerod  dummy   zero    vaz     vss     nmos_slvt l=20n nfin=2     $ same as the other side

* decision inverter, zeroed at its own threshold
* The zeroing switch is a complementary pair, so that the charge each half leaves on decide
* when it opens largely cancels.
Npdec1   turn    decide  vdd     vdd     pmos_slvt l=20n nfin=1     $ four units average the threshold
Nndec1   turn    decide  vss     vss     nmos_slvt l=20n nfin=1     $ four units average the threshold
Npdec2   turn    decide  vdd     vdd     pmos_slvt l=20n nfin=1     $ second unit
Nndec2   turn    decide  vss     vss     nmos_slvt l=20n nfin=1     $ second unit
Npdec3   turn    decide  vdd     vdd     pmos_slvt l=20n nfin=1     $ third unit
Nndec3   turn    decide  vss     vss     nmos_slvt l=20n nfin=1     $ third unit
Npdec4   turn    decide  vdd     vdd     pmos_slvt l=20n nfin=1     $ fourth unit
Nndec4   turn    decide  vss     vss     nmos_slvt l=20n nfin=1     $ fourth unit
Nnzero   decide  zero    turn    vss     nmos_slvt l=20n nfin=1     $ small, its charge on opening carries its offset
Npzero   decide  pre_b   turn    vdd     pmos_slvt l=20n nfin=1     $ small, its charge on opening carries its offset

* second decision inverter, zeroed like the first, which gives the evaluate gate a steep edge
Cstore3  turn    decide2 {1f*cscale}
Npsharp1 cross   decide2 vdd     vdd     pmos_slvt l=20n nfin=1     $ two units average the threshold
Nnsharp1 cross   decide2 vss     vss     nmos_slvt l=20n nfin=1     $ two units average the threshold
Npsharp2 cross   decide2 vdd     vdd     pmos_slvt l=20n nfin=1     $ second unit
Nnsharp2 cross   decide2 vss     vss     nmos_slvt l=20n nfin=1     $ second unit
Nnzero3  decide2 zero    cross   vss     nmos_slvt l=20n nfin=1     $ small, its charge on opening carries its offset
Npzero3  decide2 pre_b   cross   vdd     pmos_slvt l=20n nfin=1     $ small, its charge on opening carries its offset

Ctail1   tail1   vss     {0.15f*wscale}
Cout1m   out1m   vss     {0.15f*wscale}
Cout1r   out1r   vss     {0.15f*wscale}
Cin2m    in2m    vss     {0.15f*wscale}
Cin2r    in2r    vss     {0.15f*wscale}
Ctail2   tail2   vss     {0.15f*wscale}
Cout2m   out2m   vss     {0.15f*wscale}
Cout2r   out2r   vss     {0.15f*wscale}
Cdecide  decide  vss     {0.15f*wscale}
Cdummy   dummy   vss     {0.15f*wscale}
Cturn    turn    vss     {0.15f*wscale}
Cdecide2 decide2 vss     {0.15f*wscale}
.ends ramp_comparator
