* ------------------------------------------------------------------------------
* dcc_asmd.sp   behavioural corrector, passes bclk when enabled
* ------------------------------------------------------------------------------

.subckt dcc_asmd bclk bclkb en rclk vdd vss
Bo o vss V = v(vdd)/2*(1+tanh(40*(v(bclk)-v(vdd)/2)))*(v(en)>v(vdd)/2 ? 1 : 0)
Ro o rclk 200
Co rclk vss 10f
.ends dcc_asmd
