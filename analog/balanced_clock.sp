* ------------------------------------------------------------------------------
* balanced_clock.sp   merges the four edge finders into rclk
* ------------------------------------------------------------------------------
.subckt balanced_clock rise_odd rise_even fall_odd fall_even en rclk vdd vss

* Both rclk edges start from a rising fire pulse through a like NOR gate. The set path has one
* inverter more than the reset path, so the reset path passes a transmission gate whose delay
* matches it. Both are made of the same two kinds of device, so the balance holds over process,
* supply and temperature, and neither leaves a slow edge.

* set and reset merges, one rising fire pulse each
Npsm1    stopa   rise_odd  vdd   vdd     pmos_lvt  l=20n nfin=1     $ idle pull-up, stacks in both orders
Npsm2    set_b   rise_even stopa vdd     pmos_lvt  l=20n nfin=1     $ so that both fire inputs see one load
Npsm3    stopb   rise_even vdd   vdd     pmos_lvt  l=20n nfin=1     $ idle pull-up
Npsm4    set_b   rise_odd  stopb vdd     pmos_lvt  l=20n nfin=1     $ idle pull-up
Nnsm1a   set_b   rise_odd  vss   vss     nmos_lvt  l=20n nfin=1     $ the set edge, two units
Nnsm1b   set_b   rise_odd  vss   vss     nmos_lvt  l=20n nfin=1     $ second unit
Nnsm2a   set_b   rise_even vss   vss     nmos_lvt  l=20n nfin=1     $ the set edge, two units
Nnsm2b   set_b   rise_even vss   vss     nmos_lvt  l=20n nfin=1     $ second unit
Nprm1    rtopa   fall_odd  vdd   vdd     pmos_lvt  l=20n nfin=1     $ same as the set merge
Nprm2    reset_b fall_even rtopa vdd     pmos_lvt  l=20n nfin=1     $ same as the set merge
Nprm3    rtopb   fall_even vdd   vdd     pmos_lvt  l=20n nfin=1     $ same as the set merge
Nprm4    reset_b fall_odd  rtopb vdd     pmos_lvt  l=20n nfin=1     $ same as the set merge
Nnrm1a   reset_b fall_odd  vss   vss     nmos_lvt  l=20n nfin=1     $ same as the set merge
Nnrm1b   reset_b fall_odd  vss   vss     nmos_lvt  l=20n nfin=1     $ second unit
Nnrm2a   reset_b fall_even vss   vss     nmos_lvt  l=20n nfin=1     $ same as the set merge
Nnrm2b   reset_b fall_even vss   vss     nmos_lvt  l=20n nfin=1     $ second unit

* set inverter
Npset1   set     set_b   vdd     vdd     pmos_lvt  l=20n nfin=2     $ the set edge
Npset2   set     set_b   vdd     vdd     pmos_lvt  l=20n nfin=2     $ second unit
Nnset    set     set_b   vss     vss     nmos_lvt  l=20n nfin=2     $ idle pull-down only

* delay of one gate on the reset path, without inversion
Nnpass   reset_d vdd     reset_b vss     nmos_lvt  l=20n nfin=2     $ matches the set inverter's delay
Nppass   reset_d vss     reset_b vdd     pmos_lvt  l=20n nfin=2     $ matches the set inverter's delay

* rclk_b, pulled down by set and up by reset, held between the pulses
Nnpull1  rclk_b  set     vss     vss     nmos_lvt  l=20n nfin=1     $ four units average the falling edge
Nnpull2  rclk_b  set     vss     vss     nmos_lvt  l=20n nfin=1     $ second unit
Nnpull3  rclk_b  set     vss     vss     nmos_lvt  l=20n nfin=1     $ third unit
Nnpull4  rclk_b  set     vss     vss     nmos_lvt  l=20n nfin=1     $ fourth unit
Nppull1  rclk_b  reset_d vdd     vdd     pmos_lvt  l=20n nfin=2     $ four units average the rising edge
Nppull2  rclk_b  reset_d vdd     vdd     pmos_lvt  l=20n nfin=2     $ second unit
Nppull3  rclk_b  reset_d vdd     vdd     pmos_lvt  l=20n nfin=2     $ third unit
Nppull4  rclk_b  reset_d vdd     vdd     pmos_lvt  l=20n nfin=2     $ fourth unit
Npkeep   rclk_b  buf1    vdd     vdd     pmos_rvt  l=60n nfin=1     $ long, so it barely slows either edge
Nnkeep   rclk_b  buf1    vss     vss     nmos_rvt  l=60n nfin=1     $ long, so it barely slows either edge
Npstart  rclk_b  en      vdd     vdd     pmos_lvt  l=20n nfin=1     $ holds rclk low while en is low

* output buffer, like devices for both edges
Npbuf1a  buf1    rclk_b  vdd     vdd     pmos_lvt  l=20n nfin=3     $ fanout of four, two units
Npbuf1b  buf1    rclk_b  vdd     vdd     pmos_lvt  l=20n nfin=3     $ second unit
Nnbuf1a  buf1    rclk_b  vss     vss     nmos_lvt  l=20n nfin=3     $ fanout of four, two units
Nnbuf1b  buf1    rclk_b  vss     vss     nmos_lvt  l=20n nfin=3     $ second unit
Npbuf2a  buf2    buf1    vdd     vdd     pmos_lvt  l=20n nfin=8     $ fanout of three, two units
Npbuf2b  buf2    buf1    vdd     vdd     pmos_lvt  l=20n nfin=8     $ second unit
Nnbuf2a  buf2    buf1    vss     vss     nmos_lvt  l=20n nfin=8     $ fanout of three, two units
Nnbuf2b  buf2    buf1    vss     vss     nmos_lvt  l=20n nfin=8     $ second unit
Npout1   rclk    buf2    vdd     vdd     pmos_lvt  l=20n nfin=8     $ 15 fF load and the first line stage, four units
Npout2   rclk    buf2    vdd     vdd     pmos_lvt  l=20n nfin=8     $ second unit
Npout3   rclk    buf2    vdd     vdd     pmos_lvt  l=20n nfin=8     $ third unit
Npout4   rclk    buf2    vdd     vdd     pmos_lvt  l=20n nfin=8     $ fourth unit
Nnout1   rclk    buf2    vss     vss     nmos_lvt  l=20n nfin=8     $ same drive as the pull-up, so both edges are fast
Nnout2   rclk    buf2    vss     vss     nmos_lvt  l=20n nfin=8     $ second unit
Nnout3   rclk    buf2    vss     vss     nmos_lvt  l=20n nfin=8     $ third unit
Nnout4   rclk    buf2    vss     vss     nmos_lvt  l=20n nfin=8     $ fourth unit

Cstopa   stopa   vss     {0.15f*wscale}
Cstopb   stopb   vss     {0.15f*wscale}
Cset_b   set_b   vss     {0.15f*wscale}
Crtopa   rtopa   vss     {0.15f*wscale}
Crtopb   rtopb   vss     {0.15f*wscale}
Creset_b reset_b vss     {0.15f*wscale}
Creset_d reset_d vss     {0.15f*wscale}
Cset     set     vss     {0.15f*wscale}
Crclk_b  rclk_b  vss     {0.15f*wscale}
Cbuf1    buf1    vss     {0.15f*wscale}
Cbuf2    buf2    vss     {0.15f*wscale}
.ends balanced_clock
