pump detector bench: PFD reset width and power at zero phase error
* ------------------------------------------------------------------------------
* pump_detector.sp   PFD reset width and power at zero phase error
* ------------------------------------------------------------------------------

* ref and fb arrive together at fref into the PFD, which drives a charge pump
* on a vctrl held at vdd/2. The edges of up and dn in pulses cycles after the
* warm-up give the reset width, and ipfd, iref and ipump are the mean supply
* currents over the last eight periods.
*
* The deck holds no models or cells. For a hand run at tt, make deck
* NAME=pump_detector writes build/deck/pump_detector/ with the typical header
* and the cells of analog/ included after this title line, and runs ngspice
* there (HOYDA_CORNER=ss or ff for another corner). benches/pump.py sets fref
* and step.

* run parameters
.param fref   = 4e9         $ reference clock
.param step   = 1e-12       $ largest time step
.param warm   = 6e-9        $ pump current within 2% of its end by 4.75 ns at ss
.param pulses = 4           $ up and dn pulses timed

.param period = {1/fref}
.param tstop  = {warm + 8*period}
.csparam warm     = {warm}
.csparam period   = {period}
.csparam pulses   = {pulses}
.csparam half_vdd = {vdd/2}

* supplies
vddref  vddref  0 {vdd}
vddpfd  vddpfd  0 {vdd}
vddpump vddpump 0 {vdd}
vlow    low     0 0

* pump reference
vrclk rclk_src 0 pulse(0 {vdd} 10e-12 20e-12 20e-12 {period/2 - 20e-12} {period})
rrclk rclk_src rclk 200    $ source impedance
xref  rclk ibias vddref 0 pump_reference

* ref and fb together, loop enabled
vref ref_src 0 pulse(0 {vdd} 10e-12 20e-12 20e-12 {period/2 - 20e-12} {period})
rref ref_src ref 200       $ source impedance
vfb  fb_src  0 pulse(0 {vdd} 10e-12 20e-12 20e-12 {period/2 - 20e-12} {period})
rfb  fb_src  fb  200       $ source impedance
ren  enable_src en 200     $ source impedance
ven  enable_src 0 {vdd}

* PFD into a pump on a held vctrl, the start gate clocked by ref, which leaves its
* buffer with clk in the core
xpfd  ref fb ref en up upb dn dnb vddpfd 0 pfd
xpump up upb dn dnb ibias low vcloop vddpump 0 charge_pump
vcloop vcloop 0 {vdd/2}

.options method=trap
.tran {step/2} {tstop} 0 {step}

.control
set wr_singlescale
set wr_vecnames
run
* each count starts half a period after a reference edge, between pulses
let k = 0
while k < pulses
  let after = warm + (k + 2.5)*period
  meas tran uprise_$&k when v(up)=$&half_vdd rise=1 td=$&after
  meas tran upfall_$&k when v(up)=$&half_vdd fall=1 td=$&after
  meas tran dnrise_$&k when v(dn)=$&half_vdd rise=1 td=$&after
  meas tran dnfall_$&k when v(dn)=$&half_vdd fall=1 td=$&after
  let k = k + 1
end
* supply currents over the last eight periods
let t_to = warm + 8*period
let t_from = warm
meas tran ipfd avg i(vddpfd) from=$&t_from to=$&t_to
meas tran iref avg i(vddref) from=$&t_from to=$&t_to
meas tran ipump avg i(vddpump) from=$&t_from to=$&t_to
let tend = time[length(time)-1]
print tend
echo run_complete
.endc

.end
