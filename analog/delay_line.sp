* ------------------------------------------------------------------------------
* delay_line.sp   eight-stage lightly starved delay line with band
* ------------------------------------------------------------------------------

* The supply and control ports come ahead of the 112 band bits. Once an instance line holds
* more than 99 nodes, ngspice reads a later node named like a .param (vdd) as the parameter's
* value and leaves that net floating, so no band bit may be tied to a node named vdd either.
.subckt delay_line in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl vdd vss
+ h1_1 h1_2 h1_3 h1_4 h1_5 h1_6 h1_7 h1_8 h1_9 h1_10 h1_11 h1_12 h1_13 h1_14
+ h2_1 h2_2 h2_3 h2_4 h2_5 h2_6 h2_7 h2_8 h2_9 h2_10 h2_11 h2_12 h2_13 h2_14
+ h3_1 h3_2 h3_3 h3_4 h3_5 h3_6 h3_7 h3_8 h3_9 h3_10 h3_11 h3_12 h3_13 h3_14
+ h4_1 h4_2 h4_3 h4_4 h4_5 h4_6 h4_7 h4_8 h4_9 h4_10 h4_11 h4_12 h4_13 h4_14
+ h5_1 h5_2 h5_3 h5_4 h5_5 h5_6 h5_7 h5_8 h5_9 h5_10 h5_11 h5_12 h5_13 h5_14
+ h6_1 h6_2 h6_3 h6_4 h6_5 h6_6 h6_7 h6_8 h6_9 h6_10 h6_11 h6_12 h6_13 h6_14
+ h7_1 h7_2 h7_3 h7_4 h7_5 h7_6 h7_7 h7_8 h7_9 h7_10 h7_11 h7_12 h7_13 h7_14
+ h8_1 h8_2 h8_3 h8_4 h8_5 h8_6 h8_7 h8_8 h8_9 h8_10 h8_11 h8_12 h8_13 h8_14

Xbias vctrl vbn vbp vdd vss line_bias

* input stage
* rclk's edge is sharper than any tap's, so tap 0 is made by a whole stage on stage 1's band.
* The detector, the samplers and stage 1 then see a tap 0 edge of the same shape and load as
* every other tap, and no slope difference sits between the detector's two inputs.
Npi1 ini in  vdd vdd pmos_lvt l=20n nfin=4   $ input inverter, 4:3 for even edges into stage 0
Nni1 ini in  vss vss nmos_lvt l=20n nfin=3   $ input inverter
Xs0 ini  tap0 h1_1 h1_2 h1_3 h1_4 h1_5 h1_6 h1_7 h1_8 h1_9 h1_10 h1_11 h1_12 h1_13 h1_14 vbn vbp vdd vss delay_stage

* stages
Xs1 tap0 tap1 h1_1 h1_2 h1_3 h1_4 h1_5 h1_6 h1_7 h1_8 h1_9 h1_10 h1_11 h1_12 h1_13 h1_14 vbn vbp vdd vss delay_stage
Xs2 tap1 tap2 h2_1 h2_2 h2_3 h2_4 h2_5 h2_6 h2_7 h2_8 h2_9 h2_10 h2_11 h2_12 h2_13 h2_14 vbn vbp vdd vss delay_stage
Xs3 tap2 tap3 h3_1 h3_2 h3_3 h3_4 h3_5 h3_6 h3_7 h3_8 h3_9 h3_10 h3_11 h3_12 h3_13 h3_14 vbn vbp vdd vss delay_stage
Xs4 tap3 tap4 h4_1 h4_2 h4_3 h4_4 h4_5 h4_6 h4_7 h4_8 h4_9 h4_10 h4_11 h4_12 h4_13 h4_14 vbn vbp vdd vss delay_stage
Xs5 tap4 tap5 h5_1 h5_2 h5_3 h5_4 h5_5 h5_6 h5_7 h5_8 h5_9 h5_10 h5_11 h5_12 h5_13 h5_14 vbn vbp vdd vss delay_stage
Xs6 tap5 tap6 h6_1 h6_2 h6_3 h6_4 h6_5 h6_6 h6_7 h6_8 h6_9 h6_10 h6_11 h6_12 h6_13 h6_14 vbn vbp vdd vss delay_stage
Xs7 tap6 tap7 h7_1 h7_2 h7_3 h7_4 h7_5 h7_6 h7_7 h7_8 h7_9 h7_10 h7_11 h7_12 h7_13 h7_14 vbn vbp vdd vss delay_stage
Xs8 tap7 tap8 h8_1 h8_2 h8_3 h8_4 h8_5 h8_6 h8_7 h8_8 h8_9 h8_10 h8_11 h8_12 h8_13 h8_14 vbn vbp vdd vss delay_stage

* tap 8 load
* Tap 8 drives a whole stage, as every other tap drives its next, so stage 8 sees the same
* load. The dummy takes stage 8's band so that its input load follows the band too.
Xdummy tap8 dummy h8_1 h8_2 h8_3 h8_4 h8_5 h8_6 h8_7 h8_8 h8_9 h8_10 h8_11 h8_12 h8_13 h8_14 vbn vbp vdd vss delay_stage

* local nets
Cini   ini   vss {0.15f*wscale}
Cvbn   vbn   vss {0.15f*wscale}
Cvbp   vbp   vss {0.15f*wscale}
Cdummy dummy vss {0.15f*wscale}

.ends delay_line
