* ------------------------------------------------------------------------------
* clockgen.spice  --  non-overlapping two-phase clock generator
* ------------------------------------------------------------------------------
.subckt clockgen clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb phc vdd vss

* phase-2 clock
XMclkbn    clkb    clk     vss     vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ one gate load
XMclkbp    clkb    clk     vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94

* ==============================================================================
* Phase 1
* ==============================================================================

* set-up gate, held off until ph2 has fallen
XMcore1na  core1   clk     core1x  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ drives one light inverter
XMcore1nb  core1x  ph2off  vss     vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMcore1pa  core1   clk     vdd     vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMcore1pb  core1   ph2off  vdd     vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* delay chain
* The delays come from long channels rather than more stages. The length ahead
* of the early tap sets the non-overlap gap, the length after it the early lead.
XMearly1n  early1  core1   vss     vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.6  ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ L sets the gap
XMearly1p  early1  core1   vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.6  ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XMdelay1n  delay1  early1  vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.8  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ L sets how early ph1e falls
XMdelay1p  delay1  early1  vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.8  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMlate1n   late1   delay1  vss     vss  sky130_fd_pr__nfet_01v8  w=1.1  l=0.15 ad=0.319  as=0.319  pd=2.78  ps=2.78   $ fans out to both drivers
XMlate1p   late1   delay1  vdd     vdd  sky130_fd_pr__pfet_01v8  w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58

* phase and complement drivers
* The complement is driven one stage earlier than the phase, so its driver is
* kept small against its load and its edges fall on those of the phase.
XMdrive1n  drive1  late1   vss     vss  sky130_fd_pr__nfet_01v8  w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58   $ fast pre-driver
XMdrive1p  drive1  late1   vdd     vdd  sky130_fd_pr__pfet_01v8  w=3.5  l=0.15 ad=1.015  as=1.015  pd=7.58  ps=7.58
XMph1n     ph1     drive1  vss     vss  sky130_fd_pr__nfet_01v8  w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58   $ about 30 fF of switch and latch gates
XMph1p     ph1     drive1  vdd     vdd  sky130_fd_pr__pfet_01v8  w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMph1bn    ph1b    late1   vss     vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58   $ edges on those of ph1
XMph1bp    ph1b    late1   vdd     vdd  sky130_fd_pr__pfet_01v8  w=4.4  l=0.15 ad=1.276  as=1.276  pd=9.38  ps=9.38

* early phase and complement
* The gate turns on with the late tap and off with the early tap, so the early
* phase rises with its phase and falls ahead of it.
XMgate1na  gate1   early1  gate1x  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ drives two inverters
XMgate1nb  gate1x  late1   vss     vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMgate1pa  gate1   early1  vdd     vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMgate1pb  gate1   late1   vdd     vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMph1en    ph1e    gate1   vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ small, so its edges fall on those of ph1eb
XMph1ep    ph1e    gate1   vdd     vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMopen1n   open1   gate1   vss     vss  sky130_fd_pr__nfet_01v8  w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58   $ speeds the two-stage path
XMopen1p   open1   gate1   vdd     vdd  sky130_fd_pr__pfet_01v8  w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58
XMph1ebn   ph1eb   open1   vss     vss  sky130_fd_pr__nfet_01v8  w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58  $ 60 fF of switch pfets
XMph1ebp   ph1eb   open1   vdd     vdd  sky130_fd_pr__pfet_01v8  w=9    l=0.15 ad=2.61   as=2.61   pd=18.58 ps=18.58

* wire estimates, about 10 um of metal 1 per net
Cwcore1    core1   vss     1f
Cwearly1   early1  vss     1f
Cwdelay1   delay1  vss     1f
Cwlate1    late1   vss     1f
Cwdrive1   drive1  vss     1f
Cwgate1    gate1   vss     1f
Cwopen1    open1   vss     1f

* ==============================================================================
* Phase 2
* ==============================================================================

