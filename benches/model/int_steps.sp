* Tahra loop model: open-loop steps of both integrators
* ------------------------------------------------------------------------------
* int_steps.sp  --  Integrator steps for the loop model's fit
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/integrator1.spice
.include @ROOT@/cells/integrator2.spice

* The script's mode, over the header's own.
.param mode = @MODE@

* ==============================================================================
* Timing
* ==============================================================================
* Clock k samples u[k] in phase 1 and integrates it, less v[k], in phase 2.
* The second integrator adds that y1, less its own DAC step for v[k], in
* phase 1 of clock k + 1. Each u[k] is applied from 0.75 tclk into clock
* k - 1 and each v[k] from the fall of CLK in clock k, as in the settle
* benches. One clock more than the sequence holds its last samples.
.param tclk  = {mode > 0.5 ? 200n : 50n}
.param nclk  = @CLOCKS@
.param tstop = {(nclk + 1)*tclk}
.include @ROOT@/benches/fixture.inc

* ==============================================================================
* Supply, inputs and decisions
* ==============================================================================
Vsup   vsup_s 0 {vdd}
Rsup   vsup_s VDD 1

* Vinp, Vinn, Vv and Vvb from the script's fixed sequence
.include @SEQUENCE@
Rinp   inp_s INP 1k
Rinn   inn_s INN 1k

* decisions as the comparator would give them, through its output resistance
Rv     v_s  v  500
Rvb    vb_s vb 500

* ==============================================================================
* Circuit: clocks, DAC latch, both integrators, comparator as the load
* ==============================================================================
* The comparator's own decisions are left unused. It stays as the second
* integrator's load, because without it the fitted int2_gain moved by 3 %.
Xclk   CLK ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb phc VDD 0 clockgen
Xlat   v vb ph1 ph2 dout sel1p sel1pb sel1n sel1nb sel2p sel2pb sel2n sel2nb VDD 0 daclatch
Xint1  INP INN VREFP VREFN VCM y1p y1n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
+      sel1p sel1pb sel1n sel1nb MODE VDD 0 integrator1
Xint2  y1p y1n VREFP VREFN VCM y2p y2n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
+      sel2p sel2pb sel2n sel2nb MODE VDD 0 integrator2
Xcmp   y2p y2n phc cp cn VDD 0 comparator
Ccp    cp 0 5f
Ccn    cn 0 5f
Cdout  dout 0 20f

.ic v(y1p)={vcm} v(y1n)={vcm} v(y2p)={vcm} v(y2n)={vcm}
.ic v(xlat.q)=0 v(xlat.qb)={vdd}

* Step control
* The time points cluster in the few nanoseconds after each clock edge, where
* reltol and trtol set them; the step limit only fills the quiet holds. The
* script's looser check runs reltol 3e-4.
.options reltol=@RELTOL@ trtol=10
.tran {tclk/50} {tstop}

.control
set num_threads=1
save v(ph1e) v(ph2e) v(y1p) v(y1n) v(y2p) v(y2n)
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata steps.txt v(ph1e) v(ph2e) v(y1p) v(y1n) v(y2p) v(y2n)
rusage tranpoints traniter
.endc

.end
