* Tahra timing bench: CPU time per clock and the reading's tolerance shift
* ------------------------------------------------------------------------------
* timing.sp  --  Simulation speed and tolerance shift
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
* One reading of +0.25 FS, run at reltol 1e-3 and again at 1e-4.
.param mode  = 0
.param tclk  = {mode > 0.5 ? 200n : 50n}
.param npre  = 8
.param nseg  = 256
.param ta    = {(npre + 0.75)*tclk}
.param tstop = {ta + (nseg + 0.5)*tclk}
.param u     = 0.25
.include fixture.inc
.csparam tstop = {tstop}
.csparam tmax  = {tclk/20}

Vsup   vsup_s 0 {vdd}
Rsup   vsup_s VDD 1
Vinp   inp_s 0 {vcm+0.45*u}
Vinn   inn_s 0 {vcm-0.45*u}
Rinp   inp_s INP 1k
Rinn   inn_s INN 1k
Vmark  mark 0 PWL(0 0 {ta} 0 {ta+1n} 1)

Xdut   INP INN VREFP VREFN VCM CLK MODE DOUT VDD 0 tahra

* the solver options of the sign-off configuration
.options klu bypass=1

.ic v(xdut.y1p)={vcm} v(xdut.y1n)={vcm} v(xdut.y2p)={vcm} v(xdut.y2n)={vcm}
.ic v(xdut.v)=0 v(xdut.vb)={vdd} v(xdut.xlat.q)=0 v(xdut.xlat.qb)={vdd}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(clk) v(dout) v(xdut.ph1e) v(inp_s) v(inn_s) v(mark)

option reltol=1e-3
tran $&tmax $&tstop
rusage time
let ph1e = v(xdut.ph1e)
let uin  = v(inp_s) - v(inn_s)
wrdata tran_1e3.txt v(clk) v(dout) ph1e uin v(mark)

option reltol=1e-4
reset
tran $&tmax $&tstop
rusage time
let ph1e = v(xdut.ph1e)
let uin  = v(inp_s) - v(inn_s)
wrdata tran_1e4.txt v(clk) v(dout) ph1e uin v(mark)
.endc

.end
