* Tahra startup bench: power-up from 0 V, supply ramp in 2 us with the clock running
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
.param tramp = 2u
.param tstop = {nclk*tclk}
.param u     = 0.25

* ==============================================================================
* Bench
* ==============================================================================
* Every node starts at 0 V (uic) and the supply ramps from 0 V in tramp with
* the clock running. The references, VCM, inputs and MODE ramp with the
* supply, and the clock's high level follows it as from a CMOS driver on the
* same rail, so no pin is driven above the supply. The fixture's sources start
* at their final levels, so this deck has its own, with the same impedances
* and DOUT load.

Vsup   vsup_s 0 PWL(0 0 {tramp} {vdd})
Rsup   vsup_s VDD 1

* references and common mode through 50 Ohm
Vrefp  refp_s 0 PWL(0 0 {tramp} {vrefp})
Rrefp  refp_s VREFP 50
Vrefn  refn_s 0 PWL(0 0 {tramp} {vrefn})
Rrefn  refn_s VREFN 50
Vcm    cm_s   0 PWL(0 0 {tramp} {vcm})
Rcm    cm_s   VCM 50

* clock through 50 Ohm, 0.5 ns edges, high level at the bench supply
Vclku  clk_u  0 PULSE(1 0 {tclk/2} 0.5n 0.5n {tclk/2-0.5n} {tclk})
Bclk   clk_s  0 V = v(vsup_s)*v(clk_u)
Rclk   clk_s  CLK 50

* mode pin
Vmode  mode_s 0 PWL(0 0 {tramp} {mode*vdd})
Rmode  mode_s MODE 50

* inputs through 1 kOhm
Vinp   inp_s 0 PWL(0 0 {tramp} {vcm+0.45*u})
Vinn   inn_s 0 PWL(0 0 {tramp} {vcm-0.45*u})
Rinp   inp_s INP 1k
Rinn   inn_s INN 1k

* DOUT load: the decimator's first flip-flop input and its wiring
XLn    dl DOUT 0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLp    dl DOUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
CLw    DOUT 0 20f

Xdut   INP INN VREFP VREFN VCM CLK MODE DOUT VDD 0 tahra

* Steps of 2 ns and more sustained a numerical common-mode wobble of 50 to
* 80 mV in the second integrator, which the settling test read as a late
* start, so the step is held to 0.5 ns in both modes.
.tran {tclk/20} {tstop} 0 0.5n uic

.control
save v(clk) v(vdd) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(vcm) v(vrefp) v(vrefn) v(mode) v(inp) v(inn) v(dout)
run
let y1p = v(xdut.y1p)
let y1n = v(xdut.y1n)
let y2p = v(xdut.y2p)
let y2n = v(xdut.y2n)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata startup.txt v(clk) v(vdd) y1p y1n y2p y2n v(vcm) v(vrefp) v(vrefn) v(mode) v(inp) v(inn) v(dout)
.endc

.end
