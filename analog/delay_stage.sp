* ------------------------------------------------------------------------------
* delay_stage.sp   lightly starved inverting delay stage with band load
* ------------------------------------------------------------------------------

.subckt delay_stage in out h1 h2 h3 h4 h5 h6 h7 h8 h9 h10 h11 h12 h13 h14 vbn vbp vdd vss

* fixed inverter
* The fixed part carries the stage at the bottom of the window, so vctrl sets at most
* 1.6:1 of the delay and no starver works at a high g/I. The bench draws one threshold
* offset an instance whatever its size, so every device that sets an edge is built from
* parallel lines of one fin, and n lines average their offsets to 1/sqrt(n). Long
* channels keep that many lines from making the stage fast. The pull-up takes slvt lines
* for their drive at a small gate load on the previous stage.
Npf1  out in vdd vdd pmos_slvt l=112n nfin=1   $ pull-up, one of 11 slvt lines, drive at little gate load
Npf2  out in vdd vdd pmos_slvt l=112n nfin=1   $ pull-up line
Npf3  out in vdd vdd pmos_slvt l=112n nfin=1   $ pull-up line
Npf4  out in vdd vdd pmos_slvt l=112n nfin=1   $ pull-up line
Npf5  out in vdd vdd pmos_slvt l=112n nfin=1   $ pull-up line
Npf6  out in vdd vdd pmos_slvt l=112n nfin=1   $ pull-up line
Npf7  out in vdd vdd pmos_slvt l=112n nfin=1   $ pull-up line
Npf8  out in vdd vdd pmos_slvt l=112n nfin=1   $ pull-up line
Npf9  out in vdd vdd pmos_slvt l=112n nfin=1   $ pull-up line
Npf10 out in vdd vdd pmos_slvt l=112n nfin=1   $ pull-up line
Npf11 out in vdd vdd pmos_slvt l=112n nfin=1   $ pull-up line
Npf12 out in vdd vdd pmos_lvt  l=114n nfin=1   $ pull-up, one of 4 lvt lines, trims the rise
Npf13 out in vdd vdd pmos_lvt  l=114n nfin=1   $ pull-up line
Npf14 out in vdd vdd pmos_lvt  l=114n nfin=1   $ pull-up line
Npf15 out in vdd vdd pmos_lvt  l=114n nfin=1   $ pull-up line
Nnf1  out in vss vss nmos_lvt  l=114n nfin=1   $ pull-down, one of 11 lines, sets the fall at the bottom of the window
Nnf2  out in vss vss nmos_lvt  l=114n nfin=1   $ pull-down line
Nnf3  out in vss vss nmos_lvt  l=114n nfin=1   $ pull-down line
Nnf4  out in vss vss nmos_lvt  l=114n nfin=1   $ pull-down line
Nnf5  out in vss vss nmos_lvt  l=114n nfin=1   $ pull-down line
Nnf6  out in vss vss nmos_lvt  l=114n nfin=1   $ pull-down line
Nnf7  out in vss vss nmos_lvt  l=114n nfin=1   $ pull-down line
Nnf8  out in vss vss nmos_lvt  l=114n nfin=1   $ pull-down line
Nnf9  out in vss vss nmos_lvt  l=114n nfin=1   $ pull-down line
Nnf10 out in vss vss nmos_lvt  l=114n nfin=1   $ pull-down line
Nnf11 out in vss vss nmos_lvt  l=114n nfin=1   $ pull-down line

