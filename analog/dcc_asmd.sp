* ------------------------------------------------------------------------------
* dcc_asmd.sp   duty-cycle-corrected analog synchronous mirror delay
* ------------------------------------------------------------------------------
.subckt dcc_asmd bclk bclkb en rclk vdd vss

Xbias        en      enb     vbn     vdd     vss     ramp_bias
Xtoggle      bclk    bclkb   enb     p       pb      q       qb      vdd     vss     toggle

* edge finders: clocks, measure, replay, precharge, enables, bias, outputs
Xrise_odd    bclk  bclkb  q   qb  p   en  enb  vbn  rise_odd   rise_odd_b   vdd  vss  edge_finder
Xrise_even   bclk  bclkb  qb  q   pb  en  enb  vbn  rise_even  rise_even_b  vdd  vss  edge_finder
Xfall_odd    bclkb bclk   p   pb  qb  en  enb  vbn  fall_odd   fall_odd_b   vdd  vss  edge_finder
Xfall_even   bclkb bclk   pb  p   q   en  enb  vbn  fall_even  fall_even_b  vdd  vss  edge_finder

Xclock  rise_odd rise_odd_b rise_even rise_even_b fall_odd fall_odd_b fall_even fall_even_b
+       p pb q qb enb rclk vdd vss balanced_clock

Cenb         enb         vss     {0.15f*wscale}
Cvbn         vbn         vss     {0.15f*wscale}
Cp           p           vss     {0.15f*wscale}
Cpb          pb          vss     {0.15f*wscale}
Cq           q           vss     {0.15f*wscale}
Cqb          qb          vss     {0.15f*wscale}
Crise_odd    rise_odd    vss     {0.15f*wscale}
Crise_oddb   rise_odd_b  vss     {0.15f*wscale}
Crise_even   rise_even   vss     {0.15f*wscale}
Crise_evenb  rise_even_b vss     {0.15f*wscale}
Cfall_odd    fall_odd    vss     {0.15f*wscale}
Cfall_oddb   fall_odd_b  vss     {0.15f*wscale}
Cfall_even   fall_even   vss     {0.15f*wscale}
Cfall_evenb  fall_even_b vss     {0.15f*wscale}
.ends dcc_asmd
