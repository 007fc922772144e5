daclatch_tb  --  decision latch and DAC switch drivers, logic and delays
* ------------------------------------------------------------------------------
* daclatch_tb.sp  --  DAC latch logic and timing bench
* ------------------------------------------------------------------------------
.include ../cells/daclatch.spice

.param period=50n
.csparam vdd_cs={vdd}
.csparam period_cs={period}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vlatch   vsup_l  0       {vdd}
Rlatch   vsup_l  vdd_l   1

* ------------------------------------------------------------------------------
* Phases, 1 ns non-overlap, 0.15 ns edges, 100 Ohm clock driver estimate
* ------------------------------------------------------------------------------
Vph1     ph1_src 0       pulse(0 {vdd} 0.5n  0.15n 0.15n 23.85n {period})
Vph2     ph2_src 0       pulse(0 {vdd} 25.5n 0.15n 0.15n 23.85n {period})
Rph1     ph1_src ph1     100
Rph2     ph2_src ph2     100

* ------------------------------------------------------------------------------
* Decisions 1 0 1 1 0 0 1 0, each made 0.4 ns before ph1 starts to fall
* ------------------------------------------------------------------------------
* The comparator clock rises with ph1e, so a large input is decided while
* ph1 is still high. The 500 Ohm source stands in for the comparator's output
* stage.
Vv   v_src  0 pwl(0 0
+  24.0n 0      24.1n {vdd}  74.0n {vdd}  74.1n 0
+ 124.0n 0     124.1n {vdd} 224.0n {vdd} 224.1n 0
+ 324.0n 0     324.1n {vdd} 374.0n {vdd} 374.1n 0)
Vvb  vb_src 0 pwl(0 {vdd}
+  24.0n {vdd}  24.1n 0      74.0n 0      74.1n {vdd}
+ 124.0n {vdd} 124.1n 0     224.0n 0     224.1n {vdd}
+ 324.0n {vdd} 324.1n 0     374.0n 0     374.1n {vdd})
Rv   v_src  v   500
Rvb  vb_src vb  500

* ------------------------------------------------------------------------------
* Device under test and its loads
* ------------------------------------------------------------------------------
Xdut v vb ph1 ph2 dout sel1p sel1pb sel1n sel1nb sel2p sel2pb sel2n sel2nb vdd_l 0 daclatch
Cdout    dout    0  30f
Csel1p   sel1p   0  15f
Csel1pb  sel1pb  0  15f
Csel1n   sel1n   0  15f
Csel1nb  sel1nb  0  15f
Csel2p   sel2p   0  5f
Csel2pb  sel2pb  0  5f
Csel2n   sel2n   0  5f
Csel2nb  sel2nb  0  5f

.ic v(xdut.q)=0 v(xdut.qb)={vdd}

.control
set num_threads=1
save v(ph1) v(ph2) v(v) v(dout) v(sel1p) v(sel1pb) v(sel1n) v(sel1nb) v(sel2p) v(sel2pb) v(sel2n) v(sel2nb) i(vlatch)
tran 9p 430n

let half = vdd_cs / 2
let high = 0.8 * vdd_cs
let low  = 0.2 * vdd_cs
compose decision values 1 0 1 1 0 0 1 0

* ------------------------------------------------------------------------------
* Logic check at fixed instants
* ------------------------------------------------------------------------------
* In ph2 of cycle k the sel1 pair follows decision k and sel2 is off. In ph1 of
* cycle k+1 sel1 is off and sel2 follows decision k. DOUT is checked 1 ns
* before and 2 ns after ph1 rises, and in the middle of both phases.
let errors = 0
foreach k 0 1 2 3 4 5 6 7
  let d    = decision[$k]
  let nd   = 1 - d
  let t_p2 = $k * period_cs + 0.75 * period_cs
  let t_p1 = $k * period_cs + 1.25 * period_cs
  let t_b  = $k * period_cs + period_cs - 1n
  let t_a  = $k * period_cs + period_cs + 0.5n + 2n

  meas tran s1p_2  find v(sel1p)  at=$&t_p2
  meas tran s1pb_2 find v(sel1pb) at=$&t_p2
  meas tran s1n_2  find v(sel1n)  at=$&t_p2
  meas tran s1nb_2 find v(sel1nb) at=$&t_p2
  meas tran s2p_2  find v(sel2p)  at=$&t_p2
  meas tran s2pb_2 find v(sel2pb) at=$&t_p2
  meas tran s2n_2  find v(sel2n)  at=$&t_p2
  meas tran s2nb_2 find v(sel2nb) at=$&t_p2
  meas tran do_2   find v(dout)   at=$&t_p2
  meas tran s1p_1  find v(sel1p)  at=$&t_p1
  meas tran s1pb_1 find v(sel1pb) at=$&t_p1
  meas tran s1n_1  find v(sel1n)  at=$&t_p1
  meas tran s1nb_1 find v(sel1nb) at=$&t_p1
  meas tran s2p_1  find v(sel2p)  at=$&t_p1
  meas tran s2pb_1 find v(sel2pb) at=$&t_p1
  meas tran s2n_1  find v(sel2n)  at=$&t_p1
  meas tran s2nb_1 find v(sel2nb) at=$&t_p1
  meas tran do_1   find v(dout)   at=$&t_p1
  meas tran do_b   find v(dout)   at=$&t_b
  meas tran do_a   find v(dout)   at=$&t_a

  * expected level 1 or 0 against each sample
  compose got  values s1p_2 s1pb_2 s1n_2 s1nb_2 s2p_2 s2pb_2 s2n_2 s2nb_2 do_2 s1p_1 s1pb_1 s1n_1 s1nb_1 s2p_1 s2pb_1 s2n_1 s2nb_1 do_1 do_b do_a
  compose want values d nd nd d 0 1 0 1 d 0 1 0 1 d nd nd d d d d
  let n = 0
  while n < length(got)
    if want[n] > 0.5
      if got[n] < high
        let errors = errors + 1
      end
    else
      if got[n] > low
        let errors = errors + 1
      end
    end
    let n = n + 1
  end
