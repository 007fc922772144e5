clockgen_tb -- non-overlapping clock generator timing and power
* ------------------------------------------------------------------------------
* clockgen_tb.sp  --  clock generator timing and power
* ------------------------------------------------------------------------------
.include ../cells/clockgen.spice

* clock and measurement window
.param fclk    = 20e6
.param period  = {1/fclk}
.param tedge   = 0.5n
.param ncycle  = 4
.param tstart  = {(ncycle-2)*period}
.param tstop   = {ncycle*period}

* Switch threshold. Every switch terminal sits between 0.45 V and 1.35 V, so a
* gate within 0.3 V of its off rail holds its switch open with at least 0.15 V
* of reverse gate drive.
.param vswitch = 0.3

.csparam tstart  = {tstart}
.csparam tstop   = {tstop}
.csparam vhalf   = {vdd/2}
.csparam voff    = {vswitch}
.csparam voffb   = {vdd-vswitch}
.csparam v10     = {0.1*vdd}
.csparam v90     = {0.9*vdd}

* supply and clock
Vsupply  vsupply   0         {vdd}
Rsupply  vsupply   vdd       1
Vclock   clocksrc  0         pulse(0 {vdd} {period/4} {tedge} {tedge} {period/2-tedge} {period})
Rclock   clocksrc  clk       50

Xdut clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb phc vdd 0 clockgen

* switch, early-switch and comparator loads
Cph1     ph1       0         120f
Cph1b    ph1b      0         120f
Cph2     ph2       0         120f
Cph2b    ph2b      0         120f
Cph1e    ph1e      0         60f
Cph1eb   ph1eb     0         60f
Cph2e    ph2e      0         60f
Cph2eb   ph2eb     0         60f
Cphc     phc       0         15f

* The 50 ps step limit holds the edge times within about 5 ps of a 5 ps limit.
.tran 50p {tstop}

.control
set num_threads=1
run

* The window opens in a CLK low phase. In it ph2 falls, ph1 rises and falls,
* and ph2 rises and falls again.

* half-supply crossings
meas tran t2f1   when v(ph2)=$&vhalf   fall=1 td=$&tstart
meas tran t1r    when v(ph1)=$&vhalf   rise=1 td=$&tstart
meas tran t1f    when v(ph1)=$&vhalf   fall=1 td=$&tstart
meas tran t2r    when v(ph2)=$&vhalf   rise=1 td=$&tstart
meas tran t2f2   when v(ph2)=$&vhalf   fall=2 td=$&tstart
meas tran t1br   when v(ph1b)=$&vhalf  rise=1 td=$&tstart
meas tran t1bf   when v(ph1b)=$&vhalf  fall=1 td=$&tstart
meas tran t2br   when v(ph2b)=$&vhalf  rise=1 td=$&tstart
meas tran t2bf   when v(ph2b)=$&vhalf  fall=1 td=$&tstart
meas tran t1er   when v(ph1e)=$&vhalf  rise=1 td=$&tstart
meas tran t1ef   when v(ph1e)=$&vhalf  fall=1 td=$&tstart
meas tran t2er   when v(ph2e)=$&vhalf  rise=1 td=$&tstart
meas tran t2ef   when v(ph2e)=$&vhalf  fall=2 td=$&tstart
meas tran t1ebr  when v(ph1eb)=$&vhalf rise=1 td=$&tstart
meas tran t1ebf  when v(ph1eb)=$&vhalf fall=1 td=$&tstart
meas tran t2ebr  when v(ph2eb)=$&vhalf rise=2 td=$&tstart
meas tran t2ebf  when v(ph2eb)=$&vhalf fall=1 td=$&tstart
meas tran tcr    when v(phc)=$&vhalf   rise=1 td=$&tstart

* switch opening, phase 1 then phase 2
meas tran o1     when v(ph1)=$&voff    fall=1 td=$&tstart
meas tran o1b    when v(ph1b)=$&voffb  rise=1 td=$&tstart
meas tran o1e    when v(ph1e)=$&voff   fall=1 td=$&tstart
meas tran o1eb   when v(ph1eb)=$&voffb rise=1 td=$&tstart
meas tran o2     when v(ph2)=$&voff    fall=1 td=$&tstart
meas tran o2b    when v(ph2b)=$&voffb  rise=1 td=$&tstart
meas tran o2e    when v(ph2e)=$&voff   fall=1 td=$&tstart
meas tran o2eb   when v(ph2eb)=$&voffb rise=1 td=$&tstart

* switch closing, phase 1 then phase 2
meas tran c1     when v(ph1)=$&voff    rise=1 td=$&tstart
meas tran c1b    when v(ph1b)=$&voffb  fall=1 td=$&tstart
meas tran c1e    when v(ph1e)=$&voff   rise=1 td=$&tstart
meas tran c1eb   when v(ph1eb)=$&voffb fall=1 td=$&tstart
meas tran c2     when v(ph2)=$&voff    rise=1 td=$&tstart
meas tran c2b    when v(ph2b)=$&voffb  fall=1 td=$&tstart
meas tran c2e    when v(ph2e)=$&voff   rise=1 td=$&tstart
meas tran c2eb   when v(ph2eb)=$&voffb fall=1 td=$&tstart

