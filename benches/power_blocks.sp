* Tahra power_blocks bench: supply power of each block
* ------------------------------------------------------------------------------
* power_blocks.sp  --  Supply power split by block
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

* ==============================================================================
* Modulator, top level as in tahra.spice with one ammeter per block supply
* ==============================================================================
Vaclk  VDD vdd_clk  0
Vaint1 VDD vdd_int1 0
Vaint2 VDD vdd_int2 0
Vacmp  VDD vdd_cmp  0
Valat  VDD vdd_lat  0

Xclk   CLK ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb phc vdd_clk 0 clockgen
Xint1  INP INN VREFP VREFN VCM y1p y1n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
+      sel1p sel1pb sel1n sel1nb MODE vdd_int1 0 integrator1
Xint2  y1p y1n VREFP VREFN VCM y2p y2n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
+      sel2p sel2pb sel2n sel2nb MODE vdd_int2 0 integrator2
Xcmp   y2p y2n phc v vb vdd_cmp 0 comparator
Xlat   v vb ph1 ph2 DOUT sel1p sel1pb sel1n sel1nb sel2p sel2pb sel2n sel2nb
+      vdd_lat 0 daclatch

.ic v(y1p)={vcm} v(y1n)={vcm} v(y2p)={vcm} v(y2n)={vcm}
.ic v(v)=0 v(vb)={vdd} v(xlat.q)=0 v(xlat.qb)={vdd}

.tran {tclk/20} {tstop}

.csparam tm    = {tm}
.csparam tstop = {tstop}

.control
save v(vdd) i(vaclk) i(vaint1) i(vaint2) i(vacmp) i(valat) v(vrefp) i(vrefp) v(vrefn) i(vrefn) v(vcm) i(vcm) v(inp) i(vinp) v(inn) i(vinn)
run

* power of each block from its supply, and into the pins, whole clocks only
meas tran clock_ua avg i(vaclk) from=$&tm to=$&tstop
meas tran int1_ua avg i(vaint1) from=$&tm to=$&tstop
meas tran int2_ua avg i(vaint2) from=$&tm to=$&tstop
meas tran comparator_ua avg i(vacmp) from=$&tm to=$&tstop
meas tran latch_ua avg i(valat) from=$&tm to=$&tstop
meas tran vdd_avg avg v(vdd) from=$&tm to=$&tstop
let preference = -v(vrefp)*i(vrefp) - v(vrefn)*i(vrefn) - v(vcm)*i(vcm)
let pinput = -v(inp)*i(vinp) - v(inn)*i(vinn)
meas tran reference_w avg preference from=$&tm to=$&tstop
meas tran input_w avg pinput from=$&tm to=$&tstop
let clockgen_uw = clock_ua*vdd_avg*1e6
let integrator1_uw = int1_ua*vdd_avg*1e6
let integrator2_uw = int2_ua*vdd_avg*1e6
let comparator_uw = comparator_ua*vdd_avg*1e6
let daclatch_uw = latch_ua*vdd_avg*1e6
let pins_uw = (reference_w + input_w)*1e6
let total_mw = (clockgen_uw + integrator1_uw + integrator2_uw + comparator_uw + daclatch_uw + pins_uw)*1e-3
echo "clockgen_uw = $&clockgen_uw"
echo "integrator1_uw = $&integrator1_uw"
echo "integrator2_uw = $&integrator2_uw"
echo "comparator_uw = $&comparator_uw"
echo "daclatch_uw = $&daclatch_uw"
echo "pins_uw = $&pins_uw"
echo "total_mw = $&total_mw"
.endc

.end
