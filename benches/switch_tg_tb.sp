switch_tg_tb -- on-resistance and settling of every integrator switch
* ------------------------------------------------------------------------------
* switch_tg_tb.sp  --  switch on-resistance and settling bench
* ------------------------------------------------------------------------------

.include ../cells/switch_tg.spice
.include ../cells/ringamp.spice
.include ../cells/comparator.spice
.include ../cells/clockgen.spice
.include ../cells/daclatch.spice
.include ../cells/integrator1.spice
.include ../cells/integrator2.spice

* ==============================================================================
* Timing
* ==============================================================================
.param mode   = 0
.param tclk   = {mode > 0.5 ? 200n : 50n}
.param nwarm  = 6
.param nclk   = 26
.param tstop  = {nclk*tclk}
.param u      = 0.25
.include fixture.inc

.csparam period_cs = {tclk}
.csparam nwarm_cs  = {nwarm}
.csparam nlast_cs  = {nclk-2}
.csparam u_cs      = {u}
.csparam vdd_cs    = {vdd}
.csparam tstep_cs  = {tclk/250}
.csparam tstop_cs  = {tstop}

* ==============================================================================
* On-resistance, one gate of each size as instanced in the integrators
* ==============================================================================
* The 1 uA test current gives a drop well inside the linear region, so the
* on-resistance is the drop over the current.
Vdcon    dc_en  0 {vdd}
Vdconb   dc_enb 0 0
Vdcin    dc_a   0 {vcm}
Iinput   dc_input  0 1u
Ivcm     dc_vcm    0 1u
Imid     dc_mid    0 1u
Iy1      dc_y1     0 1u
Xinput   dc_a dc_input dc_en dc_enb VDD 0 switch_tg wn=7    wp=14
Xvcm     dc_a dc_vcm   dc_en dc_enb VDD 0 switch_tg wn=0.42 wp=10
Xmid     dc_a dc_mid   dc_en dc_enb VDD 0 switch_tg wn=3    wp=9
Xy1      dc_a dc_y1    dc_en dc_enb VDD 0 switch_tg wn=1    wp=2

* DAC switches, each at its own reference
Vdcrp    dc_refp 0 {vrefp}
Vdcrn    dc_refn 0 {vrefn}
Idac1p   dc_dac1p 0 1u
Idac1n   dc_dac1n 0 1u
Idac2p   dc_dac2p 0 1u
Idac2n   dc_dac2n 0 1u
XMdac1p  dc_dac1p dc_enb dc_refp VDD sky130_fd_pr__pfet_01v8 w=4.0  l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdac1n  dc_dac1n dc_en  dc_refn 0   sky130_fd_pr__nfet_01v8 w=2.0  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdac2p  dc_dac2p dc_enb dc_refp VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMdac2n  dc_dac2n dc_en  dc_refn 0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ==============================================================================
* Settling in place, whole modulator at a DC input
* ==============================================================================
Vsup   vsup_s 0 {vdd}
Rsup   vsup_s VDD 1

Vinp   inp_s 0 {vcm+0.45*u}
Vinn   inn_s 0 {vcm-0.45*u}
Rinp   inp_s INP 1k
Rinn   inn_s INN 1k

* The modulator is wired here from its blocks, as in tahra.spice, so that the
* replicas below can take their gates from its phases.
Xclk   CLK ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb phc VDD 0 clockgen
Xint1  INP INN VREFP VREFN VCM y1p y1n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
+      sel1p sel1pb sel1n sel1nb MODE VDD 0 integrator1
Xint2  y1p y1n VREFP VREFN VCM y2p y2n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
+      sel2p sel2pb sel2n sel2nb MODE VDD 0 integrator2
Xcmp   y2p y2n phc v vb VDD 0 comparator
Xlat   v vb ph1 ph2 DOUT sel1p sel1pb sel1n sel1nb sel2p sel2pb sel2n sel2nb
+      VDD 0 daclatch

.ic v(y1p)={vcm} v(y1n)={vcm} v(y2p)={vcm} v(y2n)={vcm}
.ic v(v)=0 v(vb)={vdd} v(xlat.q)=0 v(xlat.qb)={vdd}

