* ------------------------------------------------------------------------------
* daclatch.spice  --  decision latch and DAC switch drivers
* ------------------------------------------------------------------------------

.subckt daclatch v vb ph1 ph2 dout sel1p sel1pb sel1n sel1nb sel2p sel2pb sel2n sel2nb vdd vss

* ------------------------------------------------------------------------------
* Latch, set and reset by v and vb while ph2 is high
* ------------------------------------------------------------------------------
XQN1 qb     v      qs1 vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ stack of two overpowers the keeper pfet
XQN2 qs1    ph2    vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XQN3 q      vb     qs2 vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XQN4 qs2    ph2    vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* Keepers
XKP1 q      qb     vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, ratioed against the set stack
XKN1 q      qb     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKP2 qb     q      vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKN2 qb     q      vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* DOUT driver
* ------------------------------------------------------------------------------
XOP  dout   qb     vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ 30 fF DOUT load
XON  dout   qb     vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* sel1, ph2 and v, first integrator DAC
* ------------------------------------------------------------------------------
* Gated from v and vb, not q, because the comparator settles them before ph2
* rises and holds them until after ph2 falls, where q would change just after
* ph2 rises and glitch the switches. The NAND output is the active-low drive
* and one inverter makes the active-high one, so a complement pair is one
* inverter delay apart.
XAP1 sel1pb ph2    vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ 15 fF switch gate plus wire
XAP2 sel1pb v      vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XAN1 sel1pb v      sa1 vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58
XAN2 sa1    ph2    vss vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58
XAIP sel1p  sel1pb vdd vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58  $ fast, its delay is the pair skew
XAIN sel1p  sel1pb vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58

XBP1 sel1nb ph2    vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XBP2 sel1nb vb     vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XBN1 sel1nb vb     sb1 vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58
XBN2 sb1    ph2    vss vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58
XBIP sel1n  sel1nb vdd vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58
XBIN sel1n  sel1nb vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* sel2, ph1 and q, second integrator DAC
* ------------------------------------------------------------------------------
* q changes only early in ph2, so sel2 never sees the decision made as ph1e
* and ph1 fall.
XCP1 sel2pb ph1    vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ 5 fF switch gate plus wire
XCP2 sel2pb q      vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XCN1 sel2pb q      sc1 vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58
XCN2 sc1    ph1    vss vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58
XCIP sel2p  sel2pb vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ fast, its delay is the pair skew
XCIN sel2p  sel2pb vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

XDP1 sel2nb ph1    vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XDP2 sel2nb qb     vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XDN1 sel2nb qb     sd1 vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58
XDN2 sd1    ph1    vss vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58
XDIP sel2n  sel2nb vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XDIN sel2n  sel2nb vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
Cwsel1p  sel1p  vss  5f  $ routes to the first integrator
Cwsel1pb sel1pb vss  5f
Cwsel1n  sel1n  vss  5f
Cwsel1nb sel1nb vss  5f
Cwsel2p  sel2p  vss  3f  $ routes to the second integrator
Cwsel2pb sel2pb vss  3f
Cwsel2n  sel2n  vss  3f
Cwsel2nb sel2nb vss  3f

.ends daclatch
