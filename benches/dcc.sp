dcc bench: corrected duty of the DCC-ASMD
* ------------------------------------------------------------------------------
* dcc.sp   corrected duty of the DCC-ASMD
* ------------------------------------------------------------------------------

* The reference clock at fref with the given input duty passes the input buffer
* into the corrector, which is enabled after enable_cycles periods. dcc.dat
* holds fin, en, bclk, rclk, the supply current and the four edge finders' fire
* pulses, from which the rclk duty of each whole cycle after the third input
* edge past en is measured. benches/dcc.py sets fref, duty and step, and puts
* the threshold offsets of its mismatch seeds on every transistor of the cells.
*
* The deck holds no models or cells. For a hand run at tt, make deck NAME=dcc
* writes build/deck/dcc/ with the typical header and the cells of analog/
* included after this title line, and runs ngspice there without mismatch
* (HOYDA_CORNER=ss or ff for another corner).

* run parameters
.param fref  = 4e9          $ reference clock
.param duty  = 50           $ input duty, percent
.param step  = 2e-12        $ largest time step
.param load  = 15e-15       $ rclk load

* stimulus
* The run lasts 5.45 periods past the third input edge after en, for the five
* rclk rising edges of four whole cycles. At ss with doubled wires the first of
* them can come a period late.
.param period        = {1/fref}
.param first_edge    = 100e-12
.param edge          = 20e-12
.param source_ohms   = 200
.param supply_ramp   = 50e-12
.param enable_cycles = 1.25
.param run_cycles    = 9.45
.param enable        = {first_edge + enable_cycles*period}
.param tstop         = {first_edge + run_cycles*period}

* The supply ramps up from zero because the operating point of the flops and
* latches does not converge at ff. At the 2 ps step trap integration stops at ff
* with a time step too small. Gear with 0.001 fF on every node runs, and agrees
* with trap at 1 ps. KLU took 12 to 25% less time than the default solver, with
* every printed duty the same (tt seeds 1 and 2 at 40%, ss seed 3 at 40 and 60%).
.options method=gear cshunt=1e-18 klu
vdd  vdd 0 pwl(0 0 {supply_ramp} {vdd})
vfin fin 0 pulse(0 {vdd} {first_edge} {edge} {edge} {duty/100*period - edge} {period})
rfin fin fclk {source_ohms}    $ source impedance
ven  en  0 pwl(0 0 {enable} 0 {enable + edge} {vdd})

* input buffer, corrector and load
xinbuf fclk bclk bclkb vdd 0 inbuf
xdcc   bclk bclkb en rclk vdd 0 dcc_asmd
cload  rclk 0 {load}

.tran {step/2} {tstop} 0 {step}

.control
run
set wr_singlescale
set wr_vecnames
wrdata dcc.dat v(fin) v(en) v(bclk) v(rclk) i(vdd) v(xdcc.rise_odd) v(xdcc.rise_even) v(xdcc.fall_odd) v(xdcc.fall_even)
let tend = time[length(time)-1]
echo "tend = $&tend"
echo run_complete
.endc

.end
