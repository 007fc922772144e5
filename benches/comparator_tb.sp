comparator_tb -- decision time, decision before ph2, sign check, kickback and power
* ------------------------------------------------------------------------------
* comparator_tb.sp  --  comparator decision and power bench
* ------------------------------------------------------------------------------

.include ../cells/switch_tg.spice
.include ../cells/ringamp.spice
.include ../cells/comparator.spice
.include ../cells/clockgen.spice
.include ../cells/daclatch.spice
.include ../cells/integrator1.spice
.include ../cells/integrator2.spice

* ==============================================================================
* Timing and inputs
* ==============================================================================
.param mode   = 0
.param tclk   = {mode > 0.5 ? 200n : 50n}
.param ncycle = 9
.param tstop  = {ncycle*tclk}
.param vin    = 1m
.param vsmall = 30u
.include fixture.inc

.csparam vdd_cs    = {vdd}
.csparam period_cs = {tclk}
.csparam vsmall_cs = {vsmall}
.csparam tstop_cs  = {tstop}
.csparam tsmall_cs = {5*tclk}

* ==============================================================================
* Supplies
* ==============================================================================
* The comparator has its own supply, so that power_uw holds nothing of the
* clock generator or the loads.
Vcomp    vsup_c  0       {vdd}
Rcomp    vsup_c  vdd_c   1
Vsup     vsup_s  0       {vdd}
Rsup     vsup_s  VDD     1

* ==============================================================================
* Clocks from the clock generator, with the modulator as its load
* ==============================================================================
Xclk   CLK ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb phc VDD 0 clockgen

Vinp     inp_s 0 {vcm}
Vinn     inn_s 0 {vcm}
Rinp     inp_s INP 1k
Rinn     inn_s INN 1k
Xint1  INP INN VREFP VREFN VCM y1p y1n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
+      sel1p sel1pb sel1n sel1nb MODE VDD 0 integrator1
Xint2  y1p y1n VREFP VREFN VCM y2p y2n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
+      sel2p sel2pb sel2n sel2nb MODE VDD 0 integrator2

* ==============================================================================
* Comparator inputs: sign pattern + - + - + + - - through 1 kOhm and 0.5 pF
* ==============================================================================
* The differential input changes 5 ns into each phase 1, while the comparator
* is in reset. The second run keeps the sign alternating, so that every
* decision flips the outputs, at vsmall.
.param sign0 = 1
.param sign1 = -1
.param sign2 = 1
.param sign3 = -1
.param sign4 = 1
.param sign5 = 1
.param sign6 = -1
.param sign7 = -1
Vcmpp    cmp_p 0 pwl(0 {vcm+sign0*vin/2}
+ {1*tclk+5n} {vcm+sign0*vin/2} {1*tclk+6n} {vcm+sign1*vin/2}
+ {2*tclk+5n} {vcm+sign1*vin/2} {2*tclk+6n} {vcm+sign2*vin/2}
+ {3*tclk+5n} {vcm+sign2*vin/2} {3*tclk+6n} {vcm+sign3*vin/2}
+ {4*tclk+5n} {vcm+sign3*vin/2} {4*tclk+6n} {vcm+sign4*vin/2}
+ {5*tclk+5n} {vcm+sign4*vin/2} {5*tclk+6n} {vcm+sign5*vin/2}
+ {6*tclk+5n} {vcm+sign5*vin/2} {6*tclk+6n} {vcm+sign6*vin/2}
+ {7*tclk+5n} {vcm+sign6*vin/2} {7*tclk+6n} {vcm+sign7*vin/2})
Vcmpn    cmp_n 0 pwl(0 {vcm-sign0*vin/2}
+ {1*tclk+5n} {vcm-sign0*vin/2} {1*tclk+6n} {vcm-sign1*vin/2}
+ {2*tclk+5n} {vcm-sign1*vin/2} {2*tclk+6n} {vcm-sign2*vin/2}
+ {3*tclk+5n} {vcm-sign2*vin/2} {3*tclk+6n} {vcm-sign3*vin/2}
+ {4*tclk+5n} {vcm-sign3*vin/2} {4*tclk+6n} {vcm-sign4*vin/2}
+ {5*tclk+5n} {vcm-sign4*vin/2} {5*tclk+6n} {vcm-sign5*vin/2}
+ {6*tclk+5n} {vcm-sign5*vin/2} {6*tclk+6n} {vcm-sign6*vin/2}
+ {7*tclk+5n} {vcm-sign6*vin/2} {7*tclk+6n} {vcm-sign7*vin/2})
Rsp      cmp_p   cin_p   1k
Rsn      cmp_n   cin_n   1k
Csp      cin_p   0       0.5p
Csn      cin_n   0       0.5p

