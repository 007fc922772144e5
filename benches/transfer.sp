* Tahra transfer bench: readings at eleven DC levels across the range
* ------------------------------------------------------------------------------
* transfer.sp  --  DC readings from -0.75 to +0.75 FS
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
.param t1    = {ta + 1*nseg*tclk}
.param t2    = {ta + 2*nseg*tclk}
.param t3    = {ta + 3*nseg*tclk}
.param t4    = {ta + 4*nseg*tclk}
.param t5    = {ta + 5*nseg*tclk}
.param t6    = {ta + 6*nseg*tclk}
.param t7    = {ta + 7*nseg*tclk}
.param t8    = {ta + 8*nseg*tclk}
.param t9    = {ta + 9*nseg*tclk}
.param t10   = {ta + 10*nseg*tclk}
.param tstop = {ta + 11*nseg*tclk + 0.5*tclk}
.param u1    = 0.15
.param u2    = 0.3
.param u3    = 0.45
.param u4    = 0.6
.param u5    = 0.75
.param u6    = -0.15
.param u7    = -0.3
.param u8    = -0.45
.param u9    = -0.6
.param u10   = -0.75
.include fixture.inc

* ==============================================================================
* Supply and inputs
* ==============================================================================
Vsup   vsup_s 0 {vdd}
Rsup   vsup_s VDD 1

* Zero for the first 256 clocks, then one level every 256 clocks, each
* applied in mid phase 2; mark toggles at every step.
Vinp   inp_s 0 PWL(0 {vcm} {t1} {vcm}
+ {t1+1n} {vcm+0.45*u1}
+ {t2} {vcm+0.45*u1} {t2+1n} {vcm+0.45*u2}
+ {t3} {vcm+0.45*u2} {t3+1n} {vcm+0.45*u3}
+ {t4} {vcm+0.45*u3} {t4+1n} {vcm+0.45*u4}
+ {t5} {vcm+0.45*u4} {t5+1n} {vcm+0.45*u5}
+ {t6} {vcm+0.45*u5} {t6+1n} {vcm+0.45*u6}
+ {t7} {vcm+0.45*u6} {t7+1n} {vcm+0.45*u7}
+ {t8} {vcm+0.45*u7} {t8+1n} {vcm+0.45*u8}
+ {t9} {vcm+0.45*u8} {t9+1n} {vcm+0.45*u9}
+ {t10} {vcm+0.45*u9} {t10+1n} {vcm+0.45*u10})
Vinn   inn_s 0 PWL(0 {vcm} {t1} {vcm}
+ {t1+1n} {vcm-0.45*u1}
+ {t2} {vcm-0.45*u1} {t2+1n} {vcm-0.45*u2}
+ {t3} {vcm-0.45*u2} {t3+1n} {vcm-0.45*u3}
+ {t4} {vcm-0.45*u3} {t4+1n} {vcm-0.45*u4}
+ {t5} {vcm-0.45*u4} {t5+1n} {vcm-0.45*u5}
+ {t6} {vcm-0.45*u5} {t6+1n} {vcm-0.45*u6}
+ {t7} {vcm-0.45*u6} {t7+1n} {vcm-0.45*u7}
+ {t8} {vcm-0.45*u7} {t8+1n} {vcm-0.45*u8}
+ {t9} {vcm-0.45*u8} {t9+1n} {vcm-0.45*u9}
+ {t10} {vcm-0.45*u9} {t10+1n} {vcm-0.45*u10})
Vmark  mark  0 PWL(0 0 {ta} 0 {ta+1n} 1
+ {t1} 1 {t1+1n} 0
+ {t2} 0 {t2+1n} 1
+ {t3} 1 {t3+1n} 0
+ {t4} 0 {t4+1n} 1
+ {t5} 1 {t5+1n} 0
+ {t6} 0 {t6+1n} 1
+ {t7} 1 {t7+1n} 0
+ {t8} 0 {t8+1n} 1
+ {t9} 1 {t9+1n} 0
+ {t10} 0 {t10+1n} 1)
Rinp   inp_s INP 1k
Rinn   inn_s INN 1k

Xdut   INP INN VREFP VREFN VCM CLK MODE DOUT VDD 0 tahra

.ic v(xdut.y1p)={vcm} v(xdut.y1n)={vcm} v(xdut.y2p)={vcm} v(xdut.y2n)={vcm}
.ic v(xdut.v)=0 v(xdut.vb)={vdd} v(xdut.xlat.q)=0 v(xdut.xlat.qb)={vdd}

* the sign-off configuration's solver settings, so that each reading is made
* as the dc bench makes it
.options klu bypass=1 reltol=1.5e-3 trtol=10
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
