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

.ends delay_line
