* ------------------------------------------------------------------------------
* loads.sp   behavioural samplers, monitors, divider and lane
* ------------------------------------------------------------------------------

.model ld_adc adc_bridge(in_low=0.3 in_high=0.4)
.model ld_dac dac_bridge(out_low=0 out_high=0.7 t_rise=5p t_fall=5p)
.model ld_ff d_dff(clk_delay=10p rise_delay=5p fall_delay=5p)
.subckt sampler d clk q vdd vss
Aad [d clk] [dd dc] ld_adc
Aff dd dc nul nul dq dqb ld_ff
Ada [dq] [q] ld_dac
.ends sampler
.subckt window_delay in early mid late vdd vss
Re in early 1k
Ce early vss 20f
Rm in mid 1k
Cm mid vss 30f
Rl in late 1k
Cl late vss 40f
.ends window_delay
.subckt vc_monitor vctrl clk vc_min vc_low vc_high vc_max vdd vss
B1 vc_min vss V = v(vctrl) > 0.2 ? v(vdd) : 0
B2 vc_low vss V = v(vctrl) > 0.26 ? v(vdd) : 0
B3 vc_high vss V = v(vctrl) > 0.44 ? v(vdd) : 0
B4 vc_max vss V = v(vctrl) > v(vdd)-0.2 ? v(vdd) : 0
.ends vc_monitor
.subckt clock_loss rclk lost vdd vss
Rl lost vss 1k
.ends clock_loss
.subckt tspc_div2 in out outb vdd vss
Aad [in] [din] ld_adc
Aff dq din nul nul dqo dq ld_ff
Ada [dqo dq] [out outb] ld_dac
.ends tspc_div2
.subckt interpolator ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 code0 code1 code2 code3 code4 code5 code6 out vdd vss
Ro ph0 out 1k
Co out vss 2f
.ends interpolator
.subckt pi_load in vdd vss
Ci in vss 2f
.ends pi_load
.subckt dist_wire near far vss
R1 near m1 {50*wscale}
R2 m1 m2 {50*wscale}
R3 m2 far {50*wscale}
C0 near vss {5f*wscale}
C1 m1 vss {10f*wscale}
C2 m2 vss {10f*wscale}
C3 far vss {5f*wscale}
.ends dist_wire