* 10 to 90 % edges
meas tran e1r    trig v(ph1) val=$&v10   rise=1 td=$&tstart targ v(ph1) val=$&v90   rise=1 td=$&tstart
meas tran e1f    trig v(ph1) val=$&v90   fall=1 td=$&tstart targ v(ph1) val=$&v10   fall=1 td=$&tstart
meas tran e1br   trig v(ph1b) val=$&v10  rise=1 td=$&tstart targ v(ph1b) val=$&v90  rise=1 td=$&tstart
meas tran e1bf   trig v(ph1b) val=$&v90  fall=1 td=$&tstart targ v(ph1b) val=$&v10  fall=1 td=$&tstart
meas tran e1er   trig v(ph1e) val=$&v10  rise=1 td=$&tstart targ v(ph1e) val=$&v90  rise=1 td=$&tstart
meas tran e1ef   trig v(ph1e) val=$&v90  fall=1 td=$&tstart targ v(ph1e) val=$&v10  fall=1 td=$&tstart
meas tran e1ebr  trig v(ph1eb) val=$&v10 rise=1 td=$&tstart targ v(ph1eb) val=$&v90 rise=1 td=$&tstart
meas tran e1ebf  trig v(ph1eb) val=$&v90 fall=1 td=$&tstart targ v(ph1eb) val=$&v10 fall=1 td=$&tstart
meas tran e2r    trig v(ph2) val=$&v10   rise=1 td=$&tstart targ v(ph2) val=$&v90   rise=1 td=$&tstart
meas tran e2f    trig v(ph2) val=$&v90   fall=1 td=$&tstart targ v(ph2) val=$&v10   fall=1 td=$&tstart
meas tran e2br   trig v(ph2b) val=$&v10  rise=1 td=$&tstart targ v(ph2b) val=$&v90  rise=1 td=$&tstart
meas tran e2bf   trig v(ph2b) val=$&v90  fall=1 td=$&tstart targ v(ph2b) val=$&v10  fall=1 td=$&tstart
meas tran e2er   trig v(ph2e) val=$&v10  rise=1 td=$&tstart targ v(ph2e) val=$&v90  rise=1 td=$&tstart
meas tran e2ef   trig v(ph2e) val=$&v90  fall=1 td=$&tstart targ v(ph2e) val=$&v10  fall=1 td=$&tstart
meas tran e2ebr  trig v(ph2eb) val=$&v10 rise=1 td=$&tstart targ v(ph2eb) val=$&v90 rise=1 td=$&tstart
meas tran e2ebf  trig v(ph2eb) val=$&v90 fall=1 td=$&tstart targ v(ph2eb) val=$&v10 fall=1 td=$&tstart
meas tran ecr    trig v(phc) val=$&v10   rise=1 td=$&tstart targ v(phc) val=$&v90   rise=1 td=$&tstart
meas tran ecf    trig v(phc) val=$&v90   fall=1 td=$&tstart targ v(phc) val=$&v10   fall=1 td=$&tstart

* supply over the last two cycles
meas tran vavg   avg v(vsupply) from=$&tstart to=$&tstop
meas tran iavg   avg i(Vsupply) from=$&tstart to=$&tstop

* figures
let d1bf  = t1bf - t1r
let d1br  = t1br - t1f
let d2br  = t2br - t2f1
let d2bf  = t2bf - t2r
let d1ebf = t1ebf - t1er
let d1ebr = t1ebr - t1ef
let d2ebf = t2ebf - t2er
let d2ebr = t2ebr - t2ef
compose open1   values o1 o1b o1e o1eb
compose open2   values o2 o2b o2e o2eb
compose close1  values c1 c1b c1e c1eb
compose close2  values c2 c2b c2e c2eb
compose skew1   values d1bf d1br
compose skew2   values d2br d2bf
compose skew1e  values d1ebf d1ebr
compose skew2e  values d2ebf d2ebr
compose edges   values e1r e1f e1br e1bf e1er e1ef e1ebr e1ebf e2r e2f e2br e2bf e2er e2ef e2ebr e2ebf ecr ecf

let gap_12_ns    = (t2r - t1f)*1e9
let gap_21_ns    = (t1r - t2f1)*1e9
let gap_sw_12_ns = (vecmin(close2) - vecmax(open1))*1e9
let gap_sw_21_ns = (vecmin(close1) - vecmax(open2))*1e9
let lead_1e_ns   = (t1f - t1ef)*1e9
let lead_2e_ns   = (t2f2 - t2ef)*1e9
let rise_1e_ns   = (t1er - t1r)*1e9
let rise_2e_ns   = (t2er - t2r)*1e9
let phc_delay_ns = (tcr - t1f)*1e9
let skew_ph1b_ns = vecmax(abs(skew1))*1e9
let skew_ph2b_ns = vecmax(abs(skew2))*1e9
let skew_ph1e_ns = vecmax(abs(skew1e))*1e9
let skew_ph2e_ns = vecmax(abs(skew2e))*1e9
let edge_max_ns  = vecmax(edges)*1e9
let ph2_width_ns = (t2f2 - t2r)*1e9
let power_uw     = -iavg*vavg*1e6

print gap_12_ns gap_21_ns gap_sw_12_ns gap_sw_21_ns
print lead_1e_ns lead_2e_ns rise_1e_ns rise_2e_ns phc_delay_ns
print skew_ph1b_ns skew_ph2b_ns skew_ph1e_ns skew_ph2e_ns edge_max_ns
print ph2_width_ns power_uw
.endc
.end
