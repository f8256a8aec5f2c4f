pump rate bench: pump current at the slowest reference
* ------------------------------------------------------------------------------
* pump_rate.sp   pump current at the slowest reference
* ------------------------------------------------------------------------------

* The pump pair of pump_sweep.sp with vctrl held at vdd/2 and the reference at
* fref, 2.4 GHz. iup_0 and idn_0 are the mean currents over the last four
* periods, and pump_rate.dat holds both currents for the reference settling time.
*
* The deck holds no models or cells. For a hand run at tt, make deck
* NAME=pump_rate writes build/deck/pump_rate/ with the typical header and the
* cells of analog/ included after this title line, and runs ngspice there
* (HOYDA_CORNER=ss or ff for another corner). benches/pump.py sets fref and step.

* run parameters
.param fref  = 2.4e9        $ reference clock
.param step  = 2e-12        $ largest time step
.param warm  = 6e-9         $ pump current within 2% of its end by 4.75 ns at ss
.param dwell = 3e-9         $ time at vdd/2 after the warm-up

.param period = {1/fref}
.param tstop  = {warm + dwell}
.csparam t_from = {tstop - 4*period}
.csparam t_to   = {tstop}

vdd vdd 0 {vdd}

* pump reference clock
vrclk rclk_src 0 pulse(0 {vdd} 10e-12 20e-12 20e-12 {period/2 - 20e-12} {period})
rrclk rclk_src rclk 200    $ source impedance
xref  rclk ibias vdd 0 pump_reference

* pump pair, up alone and dn alone, as in pump_sweep.sp
vhigh high 0 {vdd}
vlow  low  0 0
xupalone high low high high ibias low vcup   vdd 0 charge_pump
xdnalone low  low high low  ibias low vcdown vdd 0 charge_pump
vcup   vcup   0 {vdd/2}
vcdown vcdown 0 {vdd/2}

.options method=trap
.tran {step/2} {tstop} 0 {step}

.control
set wr_singlescale
set wr_vecnames
run
meas tran iup_0 avg i(vcup) from=$&t_from to=$&t_to
meas tran idn_0 avg i(vcdown) from=$&t_from to=$&t_to
wrdata pump_rate.dat i(vcup) i(vcdown)
let tend = time[length(time)-1]
print tend
echo run_complete
.endc

.end
