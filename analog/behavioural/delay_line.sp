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
Bband1 band1 vss V = (v(b1_1)+v(b1_2)+v(b1_3)+v(b1_4)+v(b1_5)+v(b1_6)+v(b1_7))/v(vdd)
Bband2 band2 vss V = (v(b2_1)+v(b2_2)+v(b2_3)+v(b2_4)+v(b2_5)+v(b2_6)+v(b2_7))/v(vdd)
Bband3 band3 vss V = (v(b3_1)+v(b3_2)+v(b3_3)+v(b3_4)+v(b3_5)+v(b3_6)+v(b3_7))/v(vdd)
Bband4 band4 vss V = (v(b4_1)+v(b4_2)+v(b4_3)+v(b4_4)+v(b4_5)+v(b4_6)+v(b4_7))/v(vdd)
Bband5 band5 vss V = (v(b5_1)+v(b5_2)+v(b5_3)+v(b5_4)+v(b5_5)+v(b5_6)+v(b5_7))/v(vdd)
Bband6 band6 vss V = (v(b6_1)+v(b6_2)+v(b6_3)+v(b6_4)+v(b6_5)+v(b6_6)+v(b6_7))/v(vdd)
Bband7 band7 vss V = (v(b7_1)+v(b7_2)+v(b7_3)+v(b7_4)+v(b7_5)+v(b7_6)+v(b7_7))/v(vdd)
Bband8 band8 vss V = (v(b8_1)+v(b8_2)+v(b8_3)+v(b8_4)+v(b8_5)+v(b8_6)+v(b8_7))/v(vdd)
x1 in tap1 band1 vctrl vdd vss vcdl_stage
x2 tap1 tap2 band2 vctrl vdd vss vcdl_stage
x3 tap2 tap3 band3 vctrl vdd vss vcdl_stage
x4 tap3 tap4 band4 vctrl vdd vss vcdl_stage
x5 tap4 tap5 band5 vctrl vdd vss vcdl_stage
x6 tap5 tap6 band6 vctrl vdd vss vcdl_stage
x7 tap6 tap7 band7 vctrl vdd vss vcdl_stage
x8 tap7 tap8 band8 vctrl vdd vss vcdl_stage
.ends delay_line
