* ------------------------------------------------------------------------------
* delay_stage.sp   current-starved inverting delay stage with band load
* ------------------------------------------------------------------------------

.subckt delay_stage in out bt1 bt2 bt3 bt4 bt5 bt6 bt7 vbn vbp vdd vss

* starved inverter
* The bench draws one threshold offset a device whatever its size, as ASAP7 has no
* mismatch model, so each starver and switch is split into parallel lines: n lines
* average their offsets to 1/sqrt(n), as the area law would for n times the area.
Nps1 np  vbp vdd vdd pmos_lvt l=60n nfin=1    $ pull-up starver, one of eight lines for matching
Nps2 np  vbp vdd vdd pmos_lvt l=60n nfin=1    $ pull-up starver
Nps3 np  vbp vdd vdd pmos_lvt l=60n nfin=1    $ pull-up starver
Nps4 np  vbp vdd vdd pmos_lvt l=60n nfin=1    $ pull-up starver
Nps5 np  vbp vdd vdd pmos_lvt l=60n nfin=1    $ pull-up starver
Nps6 np  vbp vdd vdd pmos_lvt l=60n nfin=1    $ pull-up starver
Nps7 np  vbp vdd vdd pmos_lvt l=60n nfin=1    $ pull-up starver
Nps8 np  vbp vdd vdd pmos_lvt l=60n nfin=2    $ two fins, nine in all, for 4.0 GHz inside the window at ss
Npsw1 out in  np  vdd pmos_lvt l=20n nfin=5   $ wider than the n switch to even rise and fall in band 0
Npsw2 out in  np  vdd pmos_lvt l=20n nfin=5   $ second line of the p switch
Nnsw1 out in  nn  vss nmos_lvt l=20n nfin=4   $ stiff switch so the starvers set the current
Nnsw2 out in  nn  vss nmos_lvt l=20n nfin=4   $ second line of the n switch
Nns1 nn  vbn vss vss nmos_lvt l=60n nfin=1    $ pull-down starver, one of eight lines for matching
Nns2 nn  vbn vss vss nmos_lvt l=60n nfin=1    $ pull-down starver
Nns3 nn  vbn vss vss nmos_lvt l=60n nfin=1    $ pull-down starver
Nns4 nn  vbn vss vss nmos_lvt l=60n nfin=1    $ pull-down starver
Nns5 nn  vbn vss vss nmos_lvt l=60n nfin=1    $ pull-down starver
Nns6 nn  vbn vss vss nmos_lvt l=60n nfin=1    $ pull-down starver
Nns7 nn  vbn vss vss nmos_lvt l=60n nfin=1    $ pull-down starver
Nns8 nn  vbn vss vss nmos_lvt l=60n nfin=2    $ two fins, nine in all, as the pull-up

