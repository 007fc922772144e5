* Tahra settle_int2 bench: second integrator with the comparator as its load
* ------------------------------------------------------------------------------
* settle_int2.sp  --  Second integrator settling and common mode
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
* Cs2 samples y1 in phase 2 of clock n and the integrator adds it, less the
* DAC charge, in phase 1 of clock n + 1. Even clocks give y1 = +0.5 V with
* v = -1 and odd clocks y1 = -0.5 V with v = +1, so y2 steps both ways.
.param mode  = 0
.param tclk  = {mode > 0.5 ? 200n : 50n}
.param nclk  = 36
.param tstop = {nclk*tclk}
.param ystep = 0.5
.include fixture.inc

* ==============================================================================
* Supply, first integrator output and decisions
* ==============================================================================
Vsup   vsup_s 0 {vdd}
Rsup   vsup_s VDD 1

* y1 changes in mid phase 1, while Cs2 rests on VCM
Vy1p   y1p_s 0 PULSE({vcm-ystep/2} {vcm+ystep/2} {0.25*tclk} 1n 1n {tclk-1n} {2*tclk})
Vy1n   y1n_s 0 PULSE({vcm+ystep/2} {vcm-ystep/2} {0.25*tclk} 1n 1n {tclk-1n} {2*tclk})
Ry1p   y1p_s y1p 500
Ry1n   y1n_s y1n 500

Vv     v_s  0 PULSE(0 {vdd} {1.5*tclk} 0.1n 0.1n {tclk-0.1n} {2*tclk})
Vvb    vb_s 0 PULSE({vdd} 0 {1.5*tclk} 0.1n 0.1n {tclk-0.1n} {2*tclk})
Rv     v_s  v  500
Rvb    vb_s vb 500

* ==============================================================================
* Circuit: clocks, DAC latch, second integrator, comparator as its load
* ==============================================================================
Xclk   CLK ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb phc VDD 0 clockgen
Xlat   v vb ph1 ph2 dout sel1p sel1pb sel1n sel1nb sel2p sel2pb sel2n sel2nb VDD 0 daclatch
Xint2  y1p y1n VREFP VREFN VCM y2p y2n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
+      sel2p sel2pb sel2n sel2nb MODE VDD 0 integrator2
Xcmp   y2p y2n phc cp cn VDD 0 comparator
Ccp    cp 0 5f
Ccn    cn 0 5f
Cdout  dout 0 20f

* The integrators start at the common mode, as after start-up, which the
* startup bench covers.
.ic v(y2p)={vcm} v(y2n)={vcm}
.ic v(xlat.q)=0 v(xlat.qb)={vdd}

* Sub-millivolt tails need tight tolerances and a fine time step.
* Settling is read to 0.1 mV, so the configuration's trtol is put back to
* the simulator's default here.
.options reltol=1e-4 vntol=1e-7 trtol=7
.tran {tclk/250} {tstop}

.control
save v(ph1e) v(y2p) v(y2n) v(vcm)
run
let phase = v(ph1e)
let yp = v(y2p)
let yn = v(y2n)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata settle.txt phase yp yn v(vcm)
.endc

.end
