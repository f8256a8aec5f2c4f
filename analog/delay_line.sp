* ------------------------------------------------------------------------------
* delay_line.sp   eight-stage current-starved delay line with band
* ------------------------------------------------------------------------------

* Stage s takes band bits bs_1 to bs_7, stage 1 at the input. Each stage's bits reach its
* unit switches through its own retiming block, just after its own output rises.
.subckt delay_line in tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+ b1_1 b1_2 b1_3 b1_4 b1_5 b1_6 b1_7
+ b2_1 b2_2 b2_3 b2_4 b2_5 b2_6 b2_7
+ b3_1 b3_2 b3_3 b3_4 b3_5 b3_6 b3_7
+ b4_1 b4_2 b4_3 b4_4 b4_5 b4_6 b4_7
+ b5_1 b5_2 b5_3 b5_4 b5_5 b5_6 b5_7
+ b6_1 b6_2 b6_3 b6_4 b6_5 b6_6 b6_7
+ b7_1 b7_2 b7_3 b7_4 b7_5 b7_6 b7_7
+ b8_1 b8_2 b8_3 b8_4 b8_5 b8_6 b8_7
+ vctrl vdd vss

Xbias vctrl vbn vbp vdd vss line_bias

* stages
Xs1 in   tap1 g1_1 g1_2 g1_3 g1_4 g1_5 g1_6 g1_7 vbn vbp vdd vss delay_stage
Xs2 tap1 tap2 g2_1 g2_2 g2_3 g2_4 g2_5 g2_6 g2_7 vbn vbp vdd vss delay_stage
Xs3 tap2 tap3 g3_1 g3_2 g3_3 g3_4 g3_5 g3_6 g3_7 vbn vbp vdd vss delay_stage
Xs4 tap3 tap4 g4_1 g4_2 g4_3 g4_4 g4_5 g4_6 g4_7 vbn vbp vdd vss delay_stage
Xs5 tap4 tap5 g5_1 g5_2 g5_3 g5_4 g5_5 g5_6 g5_7 vbn vbp vdd vss delay_stage
Xs6 tap5 tap6 g6_1 g6_2 g6_3 g6_4 g6_5 g6_6 g6_7 vbn vbp vdd vss delay_stage
Xs7 tap6 tap7 g7_1 g7_2 g7_3 g7_4 g7_5 g7_6 g7_7 vbn vbp vdd vss delay_stage
Xs8 tap7 tap8 g8_1 g8_2 g8_3 g8_4 g8_5 g8_6 g8_7 vbn vbp vdd vss delay_stage

* band retiming, stage 8 closed by tap 1 of the next reference edge
Xr1 tap1 tapb1 tapb2 b1_1 b1_2 b1_3 b1_4 b1_5 b1_6 b1_7 g1_1 g1_2 g1_3 g1_4 g1_5 g1_6 g1_7 vdd vss band_retime
Xr2 tap2 tapb2 tapb3 b2_1 b2_2 b2_3 b2_4 b2_5 b2_6 b2_7 g2_1 g2_2 g2_3 g2_4 g2_5 g2_6 g2_7 vdd vss band_retime
Xr3 tap3 tapb3 tapb4 b3_1 b3_2 b3_3 b3_4 b3_5 b3_6 b3_7 g3_1 g3_2 g3_3 g3_4 g3_5 g3_6 g3_7 vdd vss band_retime
Xr4 tap4 tapb4 tapb5 b4_1 b4_2 b4_3 b4_4 b4_5 b4_6 b4_7 g4_1 g4_2 g4_3 g4_4 g4_5 g4_6 g4_7 vdd vss band_retime
Xr5 tap5 tapb5 tapb6 b5_1 b5_2 b5_3 b5_4 b5_5 b5_6 b5_7 g5_1 g5_2 g5_3 g5_4 g5_5 g5_6 g5_7 vdd vss band_retime
Xr6 tap6 tapb6 tapb7 b6_1 b6_2 b6_3 b6_4 b6_5 b6_6 b6_7 g6_1 g6_2 g6_3 g6_4 g6_5 g6_6 g6_7 vdd vss band_retime
Xr7 tap7 tapb7 tapb8 b7_1 b7_2 b7_3 b7_4 b7_5 b7_6 b7_7 g7_1 g7_2 g7_3 g7_4 g7_5 g7_6 g7_7 vdd vss band_retime
Xr8 tap8 tapb8 tapb1 b8_1 b8_2 b8_3 b8_4 b8_5 b8_6 b8_7 g8_1 g8_2 g8_3 g8_4 g8_5 g8_6 g8_7 vdd vss band_retime

* tap 8 load
* Taps 1 to 7 each drive the next stage's switches, and tap 8 drives the detector's feedback
* buffer in their place. Stage 8 ran 6.5 ps faster than the others at tt. A starved inverter
* with three fifths of a stage's switches makes up the difference, the feedback buffer's
* own input being the rest.
Ndps  dps   vbp  vdd vdd pmos_lvt l=60n nfin=8    $ pull-up starver, as a stage's eight lines
Ndpsw dummy tap8 dps vdd pmos_lvt l=20n nfin=6    $ three fifths of a stage's p switch
Ndnsw dummy tap8 dns vss nmos_lvt l=20n nfin=5    $ about three fifths of a stage's n switch
Ndns  dns   vbn  vss vss nmos_lvt l=60n nfin=8    $ pull-down starver, as a stage's eight lines

