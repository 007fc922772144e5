* ------------------------------------------------------------------------------
* fixture.inc  --  Bench references, clock, mode and output load
* ------------------------------------------------------------------------------
* Every deck but the startup bench includes this after defining tclk; the
* supply and the inputs are the deck's own. The startup bench ramps its own
* copies of these sources with the supply.

* references and common mode through 50 Ohm
Vrefp  refp_s 0    {vrefp}
Rrefp  refp_s VREFP 50
Vrefn  refn_s 0    {vrefn}
Rrefn  refn_s VREFN 50
Vcm    cm_s   0    {vcm}
Rcm    cm_s   VCM  50

* clock through 50 Ohm, 0.5 ns edges
* It starts high, so the run opens in phase 1 with the amplifiers
* auto-zeroing; rising edges follow at whole multiples of tclk.
Vclk   clk_s  0    PULSE({vdd} 0 {tclk/2} 0.5n 0.5n {tclk/2-0.5n} {tclk})
Rclk   clk_s  CLK  50

* mode pin
Vmode  mode_s 0    {mode*vdd}
Rmode  mode_s MODE 50

* DOUT load: the decimator's first flip-flop input and its wiring
XLn    dl DOUT 0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLp    dl DOUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
CLw    DOUT 0 20f