* ==============================================================================
* Replicas, each switch alone on its own capacitor
* ==============================================================================
* Copies of one side's switches and capacitors, driven by the modulator's own
* phases, with a VCM source through 50 Ohm where the ring amplifier would hold
* the other plate. Each source steps by the largest swing its node sees, in
* the phase before. The replicas add about a third to the load of the early
* phases, so their edges are a little slower than in the modulator.

* input sample on Cs1, 0.9 V steps through the input's 1 kOhm
Vrcm     rep_cm_s   0 {vcm}
Rrcm     rep_cm_s   rep_cm 50
Vrin     rep_in_s   0 PULSE({vrefn} {vrefp} {0.75*tclk} 1n 1n {tclk-1n} {2*tclk})
Rrin     rep_in_s   rep_in 1k
Xrin     rep_in     rep_bot ph1  ph1b  VDD 0 switch_tg wn=7    wp=14
XCrs     rep_top    rep_bot sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
Xrtc     rep_top    rep_cm  ph1e ph1eb VDD 0 switch_tg wn=0.42 wp=10
Crbot    rep_bot    0 25f
Crtop    rep_top    0 10f

* y1 sample on Cs2, 0.6 V steps through 500 Ohm
Vry1     rep_y1_s   0 PULSE({vcm-0.3} {vcm+0.3} {0.25*tclk} 1n 1n {tclk-1n} {2*tclk})
Rry1     rep_y1_s   rep_y1 500
Xrsy     rep_y1     rep_s2  ph2  ph2b  VDD 0 switch_tg wn=1    wp=2
XCrs2    rep_top2   rep_s2  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCrd2    rep_top2   rep_cm  sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
Xrtc2    rep_top2   rep_cm  ph2e ph2eb VDD 0 switch_tg wn=0.42 wp=10
Crs2     rep_s2     0 5f
Crtop2   rep_top2   0 5f

* auto-zero of the summing node on Coff, 50 mV steps
Vrvg     rep_vg_s   0 {vcm+50m}
Rrvg     rep_vg_s   rep_vg 50
Xrvg     rep_vg     rep_sum ph2e ph2eb VDD 0 switch_tg wn=0.42 wp=10
Xrsum    rep_sum    rep_cm  ph1e ph1eb VDD 0 switch_tg wn=0.42 wp=10
XCroff   rep_sum    rep_cm  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
Crsum    rep_sum    0 30f

* ==============================================================================
* Known answers for the measurement
* ==============================================================================
* Levels that change in mid phase, so each is steady at every sampling
* instant. first and last carry their largest value in the first and in the
* last measured clock. level and error stand in for a bottom plate and an
* input error: odd clocks follow a +1 decision with +40 uV, even clocks a -1
* decision with -20 uV.
Vfirst   check_first 0 PWL(0 60u {(nwarm+1)*tclk+tclk/4} 60u {(nwarm+1)*tclk+tclk/4+1n} 10u)
Vlast    check_last  0 PWL(0 10u {(nclk-2)*tclk+tclk/4} 10u {(nclk-2)*tclk+tclk/4+1n} -60u)
Vlevel   check_level 0 PULSE({vcm-0.2} {vcm+0.2} {0.75*tclk} 1n 1n {tclk-1n} {2*tclk})
Verror   check_error 0 PULSE(-20u 40u {1.25*tclk} 1n 1n {tclk-1n} {2*tclk})
Rfirst   check_first 0 1k
Rlast    check_last  0 1k
Rlevel   check_level 0 1k
Rerror   check_error 0 1k

* Sub-100 uV residuals need tight tolerances and a fine time step.
.options reltol=1e-5 vntol=1e-8

.control
set num_threads=1

* ------------------------------------------------------------------------------
* On-resistance
* ------------------------------------------------------------------------------
dc Vdcin 0.45 1.35 0.01
let ron_input = (v(dc_a) - v(dc_input)) / 1u
let ron_vcm   = (v(dc_a) - v(dc_vcm)) / 1u
let ron_mid   = (v(dc_a) - v(dc_mid)) / 1u
let ron_y1    = (v(dc_a) - v(dc_y1)) / 1u
meas dc ron_input_max_ohm max ron_input from=0.45 to=1.35
meas dc ron_vcm_ohm       find ron_vcm at=0.9
meas dc ron_mid_ohm       find ron_mid at=0.9
meas dc ron_mid_swing_ohm max ron_mid from=0.6 to=1.2
meas dc ron_y1_swing_ohm  max ron_y1 from=0.6 to=1.2
print ron_input_max_ohm ron_vcm_ohm ron_mid_ohm ron_mid_swing_ohm ron_y1_swing_ohm

