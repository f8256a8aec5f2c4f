* ------------------------------------------------------------------------------
* edge_finder.sp   midpoint edge finder with two-to-one ramps
* ------------------------------------------------------------------------------
.subckt edge_finder clk window window_b measure replay enb vbn vaz fire vdd vss

* The replay ramp has half the capacitance of the measure ramp and a copy of its discharge
* branch, so it falls twice as fast whatever the shape of the decay. Every other device on the
* measure ramp is twice the one on the replay ramp. Each branch has its own switch, driven by
* its own gated clock, so that no node behind a resistor keeps charge from one cycle to the next.

* measure select
Npmeasb  measure_b measure vdd   vdd     pmos_lvt  l=20n nfin=1     $ logic only
Nnmeasb  measure_b measure vss   vss     nmos_lvt  l=20n nfin=1     $ logic only

* replay select, low while the select is high and the finder has not fired
Npsr1    sel_r_b replay  vdd     vdd     pmos_lvt  l=20n nfin=1     $ logic only
Npsr2    sel_r_b edge    vdd     vdd     pmos_lvt  l=20n nfin=1     $ logic only
Nnsr1    sel_r_b replay  srbot   vss     nmos_lvt  l=20n nfin=2     $ stops the replay once fired
Nnsr2    srbot   edge    vss     vss     nmos_lvt  l=20n nfin=2     $ stops the replay once fired

* precharge and zeroing window, until the next measure phase starts. The precharge opens on the
* decision itself, a latch delay early; the zeroing waits for the latch, which it would
* otherwise race. Both end one gate after the undelayed window clock:
* pre_b = not ((held or decided) and window), zero = held and window.
Nppr1    pre_b   window  vdd     vdd     pmos_lvt  l=20n nfin=12    $ ends the precharge at the clock edge
Nppr2    pre_b   held    prmid   vdd     pmos_lvt  l=20n nfin=4     $ idle pull-up
Nppr3    prmid   decided vdd     vdd     pmos_lvt  l=20n nfin=4     $ idle pull-up
Nnpr1    pre_b   held    prbot   vss     nmos_lvt  l=20n nfin=6     $ drives the precharge gates
Nnpr2    pre_b   decided prbot   vss     nmos_lvt  l=20n nfin=12    $ opens the window at the decision, fast on 96 precharge fins
Nnpr3    prbot   window  vss     vss     nmos_lvt  l=20n nfin=16    $ in series, so twice the decision device
Npz1     ztop    edge    vdd     vdd     pmos_lvt  l=20n nfin=4     $ starts the zeroing within a few ps of the latch
Npz2     zero    window_b ztop   vdd     pmos_lvt  l=20n nfin=4     $ same as the other half of the stack
Nnz1     zero    edge    vss     vss     nmos_lvt  l=20n nfin=1     $ logic only
Nnz2     zero    window_b vss    vss     nmos_lvt  l=20n nfin=2     $ ends the zeroing at the clock edge

* gated clocks, high while the switch clock is low and the branch is selected
Npgm1    gmtop   measure_b vdd   vdd     pmos_lvt  l=20n nfin=4     $ select, settled before the clock edge
Npgm2    gate_m  clk     gmtop   vdd     pmos_lvt  l=20n nfin=4     $ sets the start of the discharge
Nngm1    gate_m  clk     vss     vss     nmos_lvt  l=20n nfin=2     $ sets the end of the discharge
Nngm2    gate_m  measure_b vss   vss     nmos_lvt  l=20n nfin=2     $ select
Npgr1    grtop   sel_r_b vdd     vdd     pmos_lvt  l=20n nfin=4     $ copy of the measure gate
Npgr2    gate_r  clk     grtop   vdd     pmos_lvt  l=20n nfin=4     $ copy of the measure gate
Nngr1    gate_r  clk     vss     vss     nmos_lvt  l=20n nfin=2     $ copy of the measure gate
Nngr2    gate_r  sel_r_b vss     vss     nmos_lvt  l=20n nfin=2     $ copy of the measure gate

