* Tahra ripple bench: readings with 100 mVpp square ripple on the supply
* ------------------------------------------------------------------------------
* ripple.sp  --  Readings under supply ripple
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
* edge places the ripple edges: 0 on the fall of ph1e, 1 at 2 ns before ph2e
* falls, 2 on the rise of the comparator clock.
.param mode  = 0
.param edge  = 0
.param tclk  = {mode > 0.5 ? 200n : 50n}
.param npre  = 8
.param nseg  = 256
.param ta    = {(npre + 0.75)*tclk}
.param tb    = {ta + nseg*tclk}
.param tc    = {tb + nseg*tclk}
.param td    = {tc + nseg*tclk}
.param tstop = {td + (nseg + 0.5)*tclk}
.param upos  = 0.25
.param uneg  = -0.5
.param trip  = {tc}
.include fixture.inc
.csparam tclk  = {tclk}
.csparam tc    = {tc}
.csparam tstop = {tstop}
.csparam vhalf = {vdd/2}
.csparam edge  = {edge}

* ==============================================================================
* Solver
* ==============================================================================
* The simulator's default tolerances. At the low supply the first integrator
* still creeps late in its fast-mode phase, and a step above 0.2 ns biases the
* readings there, so the step is held to 0.2 ns below 1.7 V and to 0.8 ns
* above it (design notes, section 6).
.options reltol=1e-3 trtol=7
.param tstep = {mode > 0.5 ? tclk/20 : (vdd < 1.7 ? 0.2n : 0.8n)}
.csparam tstep = {tstep}

* ==============================================================================
* Supply and inputs
* ==============================================================================
* The ripple is 100 mVpp about the nominal supply, with 2 ns edges, 1.25 MHz.
* trip is the start of its first edge, set from the pre-run below.
Vsup   vsup_s 0 {vdd}
Vrip   vrip_s vsup_s PULSE(0 100m {trip} 2n 2n 398n 800n)
Vofs   vofs_s vrip_s PWL(0 0 {trip} 0 {trip+2n} -50m)
Rsup   vofs_s VDD 1

Vinp   inp_s 0 PWL(0 {vcm+0.45*upos} {tb} {vcm+0.45*upos} {tb+1n} {vcm+0.45*uneg} {tc} {vcm+0.45*uneg} {tc+1n} {vcm+0.45*upos} {td} {vcm+0.45*upos} {td+1n} {vcm+0.45*uneg})
Vinn   inn_s 0 PWL(0 {vcm-0.45*upos} {tb} {vcm-0.45*upos} {tb+1n} {vcm-0.45*uneg} {tc} {vcm-0.45*uneg} {tc+1n} {vcm-0.45*upos} {td} {vcm-0.45*upos} {td+1n} {vcm-0.45*uneg})
Rinp   inp_s INP 1k
Rinn   inn_s INN 1k
Vmark  mark 0 PWL(0 0 {ta} 0 {ta+1n} 1 {tb} 1 {tb+1n} 0 {tc} 0 {tc+1n} 1 {td} 1 {td+1n} 0)

Xdut   INP INN VREFP VREFN VCM CLK MODE DOUT VDD 0 tahra

* The integrators start at the common mode, as after start-up, which the
* startup bench covers.
.ic v(xdut.y1p)={vcm} v(xdut.y1n)={vcm} v(xdut.y2p)={vcm} v(xdut.y2n)={vcm}
.ic v(xdut.v)=0 v(xdut.vb)={vdd} v(xdut.xlat.q)=0 v(xdut.xlat.qb)={vdd}

.control
* pre-run of four clocks: where the chosen event falls within a clock period
let tpre = 4*tclk
save v(xdut.ph1e) v(xdut.ph2e) v(xdut.phc)
tran 0.05n $&tpre
if edge = 0
  meas tran tevent when v(xdut.ph1e)=$&vhalf fall=2
  let shift = 0
end
if edge = 1
  meas tran tevent when v(xdut.ph2e)=$&vhalf fall=2
  let shift = -2e-9
end
if edge = 2
  meas tran tevent when v(xdut.phc)=$&vhalf rise=2
  let shift = 0
end
let offset = tevent - tclk*floor(tevent/tclk) + shift
let centre = tclk*(floor((tc - offset)/tclk) + 1) + offset
let tripv  = centre - 1e-9
echo "ripple edge offset in the clock period: $&offset s"
alterparam trip = $&tripv
reset

* main run
save v(clk) v(dout) v(xdut.ph1e) v(inp_s) v(inn_s) v(mark) v(vdd)
tran $&tstep $&tstop
let ph1e = v(xdut.ph1e)
let uin  = v(inp_s) - v(inn_s)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata tran.txt v(clk) v(dout) ph1e uin v(mark) v(vdd)
.endc

.end
