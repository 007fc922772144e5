* Tahra startup bench: supply ramp from 0 V in 2 us with the clock running
* ------------------------------------------------------------------------------
* startup.sp  --  Start-up from a supply ramp
* ------------------------------------------------------------------------------

.include ../cells/switch_tg.spice
.include ../cells/ringamp.spice
.include ../cells/comparator.spice
.include ../cells/clockgen.spice
.include ../cells/daclatch.spice
.include ../cells/integrator1.spice
.include ../cells/integrator2.spice
.include ../cells/tahra.spice

* ==============================================================================
* Timing
* ==============================================================================
.param mode  = 0
.param tclk  = {mode > 0.5 ? 200n : 50n}
.param nclk  = {mode > 0.5 ? 100 : 150}
.param tstop = {nclk*tclk}
.param u     = 0.25
.include fixture.inc

* ==============================================================================
* Supply and inputs
* ==============================================================================
Vsup   vsup_s 0 PWL(0 0 2u {vdd})
Rsup   vsup_s VDD 1

Vinp   inp_s 0 {vcm+0.45*u}
Vinn   inn_s 0 {vcm-0.45*u}
Rinp   inp_s INP 1k
Rinn   inn_s INN 1k

Xdut   INP INN VREFP VREFN VCM CLK MODE DOUT VDD 0 tahra

.tran {tclk/20} {tstop}

.control
save v(clk) v(vdd) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(vcm)
run
let y1p = v(xdut.y1p)
let y1n = v(xdut.y1n)
let y2p = v(xdut.y2p)
let y2n = v(xdut.y2n)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata startup.txt v(clk) v(vdd) y1p y1n y2p y2n v(vcm)
.endc

.end
