* Tahra settle_int1 bench: first integrator, 0.4 V steps of both signs
* ------------------------------------------------------------------------------
* settle_int1.sp  --  First integrator settling and common mode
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
* Clock n samples u in phase 1 and integrates u - v in phase 2. Even clocks
* take u = +0.78 FS with v = -1 and odd clocks u = -0.78 FS with v = +1, so
* y1 steps by 0.4 V, alternately up and down.
.param mode  = 0
.param tclk  = {mode > 0.5 ? 200n : 50n}
.param nclk  = 36
.param tstop = {nclk*tclk}
.param ustep = 0.78
.include fixture.inc

* ==============================================================================
* Supply, inputs and decisions
* ==============================================================================
Vsup   vsup_s 0 {vdd}
Rsup   vsup_s VDD 1

Vinp   inp_s 0 PULSE({vcm+0.45*ustep} {vcm-0.45*ustep} {0.75*tclk} 1n 1n {tclk-1n} {2*tclk})
Vinn   inn_s 0 PULSE({vcm-0.45*ustep} {vcm+0.45*ustep} {0.75*tclk} 1n 1n {tclk-1n} {2*tclk})
Rinp   inp_s INP 1k
Rinn   inn_s INN 1k

* decisions as the comparator would give them, through its output resistance
Vv     v_s  0 PULSE(0 {vdd} {1.5*tclk} 0.1n 0.1n {tclk-0.1n} {2*tclk})
Vvb    vb_s 0 PULSE({vdd} 0 {1.5*tclk} 0.1n 0.1n {tclk-0.1n} {2*tclk})
Rv     v_s  v  500
Rvb    vb_s vb 500

* ==============================================================================
* Circuit: clocks, DAC latch, first integrator, second integrator as its load
* ==============================================================================
Xclk   CLK ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb phc VDD 0 clockgen
Xlat   v vb ph1 ph2 dout sel1p sel1pb sel1n sel1nb sel2p sel2pb sel2n sel2nb VDD 0 daclatch
Xint1  INP INN VREFP VREFN VCM y1p y1n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
+      sel1p sel1pb sel1n sel1nb MODE VDD 0 integrator1
Xint2  y1p y1n VREFP VREFN VCM y2p y2n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
+      sel2p sel2pb sel2n sel2nb MODE VDD 0 integrator2
Cdout  dout 0 20f

* The integrators start at the common mode, as after start-up, which the
* startup bench covers.
.ic v(y1p)={vcm} v(y1n)={vcm} v(y2p)={vcm} v(y2n)={vcm}
.ic v(xlat.q)=0 v(xlat.qb)={vdd}

* Sub-millivolt tails need tight tolerances and a fine time step.
* Settling is read to 0.1 mV, so the configuration's trtol is put back to
* the simulator's default here.
.options reltol=1e-4 vntol=1e-7 trtol=7
.tran {tclk/250} {tstop}

.control
save v(ph2e) v(y1p) v(y1n) v(vcm)
run
let phase = v(ph2e)
let yp = v(y1p)
let yn = v(y1n)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata settle.txt phase yp yn v(vcm)
.endc

.end
