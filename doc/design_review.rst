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
added findings A1 to A4. Each finding is listed in the next table with the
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
       in the design notes); sndr_fast and sndr_precise once the model exists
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
     - the model bench and a test of its SNDR measurement (not built yet)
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
     - the model bench printing each noise source (not built yet)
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
