* Tahra loopgain_int2 bench: ring amplifier loop gain at the second integrator's load
* ------------------------------------------------------------------------------
* loopgain_int2.sp  --  Loop gain in the second integrator's integrating phase
* ------------------------------------------------------------------------------

.include ../cells/switch_tg.spice
.include ../cells/ringamp.spice

.param mode = 0
.include loopgain.inc

* ==============================================================================
* Integrating load
* ==============================================================================
* phase 1: Cs2 and Cd2 on the summing node, Ci2, CL2, comparator input
XTsp   topp sump on off vdd 0 switch_tg wn=0.42 wp=10
XCsp   topp s2      sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCdp   topp ref     sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCip   sump yp      sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XClp   yp   0       sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
XTsn   topn sumn on off vdd 0 switch_tg wn=0.42 wp=10
XCsn   topn s2      sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCdn   topn ref     sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
XCin   sumn yn      sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCln   yn   0       sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7
Rs2    s2   vcm     1k
XKp    0 yp 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XKn    0 yn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cwsp   sump 0 8f
Cwsn   sumn 0 8f
Cwyp   yp   0 20f
Cwyn   yn   0 20f

.end
