* Tahra loopgain_int1 bench: ring amplifier loop gain at the first integrator's load
* ------------------------------------------------------------------------------
* loopgain_int1.sp  --  Loop gain in the first integrator's integrating phase
* ------------------------------------------------------------------------------

.include ../cells/switch_tg.spice
.include ../cells/ringamp.spice

.param mode = 0
.include loopgain.inc

* ==============================================================================
* Integrating load
* ==============================================================================
* phase 2: Cs1 on the reference, Ci1, Cs2 sampling y1
XTsp   topp sump on off vdd 0 switch_tg wn=0.42 wp=10
XCsp   topp botp    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XMrp   botp on ref  0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCip   sump yp      sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XSyp   yp   s2p on off vdd 0 switch_tg wn=3 wp=9
XC2p   t2p  s2p     sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XTcp   t2p  vcm on off vdd 0 switch_tg wn=0.42 wp=10
XTsn   topn sumn on off vdd 0 switch_tg wn=0.42 wp=10
XCsn   topn botn    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XMrn   botn on ref  0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCin   sumn yn      sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XSyn   yn   s2n on off vdd 0 switch_tg wn=3 wp=9
XC2n   t2n  s2n     sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XTcn   t2n  vcm on off vdd 0 switch_tg wn=0.42 wp=10
Cwsp   sump 0 10f
Cwsn   sumn 0 10f
Cwyp   yp   0 60f
Cwyn   yn   0 60f

.end
