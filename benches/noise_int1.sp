* Tahra noise_int1 bench: first integrator's in-band input-referred noise
* ------------------------------------------------------------------------------
* noise_int1.sp  --  First integrator noise estimate from .noise
* ------------------------------------------------------------------------------

.include ../cells/ringamp.spice

* ==============================================================================
* Circuit
* ==============================================================================
* The first integrator as it stands in phase 2: Cs1 on the summing node with
* its bottom plate on the reference, Ci1 in feedback, the common-mode and
* Cs2 loads on the outputs. Only the ring amplifier is noisy: the switches are
* noiseless resistors, so their kT/C is left to its own budget line. A large
* inductor from each output to its gate sets the operating point the
* auto-zero would leave and is open at every frequency of interest.
.param mode = 0
.param tclk = {mode > 0.5 ? 200n : 50n}
.param osr  = {mode > 0.5 ? 256 : 64}
.csparam tclk = {tclk}
.csparam osr  = {osr}

Vsup   vdd 0 {vdd}
Vcm    vcm 0 {vcm}
Vref   ref 0 {vcm} ac 1
Vmode  mode 0 {mode*vdd}
Vmodeb modeb 0 {vdd - mode*vdd}
Vaz    az  0 0
Vazb   azb 0 {vdd}
Ven    en  0 {vdd}
Venb   enb 0 0

* P side
Rbp    ref  botp 550 noisy=0
XCsp   topp botp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
Rtp    topp sump 1k  noisy=0
XCip   sump y1p  sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XCcp   sump vcm  sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
Xhp    sump gp y1p az azb en enb mode modeb vdd 0 ringamp_half
Lp     y1p gp 1e9
XC2p   y1p vcm   sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Cwp    y1p 0 70f

* N side
Rbn    ref  botn 550 noisy=0
XCsn   topn botn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
Rtn    topn sumn 1k  noisy=0
XCin   sumn y1n  sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XCcn   sumn vcm  sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
Xhn    sumn gn y1n az azb en enb mode modeb vdd 0 ringamp_half
Ln     y1n gn 1e9
XC2n   y1n vcm   sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Cwn    y1n 0 70f

.control
op
noise v(sump,sumn) vref dec 20 10 10g
setplot noise1
let s = onoise_spectrum^2
let f = frequency

* Flicker is taken as the 1/f line through the spectrum at 1 kHz (point 40 of
* the sweep), clipped to the spectrum itself; the white part is the rest.
let kflicker = s[40]*1e3
let oneoverf = kflicker/f
let below = oneoverf lt s
let fl = oneoverf*below + s*(1 - below)
let white = s - fl

* correlated double sampling: the auto-zero takes the first-stage noise half a
* clock before the charge transfer ends
let dt = tclk/2
let cds = 4*sin(pi*f*dt)^2
let flick = fl*cds

* trapezoidal integrals over the sweep
let n = length(f)
let df = f[1,n-1] - f[0,n-2]
let wmid = (white[1,n-1] + white[0,n-2])/2
let fmid = (flick[1,n-1] + flick[0,n-2])/2
let white_v2 = mean(wmid*df)*length(df)
let flicker_v2 = mean(fmid*df)*length(df)
let sq = sqrt(s)
wrdata spectrum.txt sq

* per-clock samples spread white over half the clock rate; CDS doubles the
* white part
let tone = 0.101
let inband_white = 2*white_v2/osr
let inband_flicker = flicker_v2/osr
let white_db = 10*log10(tone/inband_white)
let flicker_db = 10*log10(tone/inband_flicker)
let total_db = 10*log10(tone/(inband_white + inband_flicker))
echo "white_v2 = $&white_v2"
echo "flicker_v2 = $&flicker_v2"
echo "white_below_tone_db = $&white_db"
echo "flicker_below_tone_db = $&flicker_db"
echo "amplifier_below_tone_db = $&total_db"
.endc

.end