op
let ron_dac1p_ohm = (v(dc_refp) - v(dc_dac1p)) / 1u
let ron_dac1n_ohm = (v(dc_refn) - v(dc_dac1n)) / 1u
let ron_dac2p_ohm = (v(dc_refp) - v(dc_dac2p)) / 1u
let ron_dac2n_ohm = (v(dc_refn) - v(dc_dac2n)) / 1u
print ron_dac1p_ohm ron_dac1n_ohm ron_dac2p_ohm ron_dac2n_ohm

* ------------------------------------------------------------------------------
* Residuals at the sampling instants
* ------------------------------------------------------------------------------
* Each residual is read 0.1 ns before its phase falls through 90 % of the
* supply. The kick of the edge itself through the gate overlap belongs to
* charge injection, not to settling. ph1e ends the input sample on Cs1, the
* first amplifier's auto-zero and the second integrator's charge transfer.
* ph2e ends the first integrator's charge transfer and the samples on Cs2 and
* Cd2.
save v(ph1e) v(ph2e) v(inp_s) v(inn_s) v(cm_s) v(refp_s) v(refn_s)
save v(y1p) v(y1n)
save v(xint1.botp) v(xint1.topp) v(xint1.sump)
save v(xint1.botn) v(xint1.topn) v(xint1.sumn)
save v(xint2.s2p) v(xint2.topp) v(xint2.sump) v(xint2.d2p)
save v(xint2.s2n) v(xint2.topn) v(xint2.sumn) v(xint2.d2n)
save v(check_first) v(check_last) v(check_level) v(check_error)
save v(rep_cm) v(rep_in_s) v(rep_y1_s) v(rep_vg_s) v(rep_bot) v(rep_top) v(rep_s2) v(rep_top2) v(rep_sum)
tran $&tstep_cs $&tstop_cs

* Differential residuals, P side less N side. The common part lands on the
* VCM node, shared by every switch through one 50 Ohm source, and the
* common-mode feedback takes it out.
let cm      = v(cm_s)
let refs    = v(refp_s) - v(refn_s)
let input   = v(xint1.botp) - v(xint1.topp) - v(xint1.botn) + v(xint1.topn) - v(inp_s) + v(inn_s)
let level   = v(xint1.botp) - v(xint1.botn)
let dac1    = abs(level) - refs
let top1    = v(xint1.topp) - v(xint1.sump) - v(xint1.topn) + v(xint1.sumn)
let zero1   = v(xint1.sump) - v(xint1.sumn)
let sample2 = v(xint2.s2p) - v(y1p) - v(xint2.s2n) + v(y1n)
let top2    = v(xint2.topp) - v(xint2.topn)
let dac2c   = v(xint2.d2p) - v(xint2.d2n)
let zero2   = v(xint2.sump) - v(xint2.sumn)
let join2   = v(xint2.s2p) - v(xint2.s2n)
let sum2    = v(xint2.topp) - v(xint2.sump) - v(xint2.topn) + v(xint2.sumn)
let dac2    = abs(v(xint2.d2p) - v(xint2.d2n)) - refs

* Replica residuals, against the settled value of each
let rep_input  = v(rep_bot) - v(rep_top) - v(rep_in_s) + v(rep_cm)
let rep_sample = v(rep_s2) - v(rep_y1_s)
let rep_top    = v(rep_top2) - v(rep_cm)
let rep_zero   = v(rep_sum) - v(rep_cm)

let first   = v(check_first)
let last    = v(check_last)
let clevel  = v(check_level) - cm
let cerror  = v(check_error)

let v90     = 0.9 * vdd_cs
let nmeas   = nlast_cs - nwarm_cs + 1
let sum_pos = 0
let sum_neg = 0
let n_pos   = 0
let n_neg   = 0
let csum_pos = 0
let csum_neg = 0
let cn_pos   = 0
let cn_neg   = 0
foreach name input dac1 top1 zero1 sample2 top2 dac2c zero2 join2 sum2 dac2 rep_input rep_sample rep_top rep_zero first last
  let worst_$name = 0
end

