* ------------------------------------------------------------------------------
* comparator.spice  --  StrongArm comparator with SR latch
* ------------------------------------------------------------------------------

.subckt comparator inp inn clk outp outn vdd vss

* Tail
XMT  tail clk  vss  vss sky130_fd_pr__nfet_01v8 w=10  l=0.15 ad=2.9   as=2.9   pd=20.58 ps=20.58  $ on-resistance well below the pair's 1/gm

* Input pair
* Drawn as two instances so that each takes its own mismatch draw.
XM1  dip  inp  tail vss sky130_fd_pr__nfet_01v8 w=8   l=0.2  ad=2.32  as=2.32  pd=16.58 ps=16.58  $ about 5 mV offset sigma for the pair
XM2  din  inn  tail vss sky130_fd_pr__nfet_01v8 w=8   l=0.2  ad=2.32  as=2.32  pd=16.58 ps=16.58  $ matches XM1

* Cross-coupled latch
XM3  xa   xb   dip  vss sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ regeneration gm against xa, xb load
XM4  xb   xa   din  vss sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ matches XM3
XM5  xa   xb   vdd  vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ small, its drain cap slows the fall of xa
XM6  xb   xa   vdd  vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ matches XM5

* Reset
XMR1 xa   clk  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58   $ a 25 ns reset phase needs little drive
XMR2 xb   clk  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMR3 dip  clk  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMR4 din  clk  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* Buffers
* xa and xb see only these inverters, whose load does not depend on the
* stored state. Gates of the latch below on xa, xb gave a state-dependent
* load and a hysteresis above 1 mV.
XBP1 ia   xa   vdd  vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ high trip point, fires early in the fall of xa
XBN1 ia   xa   vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XBP2 ib   xb   vdd  vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XBN2 ib   xb   vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* SR latch, ratioed pull-downs into a cross-coupled pair
XSN1 outp ib   vss  vss sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58   $ overpowers XSP1 about 4 to 1
XSN2 outn ia   vss  vss sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
XSP1 outp outn vdd  vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ drives the rising output and its load
XSK1 outp outn vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58   $ holds a low output only
XSP2 outn outp vdd  vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XSK2 outn outp vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* Wire estimates
Cwxa   xa   vss  1f  $ latch to buffers
Cwxb   xb   vss  1f
Cwoutp outp vss  3f  $ route to the DAC latch
Cwoutn outn vss  3f

.ends comparator
