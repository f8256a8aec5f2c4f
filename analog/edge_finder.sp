* ------------------------------------------------------------------------------
* edge_finder.sp   midpoint edge finder with mirrored ramps
* ------------------------------------------------------------------------------
.subckt edge_finder clk clkb measure replay precharge en enb vbn fire fireb vdd vss

* Both ramps decay through resistor branches, one for the measure ramp and two in parallel for
* the replay ramp. The replay ramp then reaches any level in half the time the measure ramp
* took, whatever the shape of the decay, so the crossing marks the middle of the phase.

* precharge, both ramps from one gate so that its edges kick them alike
Npgc     pgate   clkb    vdd     vdd     pmos_lvt  l=20n nfin=3     $ ends the precharge a few ps into the measure
Npgs     pgate   precharge vdd   vdd     pmos_lvt  l=20n nfin=1     $ only starts the precharge
Nngc     pgate   clkb    pgbot   vss     nmos_lvt  l=20n nfin=3     $ stacked pull-down of the gate
Nngs     pgbot   precharge vss   vss     nmos_lvt  l=20n nfin=3     $ stacked pull-down of the gate

* measure ramp
Cmeasure mramp   vss     {10f*cscale}
Npmpre   mramp   pgate   vdd     vdd     pmos_lvt  l=20n nfin=8     $ settles the precharge within the shortest phase
Npmen    mramp   en      vdd     vdd     pmos_lvt  l=20n nfin=1     $ holds the ramp while en is low
Rmres    mramp   mres    {27k*rscale}
Nnmclk   mres    clk     mdis    vss     nmos_lvt  l=20n nfin=2     $ on-resistance small beside the resistor
Nnmon    mdis    measure vss     vss     nmos_lvt  l=20n nfin=2     $ same as the clock switch

* replay ramp
* The replay resistors sit 16% below the measure resistor, so the replay closes slightly faster
* than twice the measure rate and each edge moves earlier by a fixed fraction of its phase. This
* cancels the comparator delay, which grows with the phase because the ramps cross lower.
Creplay  rramp   vss     {10f*cscale}
Nprpre   rramp   pgate   vdd     vdd     pmos_lvt  l=20n nfin=8     $ matches the measure ramp
Npren    rramp   en      vdd     vdd     pmos_lvt  l=20n nfin=1     $ matches the measure ramp
Rrres1   rramp   rres1   {22.8k*rscale}
Nnrclk1  rres1   clk     rdis1   vss     nmos_lvt  l=20n nfin=2     $ each branch a copy of the measure branch
Nnron1   rdis1   replay  vss     vss     nmos_lvt  l=20n nfin=2     $ copy of the measure branch
Rrres2   rramp   rres2   {22.8k*rscale}
Nnrclk2  rres2   clk     rdis2   vss     nmos_lvt  l=20n nfin=2     $ copy of the measure branch
Nnron2   rdis2   replay  vss     vss     nmos_lvt  l=20n nfin=2     $ copy of the measure branch

* comparator input pair
Nntail   tail    vbn     vss     vss     nmos_lvt  l=20n nfin=8     $ mirrors the bias diode
Nnm1     sense   mramp   tail    vss     nmos_slvt l=20n nfin=1     $ 30 devices a side average the threshold offset
Nnm2     sense   mramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnm3     sense   mramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnm4     sense   mramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnm5     sense   mramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnm6     sense   mramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnm7     sense   mramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnm8     sense   mramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnm9     sense   mramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnm10    sense   mramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnm11    sense   mramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnm12    sense   mramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnm13    sense   mramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnm14    sense   mramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnm15    sense   mramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnm16    sense   mramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnm17    sense   mramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnm18    sense   mramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnm19    sense   mramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnm20    sense   mramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnm21    sense   mramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnm22    sense   mramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnm23    sense   mramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnm24    sense   mramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnm25    sense   mramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnm26    sense   mramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnm27    sense   mramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnm28    sense   mramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnm29    sense   mramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnm30    sense   mramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnr1     ref     rramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnr2     ref     rramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnr3     ref     rramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnr4     ref     rramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnr5     ref     rramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnr6     ref     rramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnr7     ref     rramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnr8     ref     rramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnr9     ref     rramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnr10    ref     rramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnr11    ref     rramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnr12    ref     rramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnr13    ref     rramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnr14    ref     rramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnr15    ref     rramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnr16    ref     rramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnr17    ref     rramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnr18    ref     rramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnr19    ref     rramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnr20    ref     rramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnr21    ref     rramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnr22    ref     rramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnr23    ref     rramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnr24    ref     rramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnr25    ref     rramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnr26    ref     rramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnr27    ref     rramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnr28    ref     rramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnr29    ref     rramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Nnr30    ref     rramp   tail    vss     nmos_slvt l=20n nfin=1     $ unit of the averaged input pair
Rsense   vdd     sense   {15k*rscale}
Rref     vdd     ref     {15k*rscale}