* controlled part
Nps1 np  vbp vdd vdd pmos_lvt l=20n nfin=1   $ pull-up starver, one of 7 lines, about half the fixed drive at the top
Nps2 np  vbp vdd vdd pmos_lvt l=20n nfin=1   $ pull-up starver line
Nps3 np  vbp vdd vdd pmos_lvt l=20n nfin=1   $ pull-up starver line
Nps4 np  vbp vdd vdd pmos_lvt l=20n nfin=1   $ pull-up starver line
Nps5 np  vbp vdd vdd pmos_lvt l=20n nfin=1   $ pull-up starver line
Nps6 np  vbp vdd vdd pmos_lvt l=20n nfin=1   $ pull-up starver line
Nps7 np  vbp vdd vdd pmos_lvt l=20n nfin=1   $ pull-up starver line
Npw1 out in  np  vdd pmos_lvt l=20n nfin=3   $ switch, wide so the starvers set the added current
Npw2 out in  np  vdd pmos_lvt l=20n nfin=3   $ switch line
Nnw1 out in  nn  vss nmos_lvt l=20n nfin=3   $ switch, wide so the starvers set the added current
Nnw2 out in  nn  vss nmos_lvt l=20n nfin=3   $ switch line
Nns1 nn  vbn vss vss nmos_lvt l=20n nfin=1   $ pull-down starver, one of 8 lines, speeds the fall high in the window at ss
Nns2 nn  vbn vss vss nmos_lvt l=20n nfin=1   $ pull-down starver line
Nns3 nn  vbn vss vss nmos_lvt l=20n nfin=1   $ pull-down starver line
Nns4 nn  vbn vss vss nmos_lvt l=20n nfin=1   $ pull-down starver line
Nns5 nn  vbn vss vss nmos_lvt l=20n nfin=1   $ pull-down starver line
Nns6 nn  vbn vss vss nmos_lvt l=20n nfin=1   $ pull-down starver line
Nns7 nn  vbn vss vss nmos_lvt l=20n nfin=1   $ pull-down starver line
Nns8 nn  vbn vss vss nmos_lvt l=20n nfin=1   $ pull-down starver line

