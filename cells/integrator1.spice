* ------------------------------------------------------------------------------
* integrator1.spice  --  First integrator, bottom-plate sampled input and DAC
* ------------------------------------------------------------------------------
* Cs1 takes the input in phase 1 and the DAC reference in phase 2; the ring
* amplifier auto-zeroes in phase 1 and integrates in phase 2. Each side's
* output follows its own input: y1p rises with INP. The top plate of Cs1 has
* its own switches on the early phases, so the bottom-plate switches always
* open on a floating top plate.

.subckt integrator1 inp inn vrefp vrefn vcm y1p y1n ph1 ph1b ph1e ph1eb ph2 ph2b
+ ph2e ph2eb sel1p sel1pb sel1n sel1nb mode vdd vss

* P side
Xinp   inp  botp ph1  ph1b  vdd vss switch_tg wn=4.0 wp=8.0                 $ 1 kOhm at worst from 0.45 to 1.35 V at tt
XCsp   topp botp      sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66           $ Cs1 0.5 pF, k1 = 0.25
Xtcp   topp vcm  ph1e ph1eb vdd vss switch_tg wn=2.0 wp=4.0                 $ 1.2 kOhm at 0.9 V at tt
Xtsp   topp sump ph2e ph2eb vdd vss switch_tg wn=2.0 wp=4.0                 $ ends the charge transfer
XMrpp  botp sel1pb vrefp vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ about 500 Ohm at tt, settles 0.5 pF in 5 ns
XMrnp  botp sel1n  vrefn vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsump  sump vcm  ph1e ph1eb vdd vss switch_tg wn=2.0 wp=4.0                 $ virtual ground at VCM for the auto-zero
XCip   sump y1p       sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47           $ Ci1 2.0 pF

* N side
Xinn   inn  botn ph1  ph1b  vdd vss switch_tg wn=4.0 wp=8.0
XCsn   topn botn      sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
Xtcn   topn vcm  ph1e ph1eb vdd vss switch_tg wn=2.0 wp=4.0
Xtsn   topn sumn ph2e ph2eb vdd vss switch_tg wn=2.0 wp=4.0
XMrpn  botn sel1nb vrefp vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrnn  botn sel1p  vrefn vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsumn  sumn vcm  ph1e ph1eb vdd vss switch_tg wn=2.0 wp=4.0
XCin   sumn y1n       sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* ring amplifier
* The summing node of the P side goes to the inverting input, so that Ci1
* closes the loop from inn to outp. The cell's 100 fF Ccm removes about 9 %
* of the output common-mode error per clock here.
Xamp   sumn sump y1p y1n vcm ph1e ph1eb ph2 ph2b mode vdd vss ringamp

* wire and bottom-plate estimates
Cwbp   botp vss 25f
Cwbn   botn vss 25f
Cwtp   topp vss 10f
Cwtn   topn vss 10f
Cwsp   sump vss 10f
Cwsn   sumn vss 10f
Cwyp   y1p  vss 60f
Cwyn   y1n  vss 60f

.ends integrator1
