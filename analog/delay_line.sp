* ------------------------------------------------------------------------------
* delay_line.sp   eight-stage current-starved delay line with band
* ------------------------------------------------------------------------------

.subckt delay_line in tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+ bt1 bt2 bt3 bt4 bt5 bt6 bt7 vctrl vdd vss

Xbias vctrl vbn vbp vdd vss line_bias

* stages
Xs1 in   tap1 bt1 bt2 bt3 bt4 bt5 bt6 bt7 vbn vbp vdd vss delay_stage
Xs2 tap1 tap2 bt1 bt2 bt3 bt4 bt5 bt6 bt7 vbn vbp vdd vss delay_stage
Xs3 tap2 tap3 bt1 bt2 bt3 bt4 bt5 bt6 bt7 vbn vbp vdd vss delay_stage
Xs4 tap3 tap4 bt1 bt2 bt3 bt4 bt5 bt6 bt7 vbn vbp vdd vss delay_stage
Xs5 tap4 tap5 bt1 bt2 bt3 bt4 bt5 bt6 bt7 vbn vbp vdd vss delay_stage
Xs6 tap5 tap6 bt1 bt2 bt3 bt4 bt5 bt6 bt7 vbn vbp vdd vss delay_stage
Xs7 tap6 tap7 bt1 bt2 bt3 bt4 bt5 bt6 bt7 vbn vbp vdd vss delay_stage
Xs8 tap7 tap8 bt1 bt2 bt3 bt4 bt5 bt6 bt7 vbn vbp vdd vss delay_stage

* local nets
Cvbn vbn vss {0.15f*wscale}
Cvbp vbp vss {0.15f*wscale}

.ends delay_line
