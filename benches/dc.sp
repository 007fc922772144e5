* Tahra dc bench: readings at 0, +0.25 and -0.5 of full scale
* ------------------------------------------------------------------------------
* dc.sp  --  Readings at zero, +0.25 and -0.5 FS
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
.param nseg  = 256
.param ta    = {(npre + 0.75)*tclk}
.param tb    = {ta + nseg*tclk}
.param tc    = {tb + nseg*tclk}
.param tstop = {tc + (nseg + 0.5)*tclk}
.param upos  = 0.25
.param uneg  = -0.5
.include fixture.inc

* ==============================================================================
* Supply and inputs
* ==============================================================================
Vsup   vsup_s 0 {vdd}
Rsup   vsup_s VDD 1

* Each segment is applied in mid phase 2, when the input switches are open.
Vinp   inp_s 0 PWL(0 {vcm} {tb} {vcm} {tb+1n} {vcm+0.45*upos} {tc} {vcm+0.45*upos} {tc+1n} {vcm+0.45*uneg})
Vinn   inn_s 0 PWL(0 {vcm} {tb} {vcm} {tb+1n} {vcm-0.45*upos} {tc} {vcm-0.45*upos} {tc+1n} {vcm-0.45*uneg})
Rinp   inp_s INP 1k
Rinn   inn_s INN 1k
Vmark  mark 0 PWL(0 0 {ta} 0 {ta+1n} 1 {tb} 1 {tb+1n} 0 {tc} 0 {tc+1n} 1)

Xdut   INP INN VREFP VREFN VCM CLK MODE DOUT VDD 0 tahra

* The integrators start at the common mode, as after start-up, which the
* startup bench covers.
.ic v(xdut.y1p)={vcm} v(xdut.y1n)={vcm} v(xdut.y2p)={vcm} v(xdut.y2n)={vcm}
.ic v(xdut.v)=0 v(xdut.vb)={vdd} v(xdut.xlat.q)=0 v(xdut.xlat.qb)={vdd}

* ==============================================================================
* Solver
* ==============================================================================
* The simulator's default tolerances and a 0.2 ns fast-mode step. At the low
* supply the first integrator still creeps late in its phase, and coarser
* settings bias the readings there. The readings at tt need the same step to
* stay within 0.02 %FS of those at half of it (design notes, section 6).
.options reltol=1e-3 trtol=7
.param tstep = {mode > 0.5 ? tclk/20 : 0.2n}

.tran {tstep} {tstop}

.control
save v(clk) v(dout) v(xdut.ph1e) v(inp_s) v(inn_s) v(mark)
run
let ph1e = v(xdut.ph1e)
let uin  = v(inp_s) - v(inn_s)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata tran.txt v(clk) v(dout) ph1e uin v(mark)
.endc

.end