* Sizes are those of phase 1, except the complements. ph2b carries fewer
* gates than ph1b, so its driver is smaller. ph2e has no comparator clock to
* drive and runs ahead of ph1e, so the ph2eb path is stronger to keep its
* edges on those of ph2e.

* set-up gate, held off until ph1 has fallen
XMcore2na  core2   clkb    core2x  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMcore2nb  core2x  ph1off  vss     vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMcore2pa  core2   clkb    vdd     vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMcore2pb  core2   ph1off  vdd     vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* delay chain
XMearly2n  early2  core2   vss     vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.6  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMearly2p  early2  core2   vdd     vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.6  ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XMdelay2n  delay2  early2  vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.8  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMdelay2p  delay2  early2  vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.8  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMlate2n   late2   delay2  vss     vss  sky130_fd_pr__nfet_01v8  w=1.1  l=0.15 ad=0.319  as=0.319  pd=2.78  ps=2.78
XMlate2p   late2   delay2  vdd     vdd  sky130_fd_pr__pfet_01v8  w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58

* phase and complement drivers
XMdrive2n  drive2  late2   vss     vss  sky130_fd_pr__nfet_01v8  w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58
XMdrive2p  drive2  late2   vdd     vdd  sky130_fd_pr__pfet_01v8  w=3.5  l=0.15 ad=1.015  as=1.015  pd=7.58  ps=7.58
XMph2n     ph2     drive2  vss     vss  sky130_fd_pr__nfet_01v8  w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58
XMph2p     ph2     drive2  vdd     vdd  sky130_fd_pr__pfet_01v8  w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMph2bn    ph2b    late2   vss     vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMph2bp    ph2b    late2   vdd     vdd  sky130_fd_pr__pfet_01v8  w=3.2  l=0.15 ad=0.928  as=0.928  pd=6.98  ps=6.98

* early phase and complement
XMgate2na  gate2   early2  gate2x  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMgate2nb  gate2x  late2   vss     vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMgate2pa  gate2   early2  vdd     vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMgate2pb  gate2   late2   vdd     vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMph2en    ph2e    gate2   vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMph2ep    ph2e    gate2   vdd     vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMopen2n   open2   gate2   vss     vss  sky130_fd_pr__nfet_01v8  w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMopen2p   open2   gate2   vdd     vdd  sky130_fd_pr__pfet_01v8  w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58
XMph2ebn   ph2eb   open2   vss     vss  sky130_fd_pr__nfet_01v8  w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58
XMph2ebp   ph2eb   open2   vdd     vdd  sky130_fd_pr__pfet_01v8  w=11   l=0.15 ad=3.19   as=3.19   pd=22.58 ps=22.58

* wire estimates, about 10 um of metal 1 per net
Cwcore2    core2   vss     1f
Cwearly2   early2  vss     1f
Cwdelay2   delay2  vss     1f
Cwlate2    late2   vss     1f
Cwdrive2   drive2  vss     1f
Cwgate2    gate2   vss     1f
Cwopen2    open2   vss     1f

* ==============================================================================
* Phase sensing
* ==============================================================================

* release of phase 2
XMph1offn  ph1off  ph1     vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMph1offp  ph1off  ph1     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* release of phase 1
XMph2offn  ph2off  ph2     vss     vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMph2offp  ph2off  ph2     vdd     vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* comparator clock
* phc rises as ph1e falls, once the second integrator's charge transfer has
* ended, rather than on ph1. The decision then gains the early lead on top of
* the non-overlap gap before ph2 rises.
XMphcn     phc     ph1e    vss     vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMphcp     phc     ph1e    vdd     vdd  sky130_fd_pr__pfet_01v8  w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58   $ comparator tail and reset, 25 fF

* wire estimates, nets that cross between the halves (about 30 um)
Cwclkb     clkb    vss     3f
Cwphc      phc     vss     3f
Cwph1off   ph1off  vss     3f
Cwph2off   ph2off  vss     3f

.ends clockgen