* measure ramp
Cmeasure mramp   vss     {20f*cscale}
Cmwire   mramp   vss     {0.15f*wscale}
Rmeasure mramp   mres    {36k*rscale}
Nnmsw1   mres    gate_m  vss     vss     nmos_lvt  l=20n nfin=4     $ on-resistance small beside the resistor, two units
Nnmsw2   mres    gate_m  vss     vss     nmos_lvt  l=20n nfin=4     $ second unit
Npmpre1  mramp   pre_b   vdd     vdd     pmos_rvt  l=20n nfin=32    $ restores the ramp well within the window, leaks little hot
Npmpre2  mramp   pre_b   vdd     vdd     pmos_rvt  l=20n nfin=32    $ twice the replay precharge

* replay ramp
Creplay  rramp   vss     {10f*cscale}
Rreplay  rramp   rres    {36k*rscale}
Nnrsw1   rres    gate_r  vss     vss     nmos_lvt  l=20n nfin=4     $ copy of the measure branch
Nnrsw2   rres    gate_r  vss     vss     nmos_lvt  l=20n nfin=4     $ second unit
Nprpre   rramp   pre_b   vdd     vdd     pmos_rvt  l=20n nfin=32    $ restores the ramp well within the window, leaks little hot

Xcompare mramp   rramp   pre_b   zero    vbn     vaz     cross   vdd     vss     ramp_comparator

* restoring buffer, so that the latch sees one edge rate whatever the slope at the crossing
Npbuf1a  cross_b cross   vdd     vdd     pmos_lvt  l=20n nfin=1     $ two units average the threshold
Npbuf1b  cross_b cross   vdd     vdd     pmos_lvt  l=20n nfin=1     $ second unit
Nnbuf1a  cross_b cross   vss     vss     nmos_lvt  l=20n nfin=1     $ four units average the threshold
Nnbuf1b  cross_b cross   vss     vss     nmos_lvt  l=20n nfin=1     $ second unit
Nnbuf1c  cross_b cross   vss     vss     nmos_lvt  l=20n nfin=1     $ third unit
Nnbuf1d  cross_b cross   vss     vss     nmos_lvt  l=20n nfin=1     $ fourth unit
Npbuf2a  decided cross_b vdd     vdd     pmos_lvt  l=20n nfin=2     $ drives the evaluate gates
Npbuf2b  decided cross_b vdd     vdd     pmos_lvt  l=20n nfin=2     $ second unit
Nnbuf2   decided cross_b vss     vss     nmos_lvt  l=20n nfin=2     $ resets them

* fire latch, reset once the next measure phase has started, and held fired while enb is
* high so that the window repeats every cycle during reset
Npreset1 rtop    window  vdd     vdd     pmos_lvt  l=20n nfin=2     $ resets the latch, clocked device away from edge
Npreset2 edge    replay  rtop    vdd     pmos_lvt  l=20n nfin=2     $ resets the latch
Nneval1  edge    decided efoot   vss     nmos_lvt  l=20n nfin=4     $ two units average the threshold
Nneval2  edge    decided efoot   vss     nmos_lvt  l=20n nfin=4     $ second unit
Nnfoot   efoot   replay  vss     vss     nmos_lvt  l=20n nfin=8     $ evaluates only while the replay is selected
Nnlate   efoot   window  vss     vss     nmos_lvt  l=20n nfin=4     $ lets a late decision finish after the replay
Nnhold   edge    enb     vss     vss     nmos_lvt  l=20n nfin=4     $ overpowers the reset stack
Npkeep   edge    held    vdd     vdd     pmos_rvt  l=40n nfin=1     $ weak keeper, long
Nnkeep   edge    held    vss     vss     nmos_rvt  l=40n nfin=1     $ weak keeper, long
Npheld   held    edge    vdd     vdd     pmos_lvt  l=20n nfin=2     $ held until the next measure phase
Nnheld   held    edge    vss     vss     nmos_lvt  l=20n nfin=2     $ ends the window promptly

