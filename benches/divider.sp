divider bench: divide-by-8 count and clock-loss detector
* ------------------------------------------------------------------------------
* divider.sp   divide-by-8 count and clock-loss detector
* ------------------------------------------------------------------------------

* The reference clock runs for a number of cycles into the divide-by-8 and the
* clock-loss detector, then stays low. divider.dat holds clk, div8 and lost for
* the count and the flag's timing, and divider_current is the divider's mean
* supply current from cycle 16 to 56. The transient ends at the first point
* after lost rises, once the clock has stopped.
*
* The deck holds no models or cells. For a hand run at tt, make deck NAME=divider
* writes build/deck/divider/ with the typical header and the cells of analog/
* included after this title line, and runs ngspice there (HOYDA_CORNER=ss or ff
* for another corner). benches/divider.py sets fref and step.

* run parameters
.param fref    = 4e9        $ reference clock
.param step    = 2.5e-12    $ largest time step
.param cycles  = 64         $ clock cycles before the clock stops
.param stopped = 12e-9      $ run time after the clock stops, above the 10 ns limit
.param load    = 2e-15      $ divide-by-8 output load

* stimulus times
.param period      = {1/fref}
.param first_edge  = 0.2e-9
.param edge        = 20e-12
.param clock_stop  = {first_edge + cycles*period}
.param tstop       = {clock_stop + stopped}
.csparam clock_stop  = {clock_stop}
.csparam power_start = {first_edge + 16*period}
.csparam power_end   = {first_edge + 56*period}
.csparam half_vdd    = {vdd/2}

* supplies
vdd      vdd     0 {vdd}
vdivider vdd_div 0 {vdd}

* clock, cycles and then held low
vclock source 0   pulse(0 {vdd} {first_edge} {edge} {edge} {period/2-edge} {period} {cycles})
rclock source clk  200    $ source impedance
rloss  source rclk 200    $ source impedance

* divide-by-8
xdiv1 clk  div2 div2b vdd_div 0 tspc_div2
xdiv2 div2 div4 div4b vdd_div 0 tspc_div2
xdiv3 div4 div8 div8b vdd_div 0 tspc_div2
cload div8 0 {load}

* clock-loss detector
xloss rclk lost vdd 0 clock_loss

.options method=trap
.tran {step} {tstop} 0 {step}

.control
set wr_singlescale
set wr_vecnames
* ends at the first point after lost rises with the clock stopped
stop when time > $&clock_stop when v(lost) > $&half_vdd
run
meas tran divider_current avg i(vdivider) from=$&power_start to=$&power_end
let tend = time[length(time)-1]
echo "tend = $&tend"
wrdata divider.dat v(clk) v(div8) v(lost)
echo run_complete
.endc

.end
