interp bench: interpolator phase steps over the codes
* ------------------------------------------------------------------------------
* interp.sp   interpolator phase steps over the codes
* ------------------------------------------------------------------------------

* Eight phases 45 degrees apart at 4.0 GHz drive the interpolator into its load.
* After two warm cycles the code steps by one each cycle, and a code that opens a
* new phase pair gets a second cycle, because its first starts from the old
* pair's precharge. Each code bit switches 0.3 period before the first edge of
* its new pair. interp.dat holds ph0, out and the supply current, from which
* each code's delay from ph0 to out and the power are measured.
*
* The code sources vcode0 to vcode6 stand in interp_codes.inc. benches/interp.py
* writes that file for each run's codes (0 to 63, then 64 to 127) and sets
* tstop to one period after the last code's cycle. benches/interp_codes.inc holds
* codes 0 to 63, which the default tstop fits.
*
* The deck holds no models or cells. For a hand run at tt, make deck NAME=interp
* writes build/deck/interp/ with the typical header and the cells of analog/
* included after this title line, and benches/interp_codes.inc beside it, and
* runs ngspice there (HOYDA_CORNER=ss or ff for another corner).

* run parameters
.param step  = 2e-12          $ largest time step
.param tstop = 1.73962e-08    $ one period after the last cycle of codes 0 to 63
.param load  = 4e-15          $ next stage input

vdd vdd 0 {vdd}

* eight phases through a real source impedance
* The phases of 250 ps start 31.25 ps apart from 40 ps, with 25 ps edges, and
* stand as plain numbers: numparam writes a value back with 16 digits, which
* ngspice reads a bit away from the short number, and that moves some delays by
* 0.001 ps.
vph0 src0 0 pulse(0 {vdd} 4.00000e-11 2.500e-11 2.500e-11 1.00000e-10 2.50000e-10)
rph0 src0 ph0 200    $ source impedance
vph1 src1 0 pulse(0 {vdd} 7.12500e-11 2.500e-11 2.500e-11 1.00000e-10 2.50000e-10)
rph1 src1 ph1 200    $ source impedance
vph2 src2 0 pulse(0 {vdd} 1.02500e-10 2.500e-11 2.500e-11 1.00000e-10 2.50000e-10)
rph2 src2 ph2 200    $ source impedance
vph3 src3 0 pulse(0 {vdd} 1.33750e-10 2.500e-11 2.500e-11 1.00000e-10 2.50000e-10)
rph3 src3 ph3 200    $ source impedance
vph4 src4 0 pulse(0 {vdd} 1.65000e-10 2.500e-11 2.500e-11 1.00000e-10 2.50000e-10)
rph4 src4 ph4 200    $ source impedance
vph5 src5 0 pulse(0 {vdd} 1.96250e-10 2.500e-11 2.500e-11 1.00000e-10 2.50000e-10)
rph5 src5 ph5 200    $ source impedance
vph6 src6 0 pulse(0 {vdd} 2.27500e-10 2.500e-11 2.500e-11 1.00000e-10 2.50000e-10)
rph6 src6 ph6 200    $ source impedance
vph7 src7 0 pulse(0 {vdd} 2.58750e-10 2.500e-11 2.500e-11 1.00000e-10 2.50000e-10)
rph7 src7 ph7 200    $ source impedance

* codes, one a cycle
.include interp_codes.inc

* interpolator into its load
xpi   ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 code0 code1 code2 code3 code4 code5 code6 out vdd 0 interpolator
cload out 0 {load}

* The operating point needs a shunt on every node at ss, -40 C and 0.665 V. At
* 10 Gohm each node leaks under 0.1 nA, and no code's delay moves by 0.01 ps at
* tt, ss or ff.
.options method=trap rshunt=1e10
.tran {step} {tstop} 0 {step}

.control
set wr_singlescale
set wr_vecnames
run
let tend = time[length(time)-1]
echo "tend = $&tend"
let isupply = -i(vdd)
wrdata interp.dat v(ph0) v(out) isupply
echo run_complete
.endc

.end
