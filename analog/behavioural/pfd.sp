* ------------------------------------------------------------------------------
* pfd.sp   behavioural phase-frequency detector with start gate
* ------------------------------------------------------------------------------

.model pfd_adc adc_bridge(in_low=0.3 in_high=0.4)
.model pfd_dac dac_bridge(out_low=0 out_high=0.7 t_rise=5p t_fall=5p)
.model pfd_ff d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p)
.model pfd_and d_and(rise_delay=20p fall_delay=5p)
.model pfd_or d_or(rise_delay=1p fall_delay=1p)
.model pfd_inv d_inverter(rise_delay=1p fall_delay=1p)

.subckt pfd ref fb clk en up upb dn dnb vdd vss
Aad [ref fb clk en vdd vss] [dref dfb dclk den one zero] pfd_adc
Ainv dclk dclkb pfd_inv
Agate den dclkb zero zero enr enrb pfd_ff
Aup one dref zero clr dup dupb pfd_ff
Adn one dfb zero clr ddn ddnb pfd_ff
Arst [dup ddn] rst pfd_and
Aclr [enrb rst] clr pfd_or
Ada [dup dupb ddn ddnb] [up upb dn dnb] pfd_dac
.ends pfd
