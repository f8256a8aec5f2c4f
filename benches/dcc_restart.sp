dcc restart bench: the corrector after a clock stop or a power-up
* ------------------------------------------------------------------------------
* dcc_restart.sp   the corrector after a clock stop or a power-up
* ------------------------------------------------------------------------------

* The input buffer and the corrector as hoyda_core instances them, with rclk loaded as in the
* core: the line's input inverter and a whole stage on its own line_bias, the pump reference,
* the clock-loss detector and the three divider stages, and 0.15 fF on every local net. dcc_en
* comes from the supply through 1 kohm, so it is high from the start, as the logic drives it.
* fclk swings rail to rail, following the supply while it ramps, from a 200 ohm source with
* 25 ps edges. No initial conditions: the supply ramps from zero.
*
* Two kinds of run, chosen by benches/dcc.py through the parameters:
* - clock stop: the supply ramps in 0.1 ns, fclk runs, holds high or low for stop_len,
*   then runs again in the phase it would have had;
* - power-up: the supply ramps in supply_ramp with fclk running from time zero.
* dcc_restart.dat holds fin, dcc_en, rclk, the supply, lost and clk_div, from which
* benches/dcc.py reads rclk's period and duty from 2 ns to 6 ns after the clock returns or
* the supply is up. For a hand run, make deck NAME=dcc_restart runs the defaults: a 0.1 ns
* supply ramp with fclk running and no stop.

* run parameters
.param fref        = 4e9        $ reference clock
.param duty        = 40         $ input duty, percent
.param step        = 2e-12      $ largest time step
.param supply_ramp = 0.1e-9     $ supply ramp from zero
.param stop_at     = 0          $ start of the clock stop, 0 for none
.param stop_len    = 20e-9      $ length of the clock stop
.param held        = 1          $ level of fclk during the stop, 1 high, 0 low
.param tstop       = 20e-9      $ end of the run

* stimulus
.param period      = {1/fref}
.param edge        = 25e-12
.param source_ohms = 200
.param stop_end    = {stop_at + stop_len}

* Gear with 1e-18 F on every node, as in dcc.sp: trap stops at ff with a time step too small.
.options method=gear cshunt=1e-18 klu
vdd   vdd   0 pwl(0 0 {supply_ramp} {vdd})
vpin  pin   0 pulse(0 {vdd} 0 {edge} {edge} {duty/100*period - edge} {period})
bfin  fin   0 v = {stop_at} > 0 && time > {stop_at} && time < {stop_end} ? {held}*v(vdd) : v(pin)*v(vdd)/{vdd}
rfin  fin   fclk {source_ohms}       $ source impedance
ren   vdd   dcc_en 1k                $ dcc_en high from the start
rvc1  vdd   vctrl 20k                $ control voltage at half the supply, for the load stage
rvc2  vctrl 0     20k
cvc   vctrl 0     50f

* input buffer and corrector, as in hoyda_core
xinbuf fclk bclk bclkb vdd 0 inbuf
xdcc   bclk bclkb dcc_en rclk vdd 0 dcc_asmd

* rclk's load in the core: the line's input inverter and a whole stage (band 3 in every unit)
Npi1  ini  rclk vdd vdd pmos_lvt l=20n nfin=4   $ the line's input inverter
Nni1  ini  rclk 0   0   nmos_lvt l=20n nfin=3   $ the line's input inverter
xbias vctrl vbn vbp vdd 0 line_bias
xs0   ini tap0 vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 vbn vbp vdd 0 delay_stage
xiref rclk ibias vdd 0 pump_reference
xloss rclk lost vdd 0 clock_loss
xdiv1 rclk div2 div2b vdd 0 tspc_div2
xdiv2 div2 div4 div4b vdd 0 tspc_div2
xdiv3 div4 clk_div clk_divb vdd 0 tspc_div2

* local nets
c_bclk   bclk   0 {0.15f*wscale}
c_bclkb  bclkb  0 {0.15f*wscale}
c_rclk   rclk   0 {0.15f*wscale}
c_ini    ini    0 {0.15f*wscale}
c_tap0   tap0   0 {0.15f*wscale}
c_vbn    vbn    0 {0.15f*wscale}
c_vbp    vbp    0 {0.15f*wscale}
c_ibias  ibias  0 {0.15f*wscale}
c_lost   lost   0 {0.15f*wscale}
c_div2   div2   0 {0.15f*wscale}
c_div2b  div2b  0 {0.15f*wscale}
c_div4   div4   0 {0.15f*wscale}
c_div4b  div4b  0 {0.15f*wscale}
c_clkd   clk_div  0 {0.15f*wscale}
c_clkdb  clk_divb 0 {0.15f*wscale}

.tran {step/2} {tstop} 0 {step}

.control
run
set wr_singlescale
set wr_vecnames
wrdata dcc_restart.dat v(fin) v(dcc_en) v(rclk) v(vdd) v(lost) v(clk_div)
let tend = time[length(time)-1]
echo "tend = $&tend"
echo run_complete
.endc

.end
