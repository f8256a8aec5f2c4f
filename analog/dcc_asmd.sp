* ------------------------------------------------------------------------------
* dcc_asmd.sp   duty-cycle-corrected analog synchronous mirror delay
* ------------------------------------------------------------------------------
.subckt dcc_asmd bclk bclkb en rclk vdd vss

* enable
Npen     enb     en      vdd     vdd     pmos_lvt  l=20n nfin=2     $ resets the flops and the finders
Nnen     enb     en      vss     vss     nmos_lvt  l=20n nfin=2     $ resets the flops and the finders

Xbias    vbn     vaz     vdd     vss     ramp_bias
Xclocks  bclk    bclkb   sclk    sclkb   vdd     vss     switch_clock
Xtoggle  sclk    sclkb   enb     p       pb      q       qb      vdd     vss     toggle

* edge finders: switch clock (low while measuring), window clock (high between replay and
* measure) and its complement, measure, replay, reset, biases, fire
Xrise_odd    sclkb bclkb bclk  q   qb  enb  vbn  vaz  rise_odd   vdd  vss  edge_finder
Xrise_even   sclkb bclkb bclk  qb  q   enb  vbn  vaz  rise_even  vdd  vss  edge_finder
Xfall_odd    sclk  bclk  bclkb p   pb  enb  vbn  vaz  fall_odd   vdd  vss  edge_finder
Xfall_even   sclk  bclk  bclkb pb  p   enb  vbn  vaz  fall_even  vdd  vss  edge_finder

Xclock   rise_odd rise_even fall_odd fall_even en rclk vdd vss balanced_clock

Cenb         enb         vss     {0.15f*wscale}
Cvbn         vbn         vss     {0.15f*wscale}
Cvaz         vaz         vss     {0.15f*wscale}
Csclk        sclk        vss     {0.15f*wscale}
Csclkb       sclkb       vss     {0.15f*wscale}
Cp           p           vss     {0.15f*wscale}
Cpb          pb          vss     {0.15f*wscale}
Cq           q           vss     {0.15f*wscale}
Cqb          qb          vss     {0.15f*wscale}
Crise_odd    rise_odd    vss     {0.15f*wscale}
Crise_even   rise_even   vss     {0.15f*wscale}
Cfall_odd    fall_odd    vss     {0.15f*wscale}
Cfall_even   fall_even   vss     {0.15f*wscale}
.ends dcc_asmd