* ==============================================================================
* Device under test and its load
* ==============================================================================
Xdut     cin_p cin_n phc outp outn vdd_c 0 comparator
Xlat     outp outn ph1 ph2 DOUT sel1p sel1pb sel1n sel1nb sel2p sel2pb sel2n sel2nb
+        VDD 0 daclatch

* ==============================================================================
* Known answers for the decision check
* ==============================================================================
* A clock at 20 ns and a switch edge at 21 ns into cycles 1 to 4, with outputs
* that flip 20.5, 21.2, 20.7 and 20.4 ns in. The second decision is late by
* 0.27 ns and the others leave 0.43, 0.23 and 0.53 ns.
Vchkclk  check_clock 0 PULSE(0 {vdd} {tclk+20n} 0.1n 0.1n 10n {tclk})
Vchkcls  check_close 0 PULSE(0 {vdd} {tclk+21n} 0.1n 0.1n 10n {tclk})
Vchkp    check_p 0 PWL(0 {vdd} {tclk+20.5n} {vdd} {tclk+20.6n} 0 {2*tclk+21.2n} 0 {2*tclk+21.3n} {vdd}
+                  {3*tclk+20.7n} {vdd} {3*tclk+20.8n} 0 {4*tclk+20.4n} 0 {4*tclk+20.5n} {vdd})
Vchkn    check_n 0 PWL(0 0 {tclk+20.5n} 0 {tclk+20.6n} {vdd} {2*tclk+21.2n} {vdd} {2*tclk+21.3n} 0
+                  {3*tclk+20.7n} 0 {3*tclk+20.8n} {vdd} {4*tclk+20.4n} {vdd} {4*tclk+20.5n} 0)
Rchkclk  check_clock 0 1k
Rchkcls  check_close 0 1k
Rchkp    check_p 0 1k
Rchkn    check_n 0 1k

.ic v(outp)=0 v(outn)={vdd} v(xlat.q)=0 v(xlat.qb)={vdd}
.ic v(y1p)={vcm} v(y1n)={vcm} v(y2p)={vcm} v(y2n)={vcm}

.control
set num_threads=1
save v(phc) v(ph1e) v(ph2) v(cin_p) v(cin_n) v(outp) v(outn) i(vcomp)
save v(check_clock) v(check_close) v(check_p) v(check_n)
tran 9p $&tstop_cs

let half   = vdd_cs / 2
let v10    = 0.1 * vdd_cs
let v90    = 0.9 * vdd_cs
let vsw    = 0.3
let vdiff  = v(outp) - v(outn)
let vindif = v(cin_p) - v(cin_n)
let vincm  = (v(cin_p) + v(cin_n)) / 2
compose pattern values 1 (-1) 1 (-1) 1 1 (-1) (-1)

* ------------------------------------------------------------------------------
* Decision time at 1 mV, later output, cycle 2 (+) and cycle 3 (-)
* ------------------------------------------------------------------------------
let t2 = 2 * period_cs
let t3 = 3 * period_cs
meas tran tp_p trig v(phc) val=$&half rise=1 td=$&t2 targ v(outp) val=$&half rise=1 td=$&t2
meas tran tp_n trig v(phc) val=$&half rise=1 td=$&t2 targ v(outn) val=$&half fall=1 td=$&t2
meas tran tn_p trig v(phc) val=$&half rise=1 td=$&t3 targ v(outp) val=$&half fall=1 td=$&t3
meas tran tn_n trig v(phc) val=$&half rise=1 td=$&t3 targ v(outn) val=$&half rise=1 td=$&t3
let decision_pos = 1e9 * max(tp_p, tp_n)
let decision_neg = 1e9 * max(tn_p, tn_n)
let decision     = max(decision_pos, decision_neg)

meas tran clk_rise trig v(phc) val=$&v10 rise=1 td=$&t2 targ v(phc) val=$&v90 rise=1 td=$&t2
let clk_rise_ns = 1e9 * clk_rise

* ------------------------------------------------------------------------------
* Sign check, late in phase 2 and late in the following phase 1
* ------------------------------------------------------------------------------
let errors = 0
foreach k 0 1 2 3 4 5 6 7
  let t_eval  = $k * period_cs + 0.9 * period_cs
  let t_hold  = $k * period_cs + 1.4 * period_cs
  meas tran d_eval find vdiff at=$&t_eval
  meas tran d_hold find vdiff at=$&t_hold
  if (pattern[$k] * d_eval < 0.8 * vdd_cs)
    let errors = errors + 1
  end
  if (pattern[$k] * d_hold < 0.8 * vdd_cs)
    let errors = errors + 1
  end
end

