clockgen_tb -- non-overlapping clock generator timing and power on its real loads
* ------------------------------------------------------------------------------
* clockgen_tb.sp  --  clock generator timing and power
* ------------------------------------------------------------------------------

.include ../cells/switch_tg.spice
.include ../cells/ringamp.spice
.include ../cells/comparator.spice
.include ../cells/clockgen.spice
.include ../cells/daclatch.spice
.include ../cells/integrator1.spice
.include ../cells/integrator2.spice

* ==============================================================================
* Timing
* ==============================================================================
.param mode    = 0
.param tclk    = {mode > 0.5 ? 200n : 50n}
.param tstart  = {1.75*tclk}
.param tstop   = {3.75*tclk}
.include fixture.inc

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

* ==============================================================================
* Supplies and inputs
* ==============================================================================
* The clock generator has its own supply, so that power_uw holds its drivers
* and the gate charge of every load, and nothing of the loads' own current.
Vclkgen  vsup_k 0 {vdd}
Rclkgen  vsup_k vdd_k 1
Vsup     vsup_s 0 {vdd}
Rsup     vsup_s VDD 1

Vinp     inp_s 0 {vcm+0.45*0.25}
Vinn     inn_s 0 {vcm-0.45*0.25}
Rinp     inp_s INP 1k
Rinn     inn_s INN 1k

* ==============================================================================
* Clock generator and the modulator as its load
* ==============================================================================
Xdut   CLK ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb phc vdd_k 0 clockgen

Xint1  INP INN VREFP VREFN VCM y1p y1n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
+      sel1p sel1pb sel1n sel1nb MODE VDD 0 integrator1
Xint2  y1p y1n VREFP VREFN VCM y2p y2n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
+      sel2p sel2pb sel2n sel2nb MODE VDD 0 integrator2
Xcmp   y2p y2n phc v vb VDD 0 comparator
Xlat   v vb ph1 ph2 DOUT sel1p sel1pb sel1n sel1nb sel2p sel2pb sel2n sel2nb
+      VDD 0 daclatch

.ic v(y1p)={vcm} v(y1n)={vcm} v(y2p)={vcm} v(y2n)={vcm}
.ic v(v)=0 v(vb)={vdd} v(xlat.q)=0 v(xlat.qb)={vdd}

* The 20 ps step limit holds the edge times within about 5 ps.
.tran 20p {tstop}

.control
set num_threads=1
save v(clk) v(ph1) v(ph1b) v(ph1e) v(ph1eb) v(ph2) v(ph2b) v(ph2e) v(ph2eb) v(phc) v(vsup_k) i(vclkgen)
run

* The window opens in mid phase 2. In it ph2 falls, ph1 rises and falls, and
* ph2 rises and falls again.

* ------------------------------------------------------------------------------
* Half-supply crossings
* ------------------------------------------------------------------------------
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

* ------------------------------------------------------------------------------
* Switch opening and closing, phase 1 then phase 2
* ------------------------------------------------------------------------------
meas tran o1     when v(ph1)=$&voff    fall=1 td=$&tstart
meas tran o1b    when v(ph1b)=$&voffb  rise=1 td=$&tstart
meas tran o1e    when v(ph1e)=$&voff   fall=1 td=$&tstart
meas tran o1eb   when v(ph1eb)=$&voffb rise=1 td=$&tstart
meas tran o2     when v(ph2)=$&voff    fall=1 td=$&tstart
meas tran o2b    when v(ph2b)=$&voffb  rise=1 td=$&tstart
meas tran o2e    when v(ph2e)=$&voff   fall=1 td=$&tstart
meas tran o2eb   when v(ph2eb)=$&voffb rise=1 td=$&tstart

meas tran c1     when v(ph1)=$&voff    rise=1 td=$&tstart
meas tran c1b    when v(ph1b)=$&voffb  fall=1 td=$&tstart
meas tran c1e    when v(ph1e)=$&voff   rise=1 td=$&tstart
meas tran c1eb   when v(ph1eb)=$&voffb fall=1 td=$&tstart
meas tran c2     when v(ph2)=$&voff    rise=1 td=$&tstart
meas tran c2b    when v(ph2b)=$&voffb  fall=1 td=$&tstart
meas tran c2e    when v(ph2e)=$&voff   rise=1 td=$&tstart
meas tran c2eb   when v(ph2eb)=$&voffb fall=1 td=$&tstart

* ------------------------------------------------------------------------------
* 10 to 90 % edges
* ------------------------------------------------------------------------------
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

* ------------------------------------------------------------------------------
* Clock generator supply over two whole clocks
* ------------------------------------------------------------------------------
meas tran vavg   avg v(vsup_k) from=$&tstart to=$&tstop
meas tran iavg   avg i(Vclkgen) from=$&tstart to=$&tstop

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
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
let phc_delay_ns = (tcr - t1ef)*1e9
let decide_ns    = (t2r - tcr)*1e9
let skew_ph1b_ns = vecmax(abs(skew1))*1e9
let skew_ph2b_ns = vecmax(abs(skew2))*1e9
let skew_ph1e_ns = vecmax(abs(skew1e))*1e9
let skew_ph2e_ns = vecmax(abs(skew2e))*1e9
let edge_max_ns  = vecmax(edges)*1e9
let int1_phase_ns = (t2ef - t2r)*1e9
let int2_phase_ns = (t1ef - t1r)*1e9
let power_uw     = -iavg*vavg*1e6

print gap_12_ns gap_21_ns gap_sw_12_ns gap_sw_21_ns
print lead_1e_ns lead_2e_ns rise_1e_ns rise_2e_ns phc_delay_ns decide_ns
print skew_ph1b_ns skew_ph2b_ns skew_ph1e_ns skew_ph2e_ns edge_max_ns
print int1_phase_ns int2_phase_ns power_uw
.endc

.end