end

* ------------------------------------------------------------------------------
* Glitch check, off outputs over whole phases
* ------------------------------------------------------------------------------
* sel2 stays off through each ph2, including the latch update, and sel1
* stays off through each ph1, including the decision as ph1 falls.
let glitches = 0
foreach k 0 1 2 3 4 5 6 7
  let t2_from = $k * period_cs + 0.5 * period_cs
  let t2_to   = $k * period_cs + period_cs
  let t1_from = $k * period_cs
  let t1_to   = $k * period_cs + 0.5 * period_cs
  meas tran g2p  max v(sel2p)  from=$&t2_from to=$&t2_to
  meas tran g2n  max v(sel2n)  from=$&t2_from to=$&t2_to
  meas tran g2pb min v(sel2pb) from=$&t2_from to=$&t2_to
  meas tran g2nb min v(sel2nb) from=$&t2_from to=$&t2_to
  meas tran g1p  max v(sel1p)  from=$&t1_from to=$&t1_to
  meas tran g1n  max v(sel1n)  from=$&t1_from to=$&t1_to
  meas tran g1pb min v(sel1pb) from=$&t1_from to=$&t1_to
  meas tran g1nb min v(sel1nb) from=$&t1_from to=$&t1_to
  if (g2p > low) | (g2n > low) | (g1p > low) | (g1n > low)
    let glitches = glitches + 1
  end
  if (g2pb < high) | (g2nb < high) | (g1pb < high) | (g1nb < high)
    let glitches = glitches + 1
  end
end

* ------------------------------------------------------------------------------
* Delays from ph2 rising, cycle 0 (DOUT rises) and cycle 1 (DOUT falls)
* ------------------------------------------------------------------------------
let t0 = 0
let t1 = period_cs
meas tran dl_do_r  trig v(ph2) val=$&half rise=1 td=$&t0 targ v(dout)   val=$&half rise=1 td=$&t0
meas tran dl_do_f  trig v(ph2) val=$&half rise=1 td=$&t1 targ v(dout)   val=$&half fall=1 td=$&t1
meas tran dl_s1p   trig v(ph2) val=$&half rise=1 td=$&t0 targ v(sel1p)  val=$&half rise=1 td=$&t0
meas tran dl_s1pb  trig v(ph2) val=$&half rise=1 td=$&t0 targ v(sel1pb) val=$&half fall=1 td=$&t0
meas tran dl_s1n   trig v(ph2) val=$&half rise=1 td=$&t1 targ v(sel1n)  val=$&half rise=1 td=$&t1
meas tran dl_s1nb  trig v(ph2) val=$&half rise=1 td=$&t1 targ v(sel1nb) val=$&half fall=1 td=$&t1
let delay_dout   = 1e9 * max(dl_do_r, dl_do_f)
let delay_sel1p  = 1e9 * dl_s1p

* Complement skew, switching on at ph2 rise and off at ph2 fall (sel1), on at
* ph1 rise (sel2, cycle 1 holds decision 1 and cycle 2 holds decision 0)
meas tran on1p   when v(sel1p)  = $&half rise=1 td=$&t0
meas tran on1pb  when v(sel1pb) = $&half fall=1 td=$&t0
meas tran off1p  when v(sel1p)  = $&half fall=1 td=$&t0
meas tran off1pb when v(sel1pb) = $&half rise=1 td=$&t0
meas tran on1n   when v(sel1n)  = $&half rise=1 td=$&t1
meas tran on1nb  when v(sel1nb) = $&half fall=1 td=$&t1
meas tran on2p   when v(sel2p)  = $&half rise=1 td=$&t1
meas tran on2pb  when v(sel2pb) = $&half fall=1 td=$&t1
meas tran off2p  when v(sel2p)  = $&half fall=1 td=$&t1
meas tran off2pb when v(sel2pb) = $&half rise=1 td=$&t1
let t2 = 2 * period_cs
meas tran on2n   when v(sel2n)  = $&half rise=1 td=$&t2
meas tran on2nb  when v(sel2nb) = $&half fall=1 td=$&t2
compose skew1 values abs(on1p-on1pb) abs(off1p-off1pb) abs(on1n-on1nb)
compose skew2 values abs(on2p-on2pb) abs(off2p-off2pb) abs(on2n-on2nb)
let skew_sel1 = 1e9 * vecmax(skew1)
let skew_sel2 = 1e9 * vecmax(skew2)

* ------------------------------------------------------------------------------
* Power, cycles 1 to 7
* ------------------------------------------------------------------------------
let t_from = period_cs
let t_to   = 8 * period_cs
meas tran i_avg avg i(vlatch) from=$&t_from to=$&t_to
let power = -1e6 * i_avg * vdd_cs

echo "logic_errors = $&errors"
echo "glitches = $&glitches"
echo "delay_dout_ns = $&delay_dout"
echo "delay_sel1p_ns = $&delay_sel1p"
echo "skew_sel1_ns = $&skew_sel1"
echo "skew_sel2_ns = $&skew_sel2"
echo "power_uw = $&power"
.endc

.end