* rescue: a measure ramp that has run down below the lowest crossing in range means that the
* measured half lasted far too long (the clock stopped, or the finder woke from a power-up in
* no known state), and its replay would never cross it. The finder then fires at once, while
* its foot is open, so that its window precharges both ramps and the next measure starts
* clean; without it the finder would never fire again. The detector switches at 0.22 to
* 0.26 V over the corners, below the lowest crossing in range (0.43 V: 60% input at 2.4 GHz,
* ff), so it stays low in running and the ramp sees only its gates.
Nprm1    mlow    mramp   vdd     vdd     pmos_rvt  l=60n nfin=1     $ weak and long, puts the threshold near the pull-down's, two units
Nprm2    mlow    mramp   vdd     vdd     pmos_rvt  l=60n nfin=1     $ second unit
Nnrm1    mlow    mramp   vss     vss     nmos_slvt l=20n nfin=1     $ on above a third of the supply, two units
Nnrm2    mlow    mramp   vss     vss     nmos_slvt l=20n nfin=1     $ second unit
Nprl     rlow    rramp   vdd     vdd     pmos_rvt  l=60n nfin=1     $ half the measure detector's gates, so the replay ramp
Nnrl     rlow    rramp   vss     vss     nmos_slvt l=20n nfin=1     $ keeps half the measure ramp's load; drives nothing
Nnres    edge    mlow    efoot   vss     nmos_lvt  l=20n nfin=2     $ fires the latch on a run-down measure ramp

* fire pulse, rising with the latch and ending a few gates later, so that the set and reset
* pulses of rclk never overlap
Npdly1   hd1     held    vdd     vdd     pmos_lvt  l=20n nfin=1     $ pulse width only
Nndly1   hd1     held    vss     vss     nmos_lvt  l=20n nfin=1     $ pulse width only
Npdly2   held_d  hd1     vdd     vdd     pmos_lvt  l=20n nfin=1     $ pulse width only
Nndly2   held_d  hd1     vss     vss     nmos_lvt  l=20n nfin=1     $ pulse width only
Nppa1    pa      held_d  vdd     vdd     pmos_lvt  l=20n nfin=4     $ settled before the latch fires
Nppa2    fire    edge    pa      vdd     pmos_lvt  l=20n nfin=2     $ the fire edge, two units
Nppa3    fire    edge    pa      vdd     pmos_lvt  l=20n nfin=2     $ second unit
Nnpa1    fire    edge    vss     vss     nmos_lvt  l=20n nfin=1     $ ends the pulse when the latch resets
Nnpa2    fire    held_d  vss     vss     nmos_lvt  l=20n nfin=2     $ ends the pulse

Cmeasure_b measure_b vss {0.15f*wscale}
Csel_r_b sel_r_b vss     {0.15f*wscale}
Csrbot   srbot   vss     {0.15f*wscale}
Cprbot   prbot   vss     {0.15f*wscale}
Cprmid   prmid   vss     {0.15f*wscale}
Cztop    ztop    vss     {0.15f*wscale}
Crtop    rtop    vss     {0.15f*wscale}
Cpre_b   pre_b   vss     {0.15f*wscale}
Czero    zero    vss     {0.15f*wscale}
Cmramp   mramp   vss     {0.15f*wscale}
Cgmtop   gmtop   vss     {0.15f*wscale}
Cgate_m  gate_m  vss     {0.15f*wscale}
Cgrtop   grtop   vss     {0.15f*wscale}
Cgate_r  gate_r  vss     {0.15f*wscale}
Cmres    mres    vss     {0.15f*wscale}
Cmswitch mres    vss     {0.2f*cscale}
Crramp   rramp   vss     {0.15f*wscale}
Crres    rres    vss     {0.15f*wscale}
Crswitch rres    vss     {0.2f*cscale}
Ccross   cross   vss     {0.15f*wscale}
Ccross_b cross_b vss     {0.15f*wscale}
Cdecided decided vss     {0.15f*wscale}
Cedge    edge    vss     {0.15f*wscale}
Cheld    held    vss     {0.15f*wscale}
Chd1     hd1     vss     {0.15f*wscale}
Cheld_d  held_d  vss     {0.15f*wscale}
Cpa      pa      vss     {0.15f*wscale}
Cefoot   efoot   vss     {0.15f*wscale}
Crlow    rlow    vss     {0.15f*wscale}
Cmlow    mlow    vss     {0.15f*wscale}
.ends edge_finder