* stage 1 trim
* rclk's sharp falling edge makes stage 1's rising output 2.5 ps faster than the other
* stages', which puts the odd taps early. This gate load, large while tap 1 is low, slows
* that edge alone.
Ntrim tap1 vdd tap1 vss nmos_lvt l=90n nfin=1    $ 2 ps on stage 1's rising edge at tt

* local nets
Cvbn   vbn   vss {0.15f*wscale}
Cvbp   vbp   vss {0.15f*wscale}
Cdummy dummy vss {0.15f*wscale}
Cdps   dps   vss {0.15f*wscale}
Cdns   dns   vss {0.15f*wscale}
Ctapb1 tapb1 vss {0.15f*wscale}
Ctapb2 tapb2 vss {0.15f*wscale}
Ctapb3 tapb3 vss {0.15f*wscale}
Ctapb4 tapb4 vss {0.15f*wscale}
Ctapb5 tapb5 vss {0.15f*wscale}
Ctapb6 tapb6 vss {0.15f*wscale}
Ctapb7 tapb7 vss {0.15f*wscale}
Ctapb8 tapb8 vss {0.15f*wscale}
Cg1_1 g1_1 vss {0.15f*wscale}
Cg1_2 g1_2 vss {0.15f*wscale}
Cg1_3 g1_3 vss {0.15f*wscale}
Cg1_4 g1_4 vss {0.15f*wscale}
Cg1_5 g1_5 vss {0.15f*wscale}
Cg1_6 g1_6 vss {0.15f*wscale}
Cg1_7 g1_7 vss {0.15f*wscale}
Cg2_1 g2_1 vss {0.15f*wscale}
Cg2_2 g2_2 vss {0.15f*wscale}
Cg2_3 g2_3 vss {0.15f*wscale}
Cg2_4 g2_4 vss {0.15f*wscale}
Cg2_5 g2_5 vss {0.15f*wscale}
Cg2_6 g2_6 vss {0.15f*wscale}
Cg2_7 g2_7 vss {0.15f*wscale}
Cg3_1 g3_1 vss {0.15f*wscale}
Cg3_2 g3_2 vss {0.15f*wscale}
Cg3_3 g3_3 vss {0.15f*wscale}
Cg3_4 g3_4 vss {0.15f*wscale}
Cg3_5 g3_5 vss {0.15f*wscale}
Cg3_6 g3_6 vss {0.15f*wscale}
Cg3_7 g3_7 vss {0.15f*wscale}
Cg4_1 g4_1 vss {0.15f*wscale}
Cg4_2 g4_2 vss {0.15f*wscale}
Cg4_3 g4_3 vss {0.15f*wscale}
Cg4_4 g4_4 vss {0.15f*wscale}
Cg4_5 g4_5 vss {0.15f*wscale}
Cg4_6 g4_6 vss {0.15f*wscale}
Cg4_7 g4_7 vss {0.15f*wscale}
Cg5_1 g5_1 vss {0.15f*wscale}
Cg5_2 g5_2 vss {0.15f*wscale}
Cg5_3 g5_3 vss {0.15f*wscale}
Cg5_4 g5_4 vss {0.15f*wscale}
Cg5_5 g5_5 vss {0.15f*wscale}
Cg5_6 g5_6 vss {0.15f*wscale}
Cg5_7 g5_7 vss {0.15f*wscale}
Cg6_1 g6_1 vss {0.15f*wscale}
Cg6_2 g6_2 vss {0.15f*wscale}
Cg6_3 g6_3 vss {0.15f*wscale}
Cg6_4 g6_4 vss {0.15f*wscale}
Cg6_5 g6_5 vss {0.15f*wscale}
Cg6_6 g6_6 vss {0.15f*wscale}
Cg6_7 g6_7 vss {0.15f*wscale}
Cg7_1 g7_1 vss {0.15f*wscale}
Cg7_2 g7_2 vss {0.15f*wscale}
Cg7_3 g7_3 vss {0.15f*wscale}
Cg7_4 g7_4 vss {0.15f*wscale}
Cg7_5 g7_5 vss {0.15f*wscale}
Cg7_6 g7_6 vss {0.15f*wscale}
Cg7_7 g7_7 vss {0.15f*wscale}
Cg8_1 g8_1 vss {0.15f*wscale}
Cg8_2 g8_2 vss {0.15f*wscale}
Cg8_3 g8_3 vss {0.15f*wscale}
Cg8_4 g8_4 vss {0.15f*wscale}
Cg8_5 g8_5 vss {0.15f*wscale}
Cg8_6 g8_6 vss {0.15f*wscale}
Cg8_7 g8_7 vss {0.15f*wscale}

.ends delay_line
