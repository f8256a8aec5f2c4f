* ------------------------------------------------------------------------------
* delay_line.sp   behavioural voltage-controlled delay line
* ------------------------------------------------------------------------------

* Each stage charges a node towards the inverted input with a conductance set by vctrl and the
* band, and a steep restorer squares it up.
.subckt vcdl_stage in out band vctrl vdd vss
Bi vss x I = 1.0e-4*(1+4*(v(vctrl)-0.35))/(1+0.12*v(band))*((v(in)>v(vdd)/2 ? 0 : v(vdd))-v(x))
Cx x vss 4f
Bo o vss V = v(vdd)/2*(1+tanh(40*(v(x)-v(vdd)/2)))
Ro o out 100
Co out vss 1f
.ends vcdl_stage
.subckt delay_line in tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 bt1 bt2 bt3 bt4 bt5 bt6 bt7 vctrl vdd vss
Bband band vss V = (v(bt1)+v(bt2)+v(bt3)+v(bt4)+v(bt5)+v(bt6)+v(bt7))/v(vdd)
x1 in tap1 band vctrl vdd vss vcdl_stage
x2 tap1 tap2 band vctrl vdd vss vcdl_stage
x3 tap2 tap3 band vctrl vdd vss vcdl_stage
x4 tap3 tap4 band vctrl vdd vss vcdl_stage
x5 tap4 tap5 band vctrl vdd vss vcdl_stage
x6 tap5 tap6 band vctrl vdd vss vcdl_stage
x7 tap6 tap7 band vctrl vdd vss vcdl_stage
x8 tap7 tap8 band vctrl vdd vss vcdl_stage
.ends delay_line
