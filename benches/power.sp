* Tahra power bench: supply, reference and input power
* ------------------------------------------------------------------------------
* power.sp  --  Supply, reference and input power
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
.param nwarm = 32
.param nmeas = 64
.param tm    = {nwarm*tclk}
.param tstop = {(nwarm + nmeas)*tclk}
.param u     = 0.25
.include fixture.inc

* ==============================================================================
* Supply and inputs
* ==============================================================================
Vsup   vsup_s 0 {vdd}
Rsup   vsup_s VDD 1

Vinp   inp_s 0 {vcm+0.45*u}
Vinn   inn_s 0 {vcm-0.45*u}
Rinp   inp_s INP 1k
Rinn   inn_s INN 1k

Xdut   INP INN VREFP VREFN VCM CLK MODE DOUT VDD 0 tahra

.ic v(xdut.y1p)={vcm} v(xdut.y1n)={vcm} v(xdut.y2p)={vcm} v(xdut.y2n)={vcm}
.ic v(xdut.v)=0 v(xdut.vb)={vdd} v(xdut.xlat.q)=0 v(xdut.xlat.qb)={vdd}

.tran {tclk/20} {tstop}

.csparam tm    = {tm}
.csparam tstop = {tstop}

.control
save v(vdd) i(vsup) v(vrefp) i(vrefp) v(vrefn) i(vrefn) v(vcm) i(vcm) v(inp) i(vinp) v(inn) i(vinn)
run

* power into the pins, whole clocks only
let psupply = -v(vdd)*i(vsup)
let preference = -v(vrefp)*i(vrefp) - v(vrefn)*i(vrefn) - v(vcm)*i(vcm)
let pinput = -v(inp)*i(vinp) - v(inn)*i(vinn)
meas tran supply_w avg psupply from=$&tm to=$&tstop
meas tran reference_w avg preference from=$&tm to=$&tstop
meas tran input_w avg pinput from=$&tm to=$&tstop
let power_mw = (supply_w + reference_w + input_w)*1e3
let supply_mw = supply_w*1e3
echo "power_mw = $&power_mw"
echo "supply_mw = $&supply_mw"
.endc

.end
