* Tahra sine bench: decimated words of a -6 dBFS sine at fs/1024
* ------------------------------------------------------------------------------
* sine.sp  --  Decimated sine words against the input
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
.param npre  = 8
.param nrec  = 1024
.param ta    = {(npre + 0.75)*tclk}
.param tstop = {ta + (nrec + 2.5)*tclk}
.param amp   = 0.5
.param fsig  = {1/(1024*tclk)}
.include fixture.inc

* ==============================================================================
* Supply and inputs
* ==============================================================================
Vsup   vsup_s 0 {vdd}
Rsup   vsup_s VDD 1

* The sine starts at zero phase when the decimator is cleared.
Vinp   inp_s 0 SIN({vcm} {0.45*amp} {fsig} {ta} 0 0)
Vinn   inn_s 0 SIN({vcm} {-0.45*amp} {fsig} {ta} 0 0)
Rinp   inp_s INP 1k
Rinn   inn_s INN 1k
Vmark  mark 0 PWL(0 0 {ta} 0 {ta+1n} 1)

Xdut   INP INN VREFP VREFN VCM CLK MODE DOUT VDD 0 tahra

* The integrators start at the common mode, as after start-up, which the
* startup bench covers.
.ic v(xdut.y1p)={vcm} v(xdut.y1n)={vcm} v(xdut.y2p)={vcm} v(xdut.y2n)={vcm}
.ic v(xdut.v)=0 v(xdut.vb)={vdd} v(xdut.xlat.q)=0 v(xdut.xlat.qb)={vdd}

* ==============================================================================
* Solver
* ==============================================================================
* The simulator's default tolerances. At the low supply the first integrator
* still creeps late in its fast-mode phase, and a step above 0.2 ns biases the
* readings there, so the step is held to 0.2 ns below 1.7 V and to 0.8 ns
* above it (design notes, section 6).
.options reltol=1e-3 trtol=7
.param tstep = {mode > 0.5 ? tclk/20 : (vdd < 1.7 ? 0.2n : 0.8n)}

.tran {tstep} {tstop}

.csparam ta = {ta}

.control
save v(clk) v(dout) v(xdut.ph1e) v(inp_s) v(inn_s) v(mark) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
run
let ph1e = v(xdut.ph1e)
let uin  = v(inp_s) - v(inn_s)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata tran.txt v(clk) v(dout) ph1e uin v(mark)

* headroom of each integrator output, per side
meas tran y1p_max_v max v(xdut.y1p) from=$&ta
meas tran y1p_min_v min v(xdut.y1p) from=$&ta
meas tran y1n_max_v max v(xdut.y1n) from=$&ta
meas tran y1n_min_v min v(xdut.y1n) from=$&ta
meas tran y2p_max_v max v(xdut.y2p) from=$&ta
meas tran y2p_min_v min v(xdut.y2p) from=$&ta
meas tran y2n_max_v max v(xdut.y2n) from=$&ta
meas tran y2n_min_v min v(xdut.y2n) from=$&ta
.endc

.end
