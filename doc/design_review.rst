.. ------------------------------------------------------------------------------
.. design_review.rst  --  Review findings on the Tahra plan
.. ------------------------------------------------------------------------------

==========================
Tahra Design Review Record
==========================

1. Findings
===========

The plan was reviewed before design by reviewers who had only the
specification, the locked limits and the plan, and who worked concrete cases
through it by hand. No circuit was simulated in that review. A second reading
of the plan added case S1. The changes that the first transistor-level build
made to the plan (common-mode feedback on the summing nodes, top-plate
switches on the early phases, the enable and MODE switches in the dead-zone
string, the DAC latch's outputs and the measurement windows) were reviewed
again in the same way, from the specification and the amended plan only, and
added findings A1 to A4. A review of the first transistor-level build against
its runs added cases C1 to C10. The redesign that followed (low-threshold
first stages, a long low-threshold output PMOS, a symmetric string,
transmission-gate switches in the amplifier, a larger CL2, switches sized for
ss_cold and the comparator clock taken from ph1e) was reviewed once more from
the specification, the plan and a written list of these changes only, by
rebuilding the amplifier from that list and working cases through it, which
added findings B1 to B6. Each finding is listed in the next table with the
case that fails, its severity, the change made (or the reason for none) and the
test or run that covers it. A run named here is a signoff row unless it says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R1
     - One ring amplifier sees loads up to 17 times lighter in its hold than
       in its integrating phase, so a loop with 60 degrees at the integrating
       load rings in the hold, and y2 rings as the comparator samples it.
     - serious
     - The amplifiers run closed-loop only while integrating. In the hold the
       first stage auto-zeroes and the dead-zone string is opened, which turns
       the second and third stages off. CL2 brings the second loop's beta/CL
       near the first's.
     - int1_stable_* and int2_stable_* (tail_pp_mv), every corner, both modes
   * - R2
     - An inverter's trip point follows VDD/2 (0.79 to 0.99 V over the
       corners), so top plates reset to VCM carry tens of mV of common-mode
       charge into the integrators every clock.
     - serious
     - Each first stage is auto-zeroed on Coff while its summing node is held
       at VCM, so the virtual ground sits at VCM. A switched-capacitor
       common-mode feedback puts 2 Ccm times the output common-mode error on
       both summing nodes every clock.
     - int1_cm_* and int2_cm_* (cm_error_mv), every corner, both modes
   * - R3
     - First-stage flicker noise lands on the input unshaped and takes both
       SNDR rows below their limits at tt.
     - serious
     - Correlated double sampling through the auto-zeroed first stage. The
       noise budget carries flicker and the kT/C of Coff as lines of their
       own.
     - ``make noise``: the .noise estimate of the first integrator (recorded
       in the design notes); sndr_fast and sndr_precise from the loop model
       at every corner (sndr_fast at ss_cold and ff_hot on the open list)
   * - R4
     - The dead zone moves with VDD - VTn - abs(VTp) from 0.35 to 1.06 V over
       the corners, so one resistor either loses the dead zone or leaves 10 to
       25 mV of it.
     - serious (estimate)
     - The operating-point bench prints the third-stage idle current and the
       input-referred dead zone of each half in both modes.
     - ``make op`` at tt in both modes (recorded in the design notes); the
       corners and crossings follow with the corner work
   * - R5
     - The CI time rests on an unmeasured simulation speed; 0.6 to 2 s per
       clock would take CI past its limit.
     - serious
     - The time per clock and the reading change between reltol 1e-3 and 1e-4
       were measured on whole-modulator runs, and each bench's minutes set
       from them.
     - ``make timing`` (recorded in the design notes) and the recorded wall
       time of a whole CI run
   * - R6
     - The sine row had no defined reference: against the raw input a perfect
       modulator misses by 28.6 %FS, and against a compensated input by
       0.96 %FS.
     - serious
     - Each word from the fourth on is compared with sinc3 applied to the
       input sampled at each fall of ph1e and delayed one clock.
     - function_typical, and the readout tests (ideal loop under 0.05 %FS, a
       one-clock shift above 0.1 %FS)
   * - R7
     - Read at ratio 256 after 256 clocks, a word holds only part of its
       window; with two words of comb latency the previous input leaks in.
     - moderate
     - Readings use ratio 64 in both modes: the word whose 190-clock window
       ends at the 256th clock after the input was applied, with the
       decimator cleared then.
     - dc rows in both modes; the step-latency case of sinc3_bench
   * - R8
     - The SNDR measurement was not pinned down: a tone off-bin or a small DC
       leaks, and HD3 of a high tone falls out of band.
     - moderate
     - Odd bins 73 and 19, the mean removed, a Hann window, three bins each
       side as signal and bins 3 to the band edge as noise.
     - the model bench, and tests/test_spectrum.py (known SNR within 0.2 dB,
       twice the noise 3 dB lower, a tone off its bin refused, garbled
       records)
   * - R9
     - The DC budget was summed in root sum square although every term is a
       fixed number at one corner and seed.
     - moderate
     - Each row is budgeted as a straight sum at its own input; the fullscale
       row at +-0.75 FS carries its own 0.5 %FS.
     - dc, fullscale and agreement rows
   * - R10
     - A mode change mid-word yields words that mix both ratios while valid
       rises.
     - moderate
     - A change of ratio clears the decimator and holds valid low for three
       whole words.
     - sinc3_bench cases with ratio changes mid-word in both directions
   * - R11
     - Headroom was judged without the common-mode tolerance.
     - moderate
     - Outputs are judged at 0.9 +- 0.30 V per side at 1.57 V with the common
       mode within 20 mV.
     - the sine and fullscale benches print each output's extremes per side;
       the ss_cold crossing at 1.57 V follows with the corner work
   * - R12
     - The noise table left the precise distortion line out of its total and
       understated the second integrator's shaped kT/C.
     - moderate
     - Corrected in the plan's table.
     - the model bench, which prints each noise line at every corner (design
       notes, section 14)
   * - R13
     - No bench of a models configuration prints ringamp.area_um2.
     - moderate
     - No change: the row is a reported stretch row, read from the drawn cell
       once the ring amplifier has its layout.
     - area_ringamp, once the layout has landed
   * - S1
     - The ripple bench tests one favourable edge position on matched halves:
       an edge at the fall of ph1e lands while the first stage still
       auto-zeroes, whereas an edge 2 ns before ph2e falls leaves the whole
       step unsettled, and identical halves cancel most of the error.
     - serious
     - The ripple deck takes the edge position as a parameter (fall of ph1e,
       2 ns before ph2e falls, rise of the comparator clock), and the project
       adds rows of its own for the two later positions and for fixed-seed
       mismatch samples.
     - ripple_pos, ripple_neg, and the project's ripple_*_edges and
       ripple_*_mismatch rows
   * - A1
     - The MODE switch (a PMOS) and the enable switch sat inside the dead-zone
       string, whose nodes lie about one threshold from either rail; at
       ss_cold the PMOS gets about 0.7 V of gate drive against a threshold of
       0.72 V or more, so fast mode would keep the precise dead zone.
     - serious
     - Both switches are NMOS at the low end of the string, with full gate
       drive from VDD; the MODE switch is driven by an inverted MODE. Their
       width against ss_cold is left to the corner work, because wider
       switches made the first loop ring at tt.
     - settle_int1 and settle_int2 at every corner, both modes; ringamp_op
       at the crossings
   * - A2
     - The common-mode plates leave the held outputs on the edge that
       disables the first amplifier, so their signal-dependent channel charge
       stays on y1: a leak of about 9e-4 per clock, 0.044 %FS low at -0.5 FS
       (with Cs2's switch, 0.066 %FS against a 0.03 % allowance).
     - serious
     - Not changed yet. The dc rows measure the whole error at every corner;
       connecting the plates only for an early pulse of the integrating
       phase is the remedy if they need it.
     - dc_* and function_fullscale at every corner and sample
   * - A3
     - The second integrator's common-mode loop is proportional, so its
       settled error is the net common-mode charge per clock over 2 Ccm
       (20 mV per fC with 25 fF), and Cs2's bottom plates going to VCM carried
       the first integrator's common-mode error into it every clock.
     - moderate
     - Cs2's P and N bottom plates are joined to each other in phase 1
       instead of going to VCM, and Ccm of the second amplifier is 50 fF.
     - int2_cm_* (cm_error_mv) at every corner, both modes; startup rows
   * - A4
     - With the clock high at the start of a run, the first amplifier
       auto-zeroes but the second is enabled without ever having been zeroed,
       so the first decisions and the first settle_int2 step are arbitrary.
     - minor
     - No circuit change: the benches skip 16 phases before measuring, and
       the first reading window starts 66 clocks after its segment begins.
     - settle_int2 (16 phases of warm-up); dc and ripple readings
   * - C1
     - At ss_cold the first loop of the first build was unstable: bp and bn
       rang from rail to rail with a period near 5 ns, and the steps were
       0.1 V where 0.4 V were asked, so readings were off by 7 to 10 %FS.
     - serious
     - The first two stages are low-threshold devices, which keep 0.46 V of
       overdrive at ss_cold where standard inverters sat in subthreshold. The
       auto-zero switch is a transmission gate that zeroes 1 pF within the
       phase at ss_cold. The common-mode enable PMOS is three times the
       minimum, with half-width dummies on the outputs that take back its
       charge, so the plates keep up with the outputs at ss_cold. The first
       loop meets its tail row there (0.78 mV on the extracted cell) and
       still misses settle_int1 (1.45 mV): the string's enable switches clip
       the third stage's drive while it slews, and its small-signal phase
       margin is 38 deg in fast mode (design notes, section 4.1).
     - loopgain_int1 at every corner (``make loopgain``); settle_int1 (open
       list), int1_stable_fast and the dc rows at ss_cold
   * - C2
     - At ff_hot the third stage held its balance more than 10 mV away from
       the stored trip point, ringamp_op printed empty figures, and the first
       loop's common mode sat 62 mV high.
     - serious
     - Stages 1 and 2 share type, length and P/N ratio, so the auto-zero
       centres the second stage at every corner; the third-stage PMOS is a
       0.5 um low-threshold device that turns off at ff_hot. ringamp_op sweeps
       50 mV and finds its balance at every corner and crossing, and a measure
       that finds nothing fails the run. On the extracted cell the first
       integrator's common mode at ff_hot is still 66.1 mV in fast mode
       (design notes, section 4.2), half of it from the top-plate switch's
       charge as it opens and half from the summing nodes' offset in
       phase 2.
     - ``make op`` at every corner and crossing; int1_cm_fast and
       int1_cm_precise at ff_hot (open list)
   * - C3
     - At tt the first integrator's last approach was a single-pole creep
       with a time constant near 4 ns, 0.8 mV from its end value at 20 ns.
     - serious
     - The redesigned chain gives a 48 MHz crossover with 80 deg at tt, and
       the Cs2 top-plate reset switch was made small, whose charge had kicked
       y1 at the end of the phase. settle_int1 at tt is 0.31 mV on the
       extracted cell for steps between 0 and +0.4 V, against 0.4 mV, most of
       it the step that the ph2e edge makes, which grows with the output
       level.
     - settle_int1 at tt (0.31 mV for the bench's steps between 0 and
       +0.4 V, missed for steps centred on zero; the row stays open, with the
       attempts in the design notes, section 4.1)
   * - C4
     - At ss_cold MODE changed the idle current by 4 % (0.175 and 0.169 uA),
       and the dead zone moved with the supply.
     - serious
     - With the redesigned stages MODE moves the idle current by 1.9 times at
       ss_cold (0.055 and 0.029 uA) and 3.4 times at tt. The self-biased
       string does not hold the plan's spread: the fast-mode idle current runs
       from 0.055 uA (ss_cold) to 1.92 uA (ff_hot), and at ss with 1.98 V it
       falls to 0.0013 uA with a 1.2 MHz crossover.
     - ``make op`` and ``make crossings`` (recorded in the design notes);
       the crossing is on the open list
   * - C5
     - The common-mode plates switched through single low-threshold PMOS
       devices with almost no gate drive at ss_cold.
     - moderate
     - All eight common-mode switches are transmission gates. Their
       minimum enable switches still leave the plates 4 to 29 mV behind the
       outputs at the end of the phase at ss_cold. A PMOS three times wider
       removed that lag but left a gain error (design notes, section 4.1).
     - int1_cm_* and int2_cm_* at ss_cold; int1_stable_fast at ss_cold
       (open list)
   * - C6
     - The dc, fullscale and ripple figures compared readings with levels
       written into the script, so a deck run at another level printed a wrong
       error.
     - moderate
     - Each figure takes its expected reading from the recorded input over
       the reading window and fails on a moving input, a zero segment off
       zero, unmatched ripple pairs or levels whose signs do not fit the
       figure names.
     - tests/test_readout.py (records at +0.4 and -0.3 FS, swapped segment
       orders, worst taken in both orders, garbled records)
   * - C7
     - The in-band amplifier noise left the fast-mode SNDR at about 68.9 dB
       against 68.
     - moderate
     - The noise is estimated at every corner (design notes, section 5). At
       tt the amplifier line is 80.9 dB (implied SNDR 69.0 dB), but at ss_cold
       and ff_hot it is 75.0 and 72.9 dB (68.3 and 67.7 dB), below 68.5 dB,
       and follows the loop's small-signal spread.
     - ``make noise``; sndr_fast from the loop model at every corner, whose
       first-amplifier line is 71.1 and 71.9 dB at ss_cold and ff_hot (open
       list)
   * - C8
     - comparator_tb gave the comparator 1 ns between a sharp clock and ph2,
       while the clock generator gives 0.46 to 0.79 ns through the phc
       inverter, so small decisions ended after ph2 rose at ss_cold.
     - moderate
     - phc rises as ph1e falls, and comparator_tb is driven by the clock
       generator with the comparator as phc's load; a 30 uV case counts late
       decisions and gives the slack, at least 0.44 ns at every corner and
       crossing.
     - comparator_tb at every corner and crossing (block rows in
       benches/characterise.toml)
   * - C9
     - The startup deck started from an operating point solved with VDD at 0
       and the bench sources applied, so internal nodes started charged.
     - moderate
     - Every node starts at 0 V and the bench's supply, references, inputs
       and clock ramp together, with a 0.5 ns step limit. Fast mode settles
       with the supply at every corner. Precise mode does at tt and ss_cold,
       and at ff_hot waits on the first integrator's common mode.
     - startup_fast and startup_precise at every corner (startup_precise at
       ff_hot on the open list)
   * - C10
     - CI took about 3.3 core-hours, of which dc was 1.6 h and ripple 0.9 h,
       and must end within 120 minutes on 2 cores.
     - serious
     - The power and start-up benches run at reltol 1.5e-3 and trtol 10, and
       the benches read through sinc3 at the default tolerances with the step
       their readings need (E1), which makes a fast-mode clock cost 1.6 to 2.4
       times as much. A two-core ``.ci/run`` of the committed design had not
       ended after 90 minutes and needs several hours on the machine of that
       run; the CI time is on the open list (design notes, section 6, and the
       open list's ci_cpu_time).
     - the recorded CPU time of a whole ``.ci/run``
   * - B1
     - At -40 C with a 1.98 V supply the second stage runs in triode with
       0.6 V of overdrive, its string drop grows with it, and both
       third-stage devices are driven deep into cut-off: the fast-mode idle
       current falls to a few nA, the dead zone widens to several mV and its
       residual depends on the step's sign, which acts as a gain error of 0.2
       to 0.4 %FS at -0.5 FS. No sign-off corner pairs cold with a high
       supply.
     - serious
     - Not changed. The string drop follows the second stage's drive, which is
       the limit of the self-biased scheme (design notes, section 3.3). A
       string partly in the second stage's sources, or a regulation of the
       string against a replica third stage, is the proposed fix for the next
       revision.
     - ``make crossings`` at ss, -40 C, 1.98 V (loop crossover 1.2 MHz,
       idle 1.3 nA in fast mode, recorded in the design notes, section 8);
       the open list's crossing_cold_high_supply
   * - B2
     - At ss_cold the MODE and enable switches' on-resistance is a large part
       of the string, so MODE changes the string by far less than its
       resistors would.
     - moderate
     - Not changed. On the project's schematic MODE still moves the idle
       current by 1.9 times at ss_cold (0.055 and 0.029 uA), and wider
       switches put more capacitance on the string nodes, whose wiring
       already limits the second loop (design notes, section 11). The
       switches are re-sized with the string itself (B1).
     - ``make op`` at ss_cold
   * - B3
     - At ff_hot the 0.5 um low-threshold third-stage PMOS leaks tens of nA
       at zero gate drive through the 97 ns hold of precise mode, a leak of
       about 2e-3 per clock, worth about 0.1 %FS at -0.5 FS.
     - moderate
     - Not changed. The dc rows measure the whole error at ff_hot in both
       modes, and the first integrator's common mode in precise mode at
       ff_hot (120.3 mV on the extracted cell) is on the open list. A header
       switch in series with the third-stage PMOS is the remedy if the dc
       rows need it.
     - dc_*_precise and int1_cm_precise at ff_hot
   * - B4
     - At ff_hot the second and third stages balance 12 to 16 mV above the
       first stage's stored trip point, so both summing nodes sit above VCM
       and every clock pumps common-mode charge into Ci1 and Ci2.
     - moderate
     - Not changed beyond the matched first two stages. The common-mode
       feedback puts 2 Ccm (200 fF) times the error on each summing node per
       clock; the first integrator settles at 66.1 mV in fast mode and
       107.0 mV in precise mode at ff_hot on the extracted cell, which is on
       the open list.
     - int1_cm_fast and int1_cm_precise at ff_hot
   * - B5
     - The precise-mode power of a ring amplifier is about 182 uW, not the
       plan's 150 uW, so the margin to the 0.5 mW limit is near 11 %.
     - minor
     - No circuit change; the power rows measure the whole modulator at tt.
     - power_precise
   * - B6
     - The plan's CI budget of about 22,700 whole-modulator clocks at 0.5 s
       already reaches 3.15 core-hours, before the extracted ring amplifier,
       the loop model, the agreement runs and the flow are added, and a
       precise-mode clock costs about 1.4 times a fast one.
     - moderate
     - The power and start-up benches run at reltol 1.5e-3 and trtol 10, the
       readouts at the step their accuracy needs (E1), and the CPU time of a
       whole ``.ci/run`` is recorded beside its wall time on all cores and on
       two (design notes, section 6). It is over budget and on the open list.
     - the recorded CPU time of ``.ci/run``
   * - E1
     - ripple_neg at ss_cold passed only at loose solver settings. Converged,
       it reads 0.266 %FS against 0.25 %FS.
     - moderate
     - Default tolerances and a 0.2 ns step at ss_cold. Four circuit fixes
       failed (notes 4.4).
     - ripple_neg at ss_cold (open list)
