pump sweep bench: up and down currents over the vctrl window
* ------------------------------------------------------------------------------
* pump_sweep.sp   up and down currents over the vctrl window
* ------------------------------------------------------------------------------

* Two charge pumps share one pump reference clocked at fref. One has up alone
* on, the other dn alone, and both outputs are held by a source that steps
* vctrl over seven points from 0.2 V to vdd - 0.2 V, one dwell each after the
* warm-up. iup_K and idn_K are the mean currents over the last average of point
* K. pump_sweep.dat holds both currents for the reference settling time.
*
* The deck holds no models or cells. For a hand run at tt, make deck
* NAME=pump_sweep writes build/deck/pump_sweep/ with the typical header and the
* cells of analog/ included after this title line, and runs ngspice there
* (HOYDA_CORNER=ss or ff for another corner). benches/pump.py sets fref and step.

* run parameters
.param fref    = 4e9        $ reference clock
.param step    = 2e-12      $ largest time step
.param warm    = 6e-9       $ pump current within 2% of its end by 4.75 ns at ss
.param dwell   = 3e-9       $ time at each vctrl point
.param average = 1e-9       $ four periods at 4.0 GHz average out the switched-capacitor ripple
.param points  = 7          $ vctrl points, fixed by the schedule below

* vctrl schedule, each point reached 0.1 ns after the last one's dwell
.param period   = {1/fref}
.param vc_low   = 0.2
.param vc_pitch = {(vdd - 0.4)/6}
.param tstop    = {warm + points*dwell}
.csparam warm    = {warm}
.csparam dwell   = {dwell}
.csparam average = {average}
.csparam points  = {points}

vdd    vdd    0 {vdd}

* pump reference clock
vrclk rclk_src 0 pulse(0 {vdd} 10e-12 20e-12 20e-12 {period/2 - 20e-12} {period})
rrclk rclk_src rclk 200    $ source impedance
xref  rclk ibias vdd 0 pump_reference

* pump pair, up alone and dn alone
* The switch drivers invert, so each pump's idle pair gets both of its inputs at
* the level that opens both switches and neither pumps nor steers.
vhigh high 0 {vdd}
vlow  low  0 0
xupalone high low high high ibias low vcup   vdd 0 charge_pump
xdnalone low  low high low  ibias low vcdown vdd 0 charge_pump

* vctrl held at each point
vcup   vcup   0 pwl(0 {vc_low}
+ {warm + 1*dwell} {vc_low}                {warm + 1*dwell + 0.1e-9} {vc_low + 1*vc_pitch}
+ {warm + 2*dwell} {vc_low + 1*vc_pitch}   {warm + 2*dwell + 0.1e-9} {vc_low + 2*vc_pitch}
+ {warm + 3*dwell} {vc_low + 2*vc_pitch}   {warm + 3*dwell + 0.1e-9} {vc_low + 3*vc_pitch}
+ {warm + 4*dwell} {vc_low + 3*vc_pitch}   {warm + 4*dwell + 0.1e-9} {vc_low + 4*vc_pitch}
+ {warm + 5*dwell} {vc_low + 4*vc_pitch}   {warm + 5*dwell + 0.1e-9} {vc_low + 5*vc_pitch}
+ {warm + 6*dwell} {vc_low + 5*vc_pitch}   {warm + 6*dwell + 0.1e-9} {vc_low + 6*vc_pitch}
+ {warm + 7*dwell} {vc_low + 6*vc_pitch})
vcdown vcdown 0 pwl(0 {vc_low}
+ {warm + 1*dwell} {vc_low}                {warm + 1*dwell + 0.1e-9} {vc_low + 1*vc_pitch}
+ {warm + 2*dwell} {vc_low + 1*vc_pitch}   {warm + 2*dwell + 0.1e-9} {vc_low + 2*vc_pitch}
+ {warm + 3*dwell} {vc_low + 2*vc_pitch}   {warm + 3*dwell + 0.1e-9} {vc_low + 3*vc_pitch}
+ {warm + 4*dwell} {vc_low + 3*vc_pitch}   {warm + 4*dwell + 0.1e-9} {vc_low + 4*vc_pitch}
+ {warm + 5*dwell} {vc_low + 4*vc_pitch}   {warm + 5*dwell + 0.1e-9} {vc_low + 5*vc_pitch}
+ {warm + 6*dwell} {vc_low + 5*vc_pitch}   {warm + 6*dwell + 0.1e-9} {vc_low + 6*vc_pitch}
+ {warm + 7*dwell} {vc_low + 6*vc_pitch})

.options method=trap
.tran {step/2} {tstop} 0 {step}

.control
set wr_singlescale
set wr_vecnames
run
* mean currents over the last average of each point
let k = 0
while k < points
  let t_to = warm + (k + 1)*dwell
  let t_from = t_to - average
  meas tran iup_$&k avg i(vcup) from=$&t_from to=$&t_to
  meas tran idn_$&k avg i(vcdown) from=$&t_from to=$&t_to
  let k = k + 1
end
wrdata pump_sweep.dat i(vcup) i(vcdown)
let tend = time[length(time)-1]
print tend
echo run_complete
.endc

.end
