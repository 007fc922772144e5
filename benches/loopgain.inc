* ------------------------------------------------------------------------------
* loopgain.inc  --  Loop break, bias and analysis of the loop-gain decks
* ------------------------------------------------------------------------------

* ==============================================================================
* Operating point and loop break
* ==============================================================================
* Two ring amplifier halves with the capacitors and on-switches of one
* integrator in its integrating phase, which the including deck adds.
* The loop is broken at each amplifier input, where the network's summing
* node drives Coff and a gate, so a series voltage source injects the
* differential test signal. A very large inductor from each output to its
* first-stage gate sets the operating point that the auto-zero leaves and is
* open above 1 Hz.
Vsup   vdd  0 {vdd}
Vcm    cm_s 0 {vcm}
Rcm    cm_s vcm 50
Vref   ref_s 0 {vrefn}
Rref   ref_s ref 50
Vmode  mode 0 {mode*vdd}
Vmodeb modeb 0 {vdd - mode*vdd}
Vaz    az   0 0
Vazb   azb  0 {vdd}
Ven    en   0 {vdd}
Venb   enb  0 0
Von    on   0 {vdd}
Voff   off  0 0

Xhp    xp gp yp az azb en enb mode modeb vdd 0 ringamp_half
Xhn    xn gn yn az azb en enb mode modeb vdd 0 ringamp_half
Lp     yp gp 1e18
Ln     yn gn 1e18
Vinjp  xp sump dc 0 ac 0.5
Vinjn  xn sumn dc 0 ac 0.5 180

* common-mode capacitors of the cell, through their on-switches, to both outputs
XCcpp  sump cpp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCcpn  sump cpn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCcnp  sumn cnp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCcnn  sumn cnn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XSpp   cpp  yp on off vdd 0 switch_tg wn=0.42 wp=1.26
XSpn   cpn  yn on off vdd 0 switch_tg wn=0.42 wp=1.26
XSnp   cnp  yp on off vdd 0 switch_tg wn=0.42 wp=1.26
XSnn   cnn  yn on off vdd 0 switch_tg wn=0.42 wp=1.26
* the cell's charge-cancelling dummies, off in this phase
XMdpp  yp on yp vdd sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.35 ad=0.18 as=0.18 pd=1.86 ps=1.86
XMdnp  yp on yp vdd sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.35 ad=0.18 as=0.18 pd=1.86 ps=1.86
XMdpn  yn on yn vdd sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.35 ad=0.18 as=0.18 pd=1.86 ps=1.86
XMdnn  yn on yn vdd sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.35 ad=0.18 as=0.18 pd=1.86 ps=1.86

* ==============================================================================
* Analysis
* ==============================================================================
.control
set num_threads=1
op
ac dec 40 1 10g
let loop   = -(v(sump) - v(sumn)) / (v(xp) - v(xn))
let gain   = db(loop)
let phase  = 180/pi*cph(loop)
meas ac gain_low     find gain  at=1
meas ac fcross       when gain=0 fall=1
meas ac phase_cross  find phase at=fcross
let crossover_mhz    = fcross/1e6
let phase_margin_deg = 180 + phase_cross
echo "dc_gain_db = $&gain_low"
echo "crossover_mhz = $&crossover_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc

