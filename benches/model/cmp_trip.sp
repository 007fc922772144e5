* Tahra loop model: comparator trip points on a slow ramp
* ------------------------------------------------------------------------------
* cmp_trip.sp  --  Comparator offset and hysteresis at 0.9 V common mode
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

* The script's mode, over the header's own.
.param mode = @MODE@

* ==============================================================================
* Timing and ramp
* ==============================================================================
* The differential input holds at centre - span for two clocks, ramps up to
* centre + span over nramp clocks, back down over as many, and holds for one
* more. Every decision sees the input a little further along the ramp.
.param tclk   = {mode > 0.5 ? 200n : 50n}
.param centre = @CENTRE@
.param span   = @SPAN@
.param nramp  = @CLOCKS@
.param tup    = {2*tclk}
.param ttop   = {tup + nramp*tclk}
.param tdown  = {ttop + nramp*tclk}
.param tstop  = {tdown + tclk}
.include @ROOT@/benches/fixture.inc

* ==============================================================================
* Supply, clocks and inputs
* ==============================================================================
Vsup   vsup_s 0 {vdd}
Rsup   vsup_s VDD 1
Xclk   CLK ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb phc VDD 0 clockgen

Vinp   inp_s 0 PWL(0 {vcm + (centre - span)/2} {tup} {vcm + (centre - span)/2}
+                  {ttop} {vcm + (centre + span)/2} {tdown} {vcm + (centre - span)/2})
Vinn   inn_s 0 PWL(0 {vcm - (centre - span)/2} {tup} {vcm - (centre - span)/2}
+                  {ttop} {vcm - (centre + span)/2} {tdown} {vcm - (centre - span)/2})
Rinp   inp_s cin_p 1k
Rinn   inn_s cin_n 1k
Cinp   cin_p 0 0.5p
Cinn   cin_n 0 0.5p

* ==============================================================================
* Device under test and its load
* ==============================================================================
Xdut   cin_p cin_n phc outp outn VDD 0 comparator
Xlat   outp outn ph1 ph2 DOUT sel1p sel1pb sel1n sel1nb sel2p sel2pb sel2n sel2nb VDD 0 daclatch

.ic v(outp)=0 v(outn)={vdd} v(xlat.q)=0 v(xlat.qb)={vdd}

* Decisions on tens of microvolts need tight step control. At ss_cold in
* fast mode, reltol 1e-3 turned every decision within 0.6 mV the wrong way;
* reltol 1e-4 gave the same trips as a step limit of tclk/500.
.options reltol=1e-4 trtol=7
.tran {tclk/100} {tstop}

.control
set num_threads=1
save v(phc) v(cin_p) v(cin_n) v(outp) v(outn)
run
let vin  = v(cin_p) - v(cin_n)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata trip.txt v(phc) vin vout
rusage tranpoints
.endc

.end