* ------------------------------------------------------------------------------
* Kickback, input disturbance in the 2 ns after phc rises
* ------------------------------------------------------------------------------
meas tran t_kick when v(phc)=$&half rise=1 td=$&t2
let t_kick_end = t_kick + 2n
meas tran vin_before find vindif at=$&t_kick
meas tran vin_max max vindif from=$&t_kick to=$&t_kick_end
meas tran vin_min min vindif from=$&t_kick to=$&t_kick_end
let kickback = 1e3 * max(abs(vin_max - vin_before), abs(vin_min - vin_before))
meas tran cm_before find vincm at=$&t_kick
meas tran cm_max max vincm from=$&t_kick to=$&t_kick_end
meas tran cm_min min vincm from=$&t_kick to=$&t_kick_end
let kickback_cm = 1e3 * max(abs(cm_max - cm_before), abs(cm_min - cm_before))

* ------------------------------------------------------------------------------
* Power over cycles 1 to 7
* ------------------------------------------------------------------------------
let t_from = period_cs
let t_to   = 8 * period_cs
meas tran i_avg avg i(vcomp) from=$&t_from to=$&t_to
let power = -1e6 * i_avg * vdd_cs

echo "decision_pos_ns = $&decision_pos"
echo "decision_neg_ns = $&decision_neg"
echo "decision_ns = $&decision"
echo "clk_rise_ns = $&clk_rise_ns"
echo "wrong_decisions = $&errors"
echo "kickback_mv = $&kickback"
echo "kickback_cm_mv = $&kickback_cm"
echo "power_uw = $&power"

* ------------------------------------------------------------------------------
* Small input: decision settled before ph2 closes its switches
* ------------------------------------------------------------------------------
* Settled means the comparator's outputs past 10 and 90 % of the supply, the
* right way round, at the instant ph2 rises through the switch threshold.
* The slack runs from the later output crossing to that instant. A decision
* not made within its cycle counts from the end of the cycle, which gives a
* slack of about minus half a period.
alterparam sign5 = -1
alterparam sign6 = 1
alterparam vin = $&vsmall_cs
reset
tran 9p $&tsmall_cs

let half  = vdd_cs / 2
let v10   = 0.1 * vdd_cs
let v90   = 0.9 * vdd_cs
let vsw   = 0.3
compose pattern values 1 (-1) 1 (-1) 1

* The first pass reads the known answers, the second the comparator.
foreach pass 0 1
  if $pass = 0
    let clock = v(check_clock)
    let close = v(check_close)
    let pside = v(check_p)
    let nside = v(check_n)
  else
    let clock = v(phc)
    let close = v(ph2)
    let pside = v(outp)
    let nside = v(outn)
  end
  let late  = 0
  let slack = period_cs
  foreach k 1 2 3 4
    let t_cycle = $k * period_cs
    let t_next  = t_cycle + period_cs

    * Presets that fail the check, since a failed measure keeps its value.
    let t_clock = t_next
    let t_close = t_cycle
    let p_close = half
    let n_close = half
    meas tran t_clock when clock=$&half rise=1 td=$&t_cycle
    meas tran t_close when close=$&vsw rise=1 td=$&t_cycle
    meas tran p_close find pside at=$&t_close
    meas tran n_close find nside at=$&t_close
    let high = max(p_close, n_close)
    let low  = min(p_close, n_close)
    if (pattern[$k] * (p_close - n_close) <= 0) | (high < v90) | (low > v10)
      let late = late + 1
    end

    let t_up   = t_next
    let t_down = t_next
    if pattern[$k] > 0
      meas tran t_up   when pside=$&v90 rise=1 td=$&t_clock
      meas tran t_down when nside=$&v10 fall=1 td=$&t_clock
    else
      meas tran t_up   when nside=$&v90 rise=1 td=$&t_clock
      meas tran t_down when pside=$&v10 fall=1 td=$&t_clock
    end
    let t_set = max(t_up, t_down)
    if t_set > t_next
      let t_set = t_next
    end
    let slack = min(slack, t_close - t_set)
  end
  if $pass = 0
    let check_late  = late
    let check_slack = slack
  end
end
let slack_ns = 1e9 * slack

* Known answers: one late decision, and the least slack that of the second
* cycle, 21 ns plus the switch edge to 0.3 V, less 21.29 ns.
let check_slack_ns = 1e9 * check_slack
let check_expected = 1e9 * (21n + 0.1n * vsw / vdd_cs - 21.29n)
let check_errors   = 0
if check_late <> 1
  let check_errors = check_errors + 1
end
if abs(check_slack_ns - check_expected) > 0.01
  let check_errors = check_errors + 1
end

echo "small_late_decisions = $&late"
echo "small_slack_ns = $&slack_ns"
echo "check_slack_ns = $&check_slack_ns"
echo "check_errors = $&check_errors"
.endc

.end
