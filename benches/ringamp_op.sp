* Tahra ringamp_op bench: third-stage idle current and input-referred dead zone
* ------------------------------------------------------------------------------
* ringamp_op.sp  --  Ring amplifier idle current and dead zone
* ------------------------------------------------------------------------------

.include ../cells/ringamp.spice

* ==============================================================================
* Sequence
* ==============================================================================
* The amplifier auto-zeroes with both inputs at VCM, is enabled, and then each
* summing node is swept slowly through 50 mV while the outputs are held at VCM.
* The third-stage currents of each half are read along the sweep.
.param mode  = 0
.param taz   = 100n
.param ten   = 102n
.param tsw   = 300n
.param tramp = 1200n
.param tstop = {tsw + tramp}
.param sweep = 50m
.csparam vhalf = {vdd/2}

Vsup   vsup_s 0 {vdd}
Rsup   vsup_s vdd 1
Vcm    cm_s 0 {vcm}
Rcm    cm_s vcm 50
Vmode  mode_s 0 {mode*vdd}
Rmode  mode_s mode 50

Vaz    az_s  0 PWL(0 {vdd} {taz} {vdd} {taz+0.2n} 0)
Vazb   azb_s 0 PWL(0 0 {taz} 0 {taz+0.2n} {vdd})
Ven    en_s  0 PWL(0 0 {ten} 0 {ten+0.2n} {vdd})
Venb   enb_s 0 PWL(0 {vdd} {ten} {vdd} {ten+0.2n} 0)
Raz    az_s  az  50
Razb   azb_s azb 50
Ren    en_s  en  50
Renb   enb_s enb 50

* summing nodes: VCM through the auto-zero, then opposite sweeps
Vinn   inn 0 PWL(0 {vcm} {tsw} {vcm-sweep/2} {tstop} {vcm+sweep/2})
Vinp   inp 0 PWL(0 {vcm} {tsw} {vcm-sweep/2} {tstop} {vcm+sweep/2})
Voutp  outp 0 {vcm}
Voutn  outn 0 {vcm}

Xdut   inp inn outp outn vcm az azb en enb mode vdd 0 ringamp

.tran 0.2n {tstop}

.control
save v(inn) v(inp) @m.xdut.xhalfp.xm3n.msky130_fd_pr__nfet_01v8[id] @m.xdut.xhalfp.xm3p.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xhalfn.xm3n.msky130_fd_pr__nfet_01v8[id] @m.xdut.xhalfn.xm3p.msky130_fd_pr__pfet_01v8_lvt[id]
run
let tsw = 300n
let inp_n = abs(@m.xdut.xhalfp.xm3n.msky130_fd_pr__nfet_01v8[id])
let inp_p = abs(@m.xdut.xhalfp.xm3p.msky130_fd_pr__pfet_01v8_lvt[id])
let inn_n = abs(@m.xdut.xhalfn.xm3n.msky130_fd_pr__nfet_01v8[id])
let inn_p = abs(@m.xdut.xhalfn.xm3p.msky130_fd_pr__pfet_01v8_lvt[id])
let dp = inp_n - inp_p
let dn = inn_n - inn_p

* half on inn, which drives outp
meas tran tbalp when dp=0 from=$&tsw
meas tran idle_p find inp_n at=$&tbalp
let lim_p = 10*idle_p
meas tran tlop when inp_p=$&lim_p from=$&tsw
meas tran thip when inp_n=$&lim_p from=$&tsw
meas tran xlop find v(inn) at=$&tlop
meas tran xhip find v(inn) at=$&thip

* half on inp, which drives outn
meas tran tbaln when dn=0 from=$&tsw
meas tran idle_n find inn_n at=$&tbaln
let lim_n = 10*idle_n
meas tran tlon when inn_p=$&lim_n from=$&tsw
meas tran thin when inn_n=$&lim_n from=$&tsw
meas tran xlon find v(inp) at=$&tlon
meas tran xhin find v(inp) at=$&thin

let idle_p_ua = idle_p*1e6
let idle_n_ua = idle_n*1e6
let dz_p_mv = abs(xhip - xlop)*1e3
let dz_n_mv = abs(xhin - xlon)*1e3
echo "idle_p_ua = $&idle_p_ua"
echo "idle_n_ua = $&idle_n_ua"
echo "dz_p_mv = $&dz_p_mv"
echo "dz_n_mv = $&dz_n_mv"
.endc

.end