let k = nwarm_cs
while k <= nlast_cs
  let t_from = k * period_cs

  * instants, with presets that void the clock if a measure fails
  let t1 = -1
  let t2 = -1
  let t0 = -1
  meas tran t1 when v(ph1e)=$&v90 fall=1 td=$&t_from
  let t_after  = t1
  let t_before = t1 - period_cs
  meas tran t2 when v(ph2e)=$&v90 fall=1 td=$&t_after
  meas tran t0 when v(ph2e)=$&v90 fall=1 td=$&t_before
  if (t1 < t_from) | (t2 < t1) | (t0 > t1) | (t0 < t_before)
    echo "switch_tg_tb: no sampling instant in clock $&k"
    quit 1
  end
  let t0 = t0 - 0.1n
  let t1 = t1 - 0.1n
  let t2 = t2 - 0.1n

  foreach name input zero1 join2 sum2 dac2 rep_input rep_zero first
    meas tran r find $name at=$&t1
    let worst_$name = max(worst_$name, abs(r))
  end
  foreach name dac1 top1 sample2 top2 dac2c zero2 rep_sample rep_top last
    meas tran r find $name at=$&t2
    let worst_$name = max(worst_$name, abs(r))
  end

  * input error against the decision that set the plate before it
  meas tran e find input at=$&t1
  meas tran d find level at=$&t0
  if d > 0
    let sum_pos = sum_pos + e
    let n_pos = n_pos + 1
  else
    let sum_neg = sum_neg + e
    let n_neg = n_neg + 1
  end
  meas tran e find cerror at=$&t1
  meas tran d find clevel at=$&t0
  if d > 0
    let csum_pos = csum_pos + e
    let cn_pos = cn_pos + 1
  else
    let csum_neg = csum_neg + e
    let cn_neg = cn_neg + 1
  end

  let k = k + 1
end

* DC estimate: the loop takes (1 + u)/2 of its decisions at +1, so an error
* that only follows the last decision, as linear settling does, cancels.
if (n_pos < 2) | (n_neg < 2) | (cn_pos < 2) | (cn_neg < 2)
  echo "switch_tg_tb: both decisions are needed, got $&n_pos and $&n_neg"
  quit 1
end
let input_dc_pct = 100 * ((1 + u_cs) * sum_pos / n_pos + (1 - u_cs) * sum_neg / n_neg) / 2 / 0.9
let check_dc_pct = 100 * ((1 + u_cs) * csum_pos / cn_pos + (1 - u_cs) * csum_neg / cn_neg) / 2 / 0.9

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let input_uv   = 1e6 * worst_input
let dac1_uv    = 1e6 * worst_dac1
let top1_uv    = 1e6 * worst_top1
let zero1_uv   = 1e6 * worst_zero1
let sample2_uv = 1e6 * worst_sample2
let top2_uv    = 1e6 * worst_top2
let dac2c_uv   = 1e6 * worst_dac2c
let zero2_uv   = 1e6 * worst_zero2
let join2_uv   = 1e6 * worst_join2
let sum2_uv    = 1e6 * worst_sum2
let dac2_uv    = 1e6 * worst_dac2
let rep_input_uv  = 1e6 * worst_rep_input
let rep_sample_uv = 1e6 * worst_rep_sample
let rep_top_uv    = 1e6 * worst_rep_top
let rep_zero_uv   = 1e6 * worst_rep_zero

* Known answers: 60 uV either way round, and 17.5 uV or 0.00194 %FS at
* u = +0.25 from the two decision groups.
let check_first_uv = 1e6 * worst_first
let check_last_uv  = 1e6 * worst_last
let check_errors   = 0
if abs(check_first_uv - 60) > 0.5
  let check_errors = check_errors + 1
end
if abs(check_last_uv - 60) > 0.5
  let check_errors = check_errors + 1
end
if abs(check_dc_pct / (100 * ((1 + u_cs) * 40u - (1 - u_cs) * 20u) / 2 / 0.9) - 1) > 0.01
  let check_errors = check_errors + 1
end

print input_uv input_dc_pct dac1_uv top1_uv zero1_uv
print sample2_uv top2_uv dac2c_uv zero2_uv join2_uv sum2_uv dac2_uv
print rep_input_uv rep_sample_uv rep_top_uv rep_zero_uv
print check_first_uv check_last_uv check_dc_pct check_errors
.endc

.end