* band halves
* Each half is an NMOS gate load on the output with its channel on x_k, grounded while h_k
* is high (large with the output above threshold, slowing the fall), and a like load with
* its gate on h_k and its channel on the output (large with the output low, slowing the
* rise). h_k is driven by the logic directly, and a half switching during an edge gives
* that edge a delay between the old and the new.
Ncf1  x1  out x1  vss nmos_lvt l=100n nfin=5   $ fall load, a unit is about 20% of band 0
Ncr1  out h1  out vss nmos_lvt l=96n  nfin=5   $ loads the rise, shorter than the fall load to even the edges
Nxn1  x1  h1  vss vss nmos_lvt l=20n  nfin=4   $ grounds x, half in, 4 fins so the fall load comes in at once
Nxp1  x1  h1  vdd vdd pmos_lvt l=20n  nfin=1   $ lifts x, half out
Ncf2  x2  out x2  vss nmos_lvt l=100n nfin=5
Ncr2  out h2  out vss nmos_lvt l=96n  nfin=5
Nxn2  x2  h2  vss vss nmos_lvt l=20n  nfin=4
Nxp2  x2  h2  vdd vdd pmos_lvt l=20n  nfin=1
Ncf3  x3  out x3  vss nmos_lvt l=100n nfin=5
Ncr3  out h3  out vss nmos_lvt l=96n  nfin=5
Nxn3  x3  h3  vss vss nmos_lvt l=20n  nfin=4
Nxp3  x3  h3  vdd vdd pmos_lvt l=20n  nfin=1
Ncf4  x4  out x4  vss nmos_lvt l=100n nfin=5
Ncr4  out h4  out vss nmos_lvt l=96n  nfin=5
Nxn4  x4  h4  vss vss nmos_lvt l=20n  nfin=4
Nxp4  x4  h4  vdd vdd pmos_lvt l=20n  nfin=1
Ncf5  x5  out x5  vss nmos_lvt l=100n nfin=5
Ncr5  out h5  out vss nmos_lvt l=96n  nfin=5
Nxn5  x5  h5  vss vss nmos_lvt l=20n  nfin=4
Nxp5  x5  h5  vdd vdd pmos_lvt l=20n  nfin=1
Ncf6  x6  out x6  vss nmos_lvt l=100n nfin=5
Ncr6  out h6  out vss nmos_lvt l=96n  nfin=5
Nxn6  x6  h6  vss vss nmos_lvt l=20n  nfin=4
Nxp6  x6  h6  vdd vdd pmos_lvt l=20n  nfin=1
Ncf7  x7  out x7  vss nmos_lvt l=100n nfin=5
Ncr7  out h7  out vss nmos_lvt l=96n  nfin=5
Nxn7  x7  h7  vss vss nmos_lvt l=20n  nfin=4
Nxp7  x7  h7  vdd vdd pmos_lvt l=20n  nfin=1
Ncf8  x8  out x8  vss nmos_lvt l=100n nfin=5
Ncr8  out h8  out vss nmos_lvt l=96n  nfin=5
Nxn8  x8  h8  vss vss nmos_lvt l=20n  nfin=4
Nxp8  x8  h8  vdd vdd pmos_lvt l=20n  nfin=1
Ncf9  x9  out x9  vss nmos_lvt l=100n nfin=5
Ncr9  out h9  out vss nmos_lvt l=96n  nfin=5
Nxn9  x9  h9  vss vss nmos_lvt l=20n  nfin=4
Nxp9  x9  h9  vdd vdd pmos_lvt l=20n  nfin=1
Ncf10 x10 out x10 vss nmos_lvt l=100n nfin=5
Ncr10 out h10 out vss nmos_lvt l=96n  nfin=5
Nxn10 x10 h10 vss vss nmos_lvt l=20n  nfin=4
Nxp10 x10 h10 vdd vdd pmos_lvt l=20n  nfin=1
Ncf11 x11 out x11 vss nmos_lvt l=100n nfin=5
Ncr11 out h11 out vss nmos_lvt l=96n  nfin=5
Nxn11 x11 h11 vss vss nmos_lvt l=20n  nfin=4
Nxp11 x11 h11 vdd vdd pmos_lvt l=20n  nfin=1
Ncf12 x12 out x12 vss nmos_lvt l=100n nfin=5
Ncr12 out h12 out vss nmos_lvt l=96n  nfin=5
Nxn12 x12 h12 vss vss nmos_lvt l=20n  nfin=4
Nxp12 x12 h12 vdd vdd pmos_lvt l=20n  nfin=1
Ncf13 x13 out x13 vss nmos_lvt l=100n nfin=5
Ncr13 out h13 out vss nmos_lvt l=96n  nfin=5
Nxn13 x13 h13 vss vss nmos_lvt l=20n  nfin=4
Nxp13 x13 h13 vdd vdd pmos_lvt l=20n  nfin=1
Ncf14 x14 out x14 vss nmos_lvt l=100n nfin=5
Ncr14 out h14 out vss nmos_lvt l=96n  nfin=5
Nxn14 x14 h14 vss vss nmos_lvt l=20n  nfin=4
Nxp14 x14 h14 vdd vdd pmos_lvt l=20n  nfin=1

* local nets
Cnp np vss {0.15f*wscale}
Cnn nn vss {0.15f*wscale}
Cx1  x1   vss {0.15f*wscale}
Cx2  x2   vss {0.15f*wscale}
Cx3  x3   vss {0.15f*wscale}
Cx4  x4   vss {0.15f*wscale}
Cx5  x5   vss {0.15f*wscale}
Cx6  x6   vss {0.15f*wscale}
Cx7  x7   vss {0.15f*wscale}
Cx8  x8   vss {0.15f*wscale}
Cx9  x9   vss {0.15f*wscale}
Cx10 x10  vss {0.15f*wscale}
Cx11 x11  vss {0.15f*wscale}
Cx12 x12  vss {0.15f*wscale}
Cx13 x13  vss {0.15f*wscale}
Cx14 x14  vss {0.15f*wscale}

.ends delay_stage
