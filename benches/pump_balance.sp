pump balance bench: PFD and pump balance near zero phase error
* ------------------------------------------------------------------------------
* pump_balance.sp   PFD and pump balance near zero phase error
* ------------------------------------------------------------------------------

* Three loops of reference, PFD and pump, each with fb shifted from ref by its
* own fb_shift, charge their own C_loop once the preset is released.
* vstart_K and vend_K are vc K's means over the first period after settle and
* the last period of the run, so their difference is the drift at that shift.
* Each pump keeps its own reference, because the switching of three pumps on
* one reference moved the balance by 0.1 ps.
* Each detector's start gate is clocked by its ref, which leaves its buffer
* with clk in the core.
*
* The deck holds no models or cells. For a hand run at tt, make deck
* NAME=pump_balance writes build/deck/pump_balance/ with the typical header and
* the cells of analog/ included after this title line, and runs ngspice there
* (HOYDA_CORNER=ss or ff for another corner). benches/pump.py sets fref and step.

* run parameters
.param fref      = 4e9      $ reference clock
.param step      = 2e-12    $ largest time step
.param release   = 6e-9     $ preset released, pump current settled
.param settle    = 7e-9     $ drift measured from here
.param hold      = 6e-9     $ drift time after settle
.param fb_shift0 = -2e-12   $ fb after ref, loop 0
.param fb_shift1 = 0        $ fb after ref, loop 1
.param fb_shift2 = 2e-12    $ fb after ref, loop 2

.param period = {1/fref}
.param tstop  = {settle + hold}
.csparam period = {period}
.csparam settle = {settle}
.csparam tstop  = {tstop}

* supply, enable and preset
vdd    vdd    0 {vdd}
ven  enable_src 0 {vdd}
vpre preset 0 pwl(0 {vdd} {release} {vdd} {release + 20e-12} 0)

* loop 0
vrclk0 rclk0_src 0 pulse(0 {vdd} 10e-12 20e-12 20e-12 {period/2 - 20e-12} {period})
rrclk0 rclk0_src rclk0 200                  $ source impedance
vref0  ref0_src  0 pulse(0 {vdd} 10e-12 20e-12 20e-12 {period/2 - 20e-12} {period})
rref0  ref0_src  ref0  200                  $ source impedance
vfb0   fb0_src   0 pulse(0 {vdd} {10e-12 + fb_shift0} 20e-12 20e-12 {period/2 - 20e-12} {period})
rfb0   fb0_src   fb0   200                  $ source impedance
cref0  ref0 0 2f                            $ one phase buffer output
cfb0   fb0  0 2f                            $ one phase buffer output
ren0   enable_src en0 200                   $ source impedance
xref0  rclk0 ibias0 vdd 0 pump_reference
xpfd0  ref0 fb0 ref0 en0 up0 upb0 dn0 dnb0 vdd 0 pfd
xpump0 up0 upb0 dn0 dnb0 ibias0 preset vc0 vdd 0 charge_pump

* loop 1
vrclk1 rclk1_src 0 pulse(0 {vdd} 10e-12 20e-12 20e-12 {period/2 - 20e-12} {period})
rrclk1 rclk1_src rclk1 200                  $ source impedance
vref1  ref1_src  0 pulse(0 {vdd} 10e-12 20e-12 20e-12 {period/2 - 20e-12} {period})
rref1  ref1_src  ref1  200                  $ source impedance
vfb1   fb1_src   0 pulse(0 {vdd} {10e-12 + fb_shift1} 20e-12 20e-12 {period/2 - 20e-12} {period})
rfb1   fb1_src   fb1   200                  $ source impedance
cref1  ref1 0 2f                            $ one phase buffer output
cfb1   fb1  0 2f                            $ one phase buffer output
ren1   enable_src en1 200                   $ source impedance
xref1  rclk1 ibias1 vdd 0 pump_reference
xpfd1  ref1 fb1 ref1 en1 up1 upb1 dn1 dnb1 vdd 0 pfd
xpump1 up1 upb1 dn1 dnb1 ibias1 preset vc1 vdd 0 charge_pump

* loop 2
vrclk2 rclk2_src 0 pulse(0 {vdd} 10e-12 20e-12 20e-12 {period/2 - 20e-12} {period})
rrclk2 rclk2_src rclk2 200                  $ source impedance
vref2  ref2_src  0 pulse(0 {vdd} 10e-12 20e-12 20e-12 {period/2 - 20e-12} {period})
rref2  ref2_src  ref2  200                  $ source impedance
vfb2   fb2_src   0 pulse(0 {vdd} {10e-12 + fb_shift2} 20e-12 20e-12 {period/2 - 20e-12} {period})
rfb2   fb2_src   fb2   200                  $ source impedance
cref2  ref2 0 2f                            $ one phase buffer output
cfb2   fb2  0 2f                            $ one phase buffer output
ren2   enable_src en2 200                   $ source impedance
xref2  rclk2 ibias2 vdd 0 pump_reference
xpfd2  ref2 fb2 ref2 en2 up2 upb2 dn2 dnb2 vdd 0 pfd
xpump2 up2 upb2 dn2 dnb2 ibias2 preset vc2 vdd 0 charge_pump

* The operating point of three loops needs a shunt on every node, of 10 Gohm at
* ss, -40 C and 0.665 V, where 1 Tohm does not converge. It takes under 2e-20 C
* a cycle from C_loop and moves the balance by under 0.01 ps at tt, ss and ff.
.options method=trap rshunt=1e10
.tran {step} {tstop} 0 {step}

.control
set wr_singlescale
set wr_vecnames
run
* vc means over the first period after settle and the last period
let start_to = settle + period
let end_from = tstop - period
meas tran vstart_0 avg v(vc0) from=$&settle to=$&start_to
meas tran vend_0 avg v(vc0) from=$&end_from to=$&tstop
meas tran vstart_1 avg v(vc1) from=$&settle to=$&start_to
meas tran vend_1 avg v(vc1) from=$&end_from to=$&tstop
meas tran vstart_2 avg v(vc2) from=$&settle to=$&start_to
meas tran vend_2 avg v(vc2) from=$&end_from to=$&tstop
let tend = time[length(time)-1]
print tend
echo run_complete
.endc

.end
