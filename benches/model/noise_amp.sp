* Tahra loop model: ring amplifier noise of both integrators
* ------------------------------------------------------------------------------
* noise_amp.sp  --  Integrator amplifier noise estimate from .noise
* ------------------------------------------------------------------------------

.include @HEADER@
.include @RINGAMP@

* The script's mode, over the header's own.
.param mode = @MODE@

* The extracted ring amplifier keeps its offset-storage gates inside, where
* no source can set the operating point that the auto-zero leaves. Both
* halves are therefore the schematic half of cells/ringamp.spice, and every
* figure of this deck is an estimate.

* KLU cannot run .noise, so the sparse solver is put back.
.options sparse

* ==============================================================================
* Supplies and phases
* ==============================================================================
Vsup   vdd   0 {vdd}
Vcm    vcm   0 {vcm}
Vref   ref   0 {vcm} ac 1
Vmode  mode  0 {mode*vdd}
Vmodeb modeb 0 {vdd - mode*vdd}
Vaz    az    0 0
Vazb   azb   0 {vdd}
Ven    en    0 {vdd}
Venb   enb   0 0

* ==============================================================================
* First integrator in phase 2, one circuit per side
* ==============================================================================
* Switches are noiseless resistors, so that their kT/C stays in its own
* figure. A large inductor from each output to its gate sets the operating
* point the auto-zero would leave; at 1e15 H its resonance with Coff lies far
* below the sweep, where 1e9 H put a peak near 5 Hz.
* The common-mode plates see both outputs, so for differential charge they
* are one capacitor of 2 Ccm to VCM. The summing nodes hold their charge on
* capacitors alone, so 1 TOhm gives them a DC level.
.subckt int1_half ref vcm y sum az azb en enb mode modeb vdd
Rb     ref  bot  550  noisy=0
XCs    top  bot  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
Rt     top  sum  1k   noisy=0
XCi    sum  y    sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XCcm   sum  vcm  sky130_fd_pr__cap_mim_m3_1 w=9.85  l=9.85
Rdc    sum  vcm  1e12 noisy=0
Xamp   sum  g    y az azb en enb mode modeb vdd 0 ringamp_half
Lg     y    g    1e15
XCs2   y    vcm  sky130_fd_pr__cap_mim_m3_1 w=6.92  l=6.92
Cwb    bot  0    25f
Cwt    top  0    10f
Cws    sum  0    10f
Cwy    y    0    60f
.ends int1_half

X1p    ref vcm y1p sum1p az azb en enb mode modeb vdd int1_half
X1n    ref vcm y1n sum1n az azb en enb mode modeb vdd int1_half

* ==============================================================================
* Second integrator in phase 1, one circuit per side
* ==============================================================================
* The bottom plates of Cs2 are joined, which for a differential charge is
* half the switch to a virtual mid point.
.subckt int2_half ref vcm y sum az azb en enb mode modeb vdd
Rs     vcm  s2   750  noisy=0
XCs    top  s2   sky130_fd_pr__cap_mim_m3_1 w=6.92  l=6.92
Rd     ref  d2   5k   noisy=0
XCd    top  d2   sky130_fd_pr__cap_mim_m3_1 w=3.39  l=3.39
Rt     top  sum  1k   noisy=0
XCi    sum  y    sky130_fd_pr__cap_mim_m3_1 w=9.85  l=9.85
XCcm   sum  vcm  sky130_fd_pr__cap_mim_m3_1 w=9.85  l=9.85
Rdc    sum  vcm  1e12 noisy=0
XCl    y    0    sky130_fd_pr__cap_mim_m3_1 w=24.7  l=24.7
Xamp   sum  g    y az azb en enb mode modeb vdd 0 ringamp_half
Lg     y    g    1e15
Cws2   s2   0    5f
Cwd2   d2   0    3f
Cwt    top  0    5f
Cws    sum  0    8f
Cwy    y    0    20f
Ccmp   y    0    15f   $ comparator input pair, estimate
.ends int2_half

X2p    ref vcm y2p sum2p az azb en enb mode modeb vdd int2_half
X2n    ref vcm y2n sum2n az azb en enb mode modeb vdd int2_half

* ==============================================================================
* Outputs: the differential step that the next phase holds
* ==============================================================================
* As the summing node is reset to VCM, the floating output moves with it by
* Ci over the output's own capacitance, so the held step is y - hold*sum.
* Ci1 against 70 fF of wiring holds nearly the voltage across Ci1, and Ci2
* against CL2 holds nearly y2 itself. The noise_int1 bench reads the summing
* nodes instead, which leaves out the charge that Cs1 and the common-mode
* plates take from them: at tt in fast mode the held step reads 1.5 times
* its input-referred figure.
.param hold1 = {2.0p/(2.0p + 70f)}
.param hold2 = {200f/(200f + 1.2p + 35f)}
E1pa   h1pa 0    y1p   0 1
E1p    h1p  h1pa sum1p 0 {-hold1}
E1na   h1na 0    y1n   0 1
E1n    h1n  h1na sum1n 0 {-hold1}
E2pa   h2pa 0    y2p   0 1
E2p    h2p  h2pa sum2p 0 {-hold2}
E2na   h2na 0    y2n   0 1
E2n    h2n  h2na sum2n 0 {-hold2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
noise v(h1p,h1n) vref dec 20 10 10g
setplot noise1
wrdata noise_amp1.txt onoise_spectrum
noise v(h2p,h2n) vref dec 20 10 10g
setplot noise3
wrdata noise_amp2.txt onoise_spectrum
.endc

.end