* band units
* Each unit is two equal NMOS gate loads. The upper one has its gate on the output and its
* channel on x_k, grounded by the switch when bt_k is high and lifted to vdd by the release
* device when bt_k is low, so no node is left to leakage (a floating unit node stops ngspice
* finding an operating point). It is large with the output above threshold and so slows the
* fall. The lower one has its gate on y_k and its channel on the output, and is large with
* the output below VDD - threshold, which slows the rise as much. y_k is x_k inverted by a
* minimum inverter, high with the unit in. With the lower half's gate on bt_k itself, which
* the band retiming drives only in its window, the output's swing coupled into bt_k and the
* unit no longer slowed the rise at ss.
* A weak inverter from x_k back to bt_k makes each bt_k a latch that the retiming's pass gates
* overwrite in their window. Held on its own capacitance, bt_k sat between the rails at the
* operating point at -40 C and drifted toward the next bit through the pass gates' leakage
* at 125 C. The keeper is long and of the highest threshold so the write at ss, 125 C still
* passes the latch's trip point about 12 ps into the 27 ps window at 4.0 GHz.
Ncap1 x1 out x1 vss nmos_lvt l=60n nfin=1     $ upper half, a pair near the old unit's band step
Nbal1 out y1 out vss nmos_lvt l=60n nfin=1    $ lower half, the upper half mirrored about VDD/2
Nsw1  x1 bt1 vss vss nmos_lvt l=20n nfin=1    $ grounds the channel, unit in
Nrl1  x1 bt1 vdd vdd pmos_lvt l=20n nfin=1    $ lifts the channel, unit out
Nyl1  y1 x1 vss vss nmos_lvt l=20n nfin=1     $ y1 low with the unit out, least load on x1
Nyh1  y1 x1 vdd vdd pmos_lvt l=20n nfin=1     $ y1 high with the unit in
Nkp1  bt1 x1 vdd vdd pmos_sram l=80n nfin=1   $ keeper, long, highest threshold, loses to the pass gates
Nkn1  bt1 x1 vss vss nmos_sram l=80n nfin=1   $ keeper, long, highest threshold, loses to the pass gates
Ncap2 x2 out x2 vss nmos_lvt l=60n nfin=1     $ upper half
Nbal2 out y2 out vss nmos_lvt l=60n nfin=1    $ lower half
Nsw2  x2 bt2 vss vss nmos_lvt l=20n nfin=1    $ unit in
Nrl2  x2 bt2 vdd vdd pmos_lvt l=20n nfin=1    $ unit out
Nyl2  y2 x2 vss vss nmos_lvt l=20n nfin=1     $ inverts x2
Nyh2  y2 x2 vdd vdd pmos_lvt l=20n nfin=1     $ inverts x2
Nkp2  bt2 x2 vdd vdd pmos_sram l=80n nfin=1   $ keeps bt2, as bt1
Nkn2  bt2 x2 vss vss nmos_sram l=80n nfin=1   $ keeps bt2, as bt1
Ncap3 x3 out x3 vss nmos_lvt l=60n nfin=1     $ upper half
Nbal3 out y3 out vss nmos_lvt l=60n nfin=1    $ lower half
Nsw3  x3 bt3 vss vss nmos_lvt l=20n nfin=1    $ unit in
Nrl3  x3 bt3 vdd vdd pmos_lvt l=20n nfin=1    $ unit out
Nyl3  y3 x3 vss vss nmos_lvt l=20n nfin=1     $ inverts x3
Nyh3  y3 x3 vdd vdd pmos_lvt l=20n nfin=1     $ inverts x3
Nkp3  bt3 x3 vdd vdd pmos_sram l=80n nfin=1   $ keeps bt3, as bt1
Nkn3  bt3 x3 vss vss nmos_sram l=80n nfin=1   $ keeps bt3, as bt1
Ncap4 x4 out x4 vss nmos_lvt l=60n nfin=1     $ upper half
Nbal4 out y4 out vss nmos_lvt l=60n nfin=1    $ lower half
Nsw4  x4 bt4 vss vss nmos_lvt l=20n nfin=1    $ unit in
Nrl4  x4 bt4 vdd vdd pmos_lvt l=20n nfin=1    $ unit out
Nyl4  y4 x4 vss vss nmos_lvt l=20n nfin=1     $ inverts x4
Nyh4  y4 x4 vdd vdd pmos_lvt l=20n nfin=1     $ inverts x4
Nkp4  bt4 x4 vdd vdd pmos_sram l=80n nfin=1   $ keeps bt4, as bt1
Nkn4  bt4 x4 vss vss nmos_sram l=80n nfin=1   $ keeps bt4, as bt1
Ncap5 x5 out x5 vss nmos_lvt l=60n nfin=1     $ upper half
Nbal5 out y5 out vss nmos_lvt l=60n nfin=1    $ lower half
Nsw5  x5 bt5 vss vss nmos_lvt l=20n nfin=1    $ unit in
Nrl5  x5 bt5 vdd vdd pmos_lvt l=20n nfin=1    $ unit out
Nyl5  y5 x5 vss vss nmos_lvt l=20n nfin=1     $ inverts x5
Nyh5  y5 x5 vdd vdd pmos_lvt l=20n nfin=1     $ inverts x5
Nkp5  bt5 x5 vdd vdd pmos_sram l=80n nfin=1   $ keeps bt5, as bt1
Nkn5  bt5 x5 vss vss nmos_sram l=80n nfin=1   $ keeps bt5, as bt1
Ncap6 x6 out x6 vss nmos_lvt l=60n nfin=1     $ upper half
Nbal6 out y6 out vss nmos_lvt l=60n nfin=1    $ lower half
Nsw6  x6 bt6 vss vss nmos_lvt l=20n nfin=1    $ unit in
Nrl6  x6 bt6 vdd vdd pmos_lvt l=20n nfin=1    $ unit out
Nyl6  y6 x6 vss vss nmos_lvt l=20n nfin=1     $ inverts x6
Nyh6  y6 x6 vdd vdd pmos_lvt l=20n nfin=1     $ inverts x6
Nkp6  bt6 x6 vdd vdd pmos_sram l=80n nfin=1   $ keeps bt6, as bt1
Nkn6  bt6 x6 vss vss nmos_sram l=80n nfin=1   $ keeps bt6, as bt1
Ncap7 x7 out x7 vss nmos_lvt l=60n nfin=1     $ upper half
Nbal7 out y7 out vss nmos_lvt l=60n nfin=1    $ lower half
Nsw7  x7 bt7 vss vss nmos_lvt l=20n nfin=1    $ unit in
Nrl7  x7 bt7 vdd vdd pmos_lvt l=20n nfin=1    $ unit out
Nyl7  y7 x7 vss vss nmos_lvt l=20n nfin=1     $ inverts x7
Nyh7  y7 x7 vdd vdd pmos_lvt l=20n nfin=1     $ inverts x7
Nkp7  bt7 x7 vdd vdd pmos_sram l=80n nfin=1   $ keeps bt7, as bt1
Nkn7  bt7 x7 vss vss nmos_sram l=80n nfin=1   $ keeps bt7, as bt1

* local nets
Cnp np vss {0.15f*wscale}
Cnn nn vss {0.15f*wscale}
Cx1 x1 vss {0.15f*wscale}
Cx2 x2 vss {0.15f*wscale}
Cx3 x3 vss {0.15f*wscale}
Cx4 x4 vss {0.15f*wscale}
Cx5 x5 vss {0.15f*wscale}
Cx6 x6 vss {0.15f*wscale}
Cx7 x7 vss {0.15f*wscale}
Cy1 y1 vss {0.15f*wscale}
Cy2 y2 vss {0.15f*wscale}
Cy3 y3 vss {0.15f*wscale}
Cy4 y4 vss {0.15f*wscale}
Cy5 y5 vss {0.15f*wscale}
Cy6 y6 vss {0.15f*wscale}
Cy7 y7 vss {0.15f*wscale}

.ends delay_stage
