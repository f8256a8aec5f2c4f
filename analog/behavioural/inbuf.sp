* ------------------------------------------------------------------------------
* inbuf.sp   behavioural input buffer
* ------------------------------------------------------------------------------

.subckt inbuf fclk bclk bclkb vdd vss
Bp bp vss V = v(vdd)/2*(1+tanh(40*(v(fclk)-v(vdd)/2)))
Bn bn vss V = v(vdd)/2*(1-tanh(40*(v(fclk)-v(vdd)/2)))
Rp bp bclk 1k
Rn bn bclkb 1k
Cp bclk vss 5f
Cn bclkb vss 5f
.ends inbuf
