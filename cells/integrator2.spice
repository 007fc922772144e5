* ------------------------------------------------------------------------------
* integrator2.spice  --  Second integrator with its own DAC capacitor
* ------------------------------------------------------------------------------
* Cs2 samples y1 in phase 2, while the first integrator settles, and Cd2 takes
* the DAC reference in phase 1, when this integrator integrates. The ring
* amplifier stays enabled until phase 2 rises, through the comparator's
* decision. The shared top plate of Cs2 and Cd2 leaves the summing node on
* ph1e, before the bottom plates switch and the comparator decides.

.subckt integrator2 y1p y1n vrefp vrefn vcm y2p y2n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
+ sel2p sel2pb sel2n sel2nb mode vdd vss

* P side
Xsyp   y1p  s2p  ph2  ph2b  vdd vss switch_tg wn=1    wp=2                 $ kept small, its charge lands on y1 as ph2 falls
XCsp   topp s2p       sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92             $ Cs2 100 fF, k2 = 0.5
Xsdp   d2p  vcm  ph2  ph2b  vdd vss switch_tg wn=3    wp=9
XMrpp  d2p  sel2pb vrefp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMrnp  d2p  sel2n  vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCdp   topp d2p       sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39             $ Cd2 25 fF, k2 a2 = 0.125
Xtcp   topp vcm  ph2e ph2eb vdd vss switch_tg wn=0.42 wp=2                 $ small, its charge reaches y1 through Cs2 as Cs2 samples
Xtsp   topp sump ph1e ph1eb vdd vss switch_tg wn=0.42 wp=10                $ ends the charge transfer
Xsump  sump vcm  ph2e ph2eb vdd vss switch_tg wn=0.42 wp=10                $ virtual ground at VCM for the auto-zero
XCip   sump y2p       sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85             $ Ci2 200 fF
XClp   y2p  vss       sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7             $ CL2 1.2 pF, damps the second loop against the drawn amplifier

* N side
Xsyn   y1n  s2n  ph2  ph2b  vdd vss switch_tg wn=1    wp=2
XCsn   topn s2n       sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xsdn   d2n  vcm  ph2  ph2b  vdd vss switch_tg wn=3    wp=9
XMrpn  d2n  sel2nb vrefp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMrnn  d2n  sel2p  vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCdn   topn d2n       sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
Xtcn   topn vcm  ph2e ph2eb vdd vss switch_tg wn=0.42 wp=2
Xtsn   topn sumn ph1e ph1eb vdd vss switch_tg wn=0.42 wp=10
Xsumn  sumn vcm  ph2e ph2eb vdd vss switch_tg wn=0.42 wp=10
XCin   sumn y2n       sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCln   y2n  vss       sky130_fd_pr__cap_mim_m3_1 w=24.7 l=24.7

* bottom plates of Cs2 joined in phase 1
* Joining them, rather than taking each to VCM, passes the differential charge
* and keeps the first integrator's common mode out of this one.
Xscm   s2p  s2n  ph1  ph1b  vdd vss switch_tg wn=2    wp=4                 $ small, its channel charge is drawn through Cs2 from Ci2

* ring amplifier
* Enabled from the fall of phase 2 to its next rise, auto-zeroed on ph2e.
* Against Ci2 the cell's 100 fF Ccm halves the output common-mode error
* every clock.
Xamp   sumn sump y2p y2n vcm ph2e ph2eb ph2b ph2 mode vdd vss ringamp

* wire and bottom-plate estimates
Cws2p  s2p  vss 5f
Cws2n  s2n  vss 5f
Cwd2p  d2p  vss 3f
Cwd2n  d2n  vss 3f
Cwtp   topp vss 5f
Cwtn   topn vss 5f
Cwsp   sump vss 8f
Cwsn   sumn vss 8f
Cwyp   y2p  vss 20f
Cwyn   y2n  vss 20f

.ends integrator2
