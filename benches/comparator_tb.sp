comparator_tb  --  decision time, sign check, kickback and power at 20 MHz
* ------------------------------------------------------------------------------
* comparator_tb.sp  --  comparator decision and power bench
* ------------------------------------------------------------------------------
.include ../cells/comparator.spice
.include ../cells/daclatch.spice

.param vin=1m period=50n
.csparam vdd_cs={vdd}
.csparam period_cs={period}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The comparator has its own supply so that power_uw excludes the clock driver.
Vcomp    vsup_c  0       {vdd}
Rcomp    vsup_c  vdd_c   1
Vclkdrv  vsup_k  0       {vdd}
Rclkdrv  vsup_k  vdd_k   1

* ------------------------------------------------------------------------------
* Clock: 0.5 ns source edges sharpened by a two-inverter driver to about 0.15 ns
* ------------------------------------------------------------------------------
Vclk     clk_src 0       pulse(0 {vdd} {period/2} 0.5n 0.5n {period/2-0.5n} {period})
Rclk     clk_src clk_a   50
XKP1     clk_b   clk_a   vdd_k vdd_k  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XKN1     clk_b   clk_a   0     0      sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XKP2     clk     clk_b   vdd_k vdd_k  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58
XKN2     clk     clk_b   0     0      sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* ------------------------------------------------------------------------------
* Inputs: sign pattern + - + - + + - - through the integrator's output impedance
* ------------------------------------------------------------------------------
* The differential input changes 5 ns into each reset phase.
Vinp     src_p 0 pwl(0 {vcm+vin/2}
+  55n {vcm+vin/2}  56n {vcm-vin/2}  105n {vcm-vin/2} 106n {vcm+vin/2}
+ 155n {vcm+vin/2} 156n {vcm-vin/2}  205n {vcm-vin/2} 206n {vcm+vin/2}
+ 305n {vcm+vin/2} 306n {vcm-vin/2})
Vinn     src_n 0 pwl(0 {vcm-vin/2}
+  55n {vcm-vin/2}  56n {vcm+vin/2}  105n {vcm+vin/2} 106n {vcm-vin/2}
+ 155n {vcm-vin/2} 156n {vcm+vin/2}  205n {vcm+vin/2} 206n {vcm-vin/2}
+ 305n {vcm-vin/2} 306n {vcm+vin/2})
Rsp      src_p   inp     1k
Rsn      src_n   inn     1k
Csp      inp     0       0.5p
Csn      inn     0       0.5p

* ------------------------------------------------------------------------------
* Device under test and its load
* ------------------------------------------------------------------------------
* The DAC latch is the real load. Its phases follow the comparator clock, with
* ph1 falling just before and ph2 rising 1 ns after the clock edge.
Xdut     inp inn clk outp outn vdd_c 0 comparator

Vlatch   vsup_l  0       {vdd}
Rlatch   vsup_l  vdd_l   1
Vph1     ph1_src 0       pulse(0 {vdd} 0.5n 0.15n 0.15n 23.85n {period})
Vph2     ph2_src 0       pulse(0 {vdd} 26n  0.15n 0.15n 23.85n {period})
Rph1     ph1_src ph1     100
Rph2     ph2_src ph2     100
Xload    outp outn ph1 ph2 dout sel1p sel1pb sel1n sel1nb sel2p sel2pb sel2n sel2nb vdd_l 0 daclatch
Cdout    dout    0  30f
Csel1p   sel1p   0  15f
Csel1pb  sel1pb  0  15f
Csel1n   sel1n   0  15f
Csel1nb  sel1nb  0  15f
Csel2p   sel2p   0  5f
Csel2pb  sel2pb  0  5f
Csel2n   sel2n   0  5f
Csel2nb  sel2nb  0  5f

.ic v(outp)=0 v(outn)={vdd} v(xload.q)=0 v(xload.qb)={vdd}

.control
set num_threads=1
save v(clk) v(inp) v(inn) v(outp) v(outn) i(vcomp)
tran 9p 430n

let half   = vdd_cs / 2
let vdiff  = v(outp) - v(outn)
let vindif = v(inp) - v(inn)
let vincm  = (v(inp) + v(inn)) / 2

* Decision time, later of the two outputs, cycle 2 (+) and cycle 3 (-)
let t2 = 2 * period_cs
let t3 = 3 * period_cs
meas tran tp_p trig v(clk) val=$&half rise=1 td=$&t2 targ v(outp) val=$&half rise=1 td=$&t2
meas tran tp_n trig v(clk) val=$&half rise=1 td=$&t2 targ v(outn) val=$&half fall=1 td=$&t2
meas tran tn_p trig v(clk) val=$&half rise=1 td=$&t3 targ v(outp) val=$&half fall=1 td=$&t3
meas tran tn_n trig v(clk) val=$&half rise=1 td=$&t3 targ v(outn) val=$&half rise=1 td=$&t3
let decision_pos = 1e9 * max(tp_p, tp_n)
let decision_neg = 1e9 * max(tn_p, tn_n)
let decision     = max(decision_pos, decision_neg)

* Clock edge at the comparator, 10 to 90 %
let v10 = 0.1 * vdd_cs
let v90 = 0.9 * vdd_cs
meas tran clk_rise trig v(clk) val=$&v10 rise=1 td=$&t2 targ v(clk) val=$&v90 rise=1 td=$&t2
let clk_rise_ns = 1e9 * clk_rise

* Sign check, late in evaluation and late in the following reset
compose pattern values 1 (-1) 1 (-1) 1 1 (-1) (-1)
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

* Kickback, input disturbance in the 2 ns after the clock edge
let t2e = t2 + 0.5 * period_cs
let t2k = t2e + 2n
meas tran vin_before find vindif at=$&t2e
meas tran vin_max max vindif from=$&t2e to=$&t2k
meas tran vin_min min vindif from=$&t2e to=$&t2k
let kickback = 1e3 * max(abs(vin_max - vin_before), abs(vin_min - vin_before))
meas tran cm_before find vincm at=$&t2e
meas tran cm_max max vincm from=$&t2e to=$&t2k
meas tran cm_min min vincm from=$&t2e to=$&t2k
let kickback_cm = 1e3 * max(abs(cm_max - cm_before), abs(cm_min - cm_before))

* Power over cycles 1 to 6
let t_from = period_cs
let t_to   = 7 * period_cs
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
.endc

.end