* second stage, trips where sense and ref cross whatever the tail current
Npsense1 stage2  sense   vdd     vdd     pmos_slvt l=20n nfin=1     $ parallel lines, the first-stage gain alone leaves too much offset
Npsense2 stage2  sense   vdd     vdd     pmos_slvt l=20n nfin=1     $ unit of the averaged second stage
Npsense3 stage2  sense   vdd     vdd     pmos_slvt l=20n nfin=1     $ unit of the averaged second stage
Npsense4 stage2  sense   vdd     vdd     pmos_slvt l=20n nfin=1     $ unit of the averaged second stage
Npsense5 stage2  sense   vdd     vdd     pmos_slvt l=20n nfin=1     $ unit of the averaged second stage
Npsense6 stage2  sense   vdd     vdd     pmos_slvt l=20n nfin=1     $ unit of the averaged second stage
Npsense7 stage2  sense   vdd     vdd     pmos_slvt l=20n nfin=1     $ unit of the averaged second stage
Npsense8 stage2  sense   vdd     vdd     pmos_slvt l=20n nfin=1     $ unit of the averaged second stage
Npref1   mirror  ref     vdd     vdd     pmos_slvt l=20n nfin=1     $ unit of the averaged second stage
Npref2   mirror  ref     vdd     vdd     pmos_slvt l=20n nfin=1     $ unit of the averaged second stage
Npref3   mirror  ref     vdd     vdd     pmos_slvt l=20n nfin=1     $ unit of the averaged second stage
Npref4   mirror  ref     vdd     vdd     pmos_slvt l=20n nfin=1     $ unit of the averaged second stage
Npref5   mirror  ref     vdd     vdd     pmos_slvt l=20n nfin=1     $ unit of the averaged second stage
Npref6   mirror  ref     vdd     vdd     pmos_slvt l=20n nfin=1     $ unit of the averaged second stage
Npref7   mirror  ref     vdd     vdd     pmos_slvt l=20n nfin=1     $ unit of the averaged second stage
Npref8   mirror  ref     vdd     vdd     pmos_slvt l=20n nfin=1     $ unit of the averaged second stage
Nnmirror1 mirror mirror  vss     vss     nmos_lvt  l=20n nfin=1     $ unit of the averaged mirror
Nnmirror2 mirror mirror  vss     vss     nmos_lvt  l=20n nfin=1     $ unit of the averaged mirror
Nnmirror3 mirror mirror  vss     vss     nmos_lvt  l=20n nfin=1     $ unit of the averaged mirror
Nnmirror4 mirror mirror  vss     vss     nmos_lvt  l=20n nfin=1     $ unit of the averaged mirror
Nnstage1 stage2  mirror  vss     vss     nmos_lvt  l=20n nfin=1     $ unit of the averaged mirror
Nnstage2 stage2  mirror  vss     vss     nmos_lvt  l=20n nfin=1     $ unit of the averaged mirror
Nnstage3 stage2  mirror  vss     vss     nmos_lvt  l=20n nfin=1     $ unit of the averaged mirror
Nnstage4 stage2  mirror  vss     vss     nmos_lvt  l=20n nfin=1     $ unit of the averaged mirror

* outputs
Npfireb  fireb   stage2  vdd     vdd     pmos_lvt  l=20n nfin=2     $ light load, edges set by stage2
Nnfireb  fireb   stage2  vss     vss     nmos_lvt  l=20n nfin=2     $ light load, edges set by stage2
Npfire   fire    fireb   vdd     vdd     pmos_lvt  l=20n nfin=4     $ drives a clock stack and a dummy
Nnfire   fire    fireb   vss     vss     nmos_lvt  l=20n nfin=2     $ half the pull-up fins, PMOS is weaker

Cpgate   pgate   vss     {0.15f*wscale}
Cpgbot   pgbot   vss     {0.15f*wscale}
Cmramp   mramp   vss     {0.15f*wscale}
Cmres    mres    vss     {0.15f*wscale}
Cmdis    mdis    vss     {0.15f*wscale}
Crramp   rramp   vss     {0.15f*wscale}
Crres1   rres1   vss     {0.15f*wscale}
Crdis1   rdis1   vss     {0.15f*wscale}
Crres2   rres2   vss     {0.15f*wscale}
Crdis2   rdis2   vss     {0.15f*wscale}
Ctail    tail    vss     {0.15f*wscale}
Csense   sense   vss     {0.15f*wscale}
Cref     ref     vss     {0.15f*wscale}
Cstage2  stage2  vss     {0.15f*wscale}
Cmirror  mirror  vss     {0.15f*wscale}
.ends edge_finder
