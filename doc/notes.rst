.. ------------------------------------------------------------------------------
.. notes.rst  --  Design notes: failures met, their causes and fixes
.. ------------------------------------------------------------------------------

===================
Tahra Design Notes
===================

1. Scope
========

These notes record each design failure met while the modulator was first
built at transistor level, with its cause and its fix, and the estimates that
the plan asked for. Every figure names the run that made it. All figures come
from the schematic (kit devices with junction areas and estimated wire loads);
nothing here has been extracted from a layout. Runs are ``signoff sim`` of a
bench at the tt corner (1.8 V, 27 C) unless stated otherwise, and were made
with the netlists as committed alongside these notes.

2. Ring amplifier
=================

2.1 Rail-to-rail ringing of the first cut
-----------------------------------------

The first sizing (third stage 1 and 2 um wide, second stage on 0.3 um
channels, a 6 kOhm fast string) rang from rail to rail through every
integrating phase. A small-signal loop-gain bench of one half at its balance
point gave 67 dB of DC gain, a 690 MHz crossover and non-dominant poles at the
first- and second-stage outputs of 220 and 280 MHz, so the loop had no phase
margin at all. The fix lowered the idle transconductance of the third stage
(minimum-width devices, a longer dead-zone string) and raised the two internal
poles (short-channel first stage, second stage twice as wide). The same bench
then showed about 60 degrees at a crossover near 110 MHz.

2.2 Static current through the disabled string
----------------------------------------------

The second stage was first disabled by a header and a footer with a pull-up on
the PMOS drain and a pull-down on the NMOS drain. Both pulls sat across the
dead-zone string, which then drew about 100 uA in fast mode while the stage
was meant to be off. The enable switch now sits in the string itself: with the
string open, the stage's own devices (both on, since the first stage sits at
its trip point while it auto-zeroes) hold the third-stage gates at the rails
and no current flows.

2.3 MODE switch near the upper end of the string
------------------------------------------------

The MODE switch was a PMOS across the upper part of the string. Its source sits
about one PMOS threshold below VDD, so at ss_cold it has almost no gate drive,
and fast mode would keep the precise dead zone (finding A1 of the design
review). The switch is now an NMOS across the lower segment, driven from an
inverted MODE, next to the enable switch. Both low-end switches are 1 um lvt
devices; wider ones (2 um) added enough capacitance at the string's low end to
make the first integrator ring again (tail_pp_mv 2.0 to 3.7 mV in
settle_int1, fast mode, for fast-string lengths of 9 to 14 um), so their
sizing for ss_cold is left to the corner work.

2.4 Common-mode feedback too slow through the first-stage gate
--------------------------------------------------------------

With the common-mode capacitors on the first-stage gate, a common-mode error
moves the virtual ground by 2 Ccm/Coff of itself, and only a fraction Cs1/Ci1
of that reaches the output each clock: 2.5 % per clock with 50 fF. The first
integrator's output common mode took about 40 clocks to recover from its
start-up value. The capacitors now put their charge on the summing nodes,
which corrects 2 Ccm/Ci of the error per clock: about 9 % in the first
integrator (100 fF against 2 pF) and 33 % in the second (50 fF against
200 fF).

2.5 Operating point and the first clock of a bench
---------------------------------------------------

The DC operating point leaves every floating integrator node at 0 V, and the
benches first opened in phase 2, so the first ring amplifier was enabled before
it had ever auto-zeroed and both outputs collapsed towards ground; the
common mode then took most of the settle_int1 run to recover (cm_error_mv
240 mV after 48 clocks). The fixture now starts the clock high, so every run
opens with the first amplifier auto-zeroing, and the benches other than the
startup bench start the integrator outputs at VCM, as they would be after
start-up. The second amplifier still starts un-zeroed (finding A4); the
warm-up before the first measured phase or reading covers it.

2.6 Kicks inside the measurement window
---------------------------------------

The top plates of Cs1, Cs2 and Cd2 were first wired straight to the summing
nodes, so the bottom-plate switches opened onto a live summing node, and the
last 2 ns of the first integrator's phase held a 10 mV kick from the edges
at the end of phase 2. The top plates now have their own switches on the early
phases, and the first integrator's integrating phase is measured up to the fall
of ph2e, the instant at which Cs2 takes y1. Likewise the second integrator's
phase ends at the fall of ph1e.

2.7 Second integrator's common mode fed from the first
------------------------------------------------------

Cs2's bottom plates went to VCM in phase 1, so each clock carried
Cs2 (y1cm - VCM) into the second summing node (finding A3). The two bottom
plates are now joined to each other in phase 1, which keeps the differential
charge and removes the common-mode one, and saves a switch.

3. First integrator settling
============================

The settle_int1 row (0.4 mV from 20 ns to the end of the phase) is not met.
The first integrator approaches its final value from one side: after slewing,
the second-stage string must climb back from the rail with only the small
drive that the nearly settled loop gives the first stage, and the third stage
runs down an exponential current-voltage curve, so the last millivolt creeps
in over several nanoseconds. Raising the idle current speeds the creep but
costs phase margin at the same time. Three attempts are recorded here, each a
settle_int1 run in fast mode at tt.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - settle_error_mv
     - tail_pp_mv
   * - 1
     - MODE switch as a PMOS at the top, 9 um fast string, reltol 1e-3
     - 0.94
     - 0.46
   * - 2
     - as 1, 6 um fast string (about three times the idle current)
     - 0.73
     - 1.19
   * - 3
     - as 1, first stage 1.5 times wider, fast string 7, 9 and 11 um
     - 1.11 to 1.75
     - 1.9 to 2.6
   * - committed
     - NMOS MODE and enable switches at the low end, 14 um fast string,
       reltol 1e-4, step tclk/250 (the CI run)
     - 1.15
     - 0.70

The row stays on the open list with the committed figure. The tails above were
read with a 2.5 ns step and reltol 1e-3 in the first three attempts, which is
too coarse for figures below a millivolt; the settle benches now run at
reltol 1e-4 with a step of tclk/250, which gave the same figures within
0.01 mV as reltol 1e-5 with tclk/500 at a third of the cost.

4. Operating point of the ring amplifier
========================================

The ringamp_op bench (``make op``, that is ``signoff sim
benches/characterise.toml ringamp_op --corner tt --schematic`` in each mode)
holds both outputs at VCM, auto-zeroes
with the summing nodes at VCM, then sweeps each summing node through 20 mV and
reads the third-stage currents of each half. The idle current is taken where
the two third-stage currents are equal, and the input-referred dead zone is
the width of the sweep over which both stay below ten times that current.

.. list-table::
   :header-rows: 1

   * - Mode
     - Idle current per half
     - Input-referred dead zone
     - Plan's window
   * - fast
     - 0.22 uA
     - 2.6 mV
     - 0.3 to 5 uA, 0.2 to 1 mV
   * - precise
     - 0.065 uA
     - 2.4 mV
     - 0.3 to 5 uA, 0.2 to 1 mV

Both halves read the same figures, as the schematic has no mismatch. Neither
mode meets the plan's dead-zone window, and the precise idle current is below
it. The two windows cannot both hold with this loop: at the first integrator's
load, a stable crossover needs the third stage's idle transconductance times
the first two stages' gain to stay near the value these figures give, so a
dead zone of 1 mV (four times the gain) would need a quarter of the idle
current. This is recorded for the corner work, which must move the internal
poles up before either window can be met.

5. Noise estimate
=================

The noise_int1 bench (``make noise``) is an estimate from .noise, as ngspice
has no periodic noise analysis and its devices are silent in transient. It
holds the first integrator in its phase-2 state with noiseless switch
resistances, so only the ring amplifier is noisy, and reads the differential
noise at the summing nodes, which is the charge error that each clock freezes
into Ci1, referred to the input. The flicker part is the 1/f line through the
spectrum at 1 kHz, clipped to the spectrum; the white part is the rest. The
white part is doubled for the auto-zero sample, and the flicker part is
weighted by 4 sin^2(pi f T/2) for the correlated double sampling. Each
per-clock variance spreads evenly up to half the clock rate, so the in-band
share is the variance over the oversampling ratio. The next table gives the
in-band power of each line below the -6 dBFS tone (0.101 V^2), from
``signoff sim benches/characterise.toml noise_int1 --corner tt`` in each mode.

.. list-table::
   :header-rows: 1

   * - Line (estimate)
     - Fast (OSR 64)
     - Precise (OSR 256)
     - Plan's budget, fast and precise
   * - amplifier white, after CDS
     - 78.2 dB
     - 81.5 dB
     - 85 and 91 dB or more
   * - amplifier flicker, after CDS
     - 84.5 dB
     - 89.1 dB
     - 95 dB or more
   * - whole amplifier
     - 77.3 dB
     - 80.8 dB
     -

Both lines miss the plan's budget. The noise bandwidth is wide because the
closed loop is fast (its white spectrum stays flat to a few hundred MHz), and
the flicker of the 0.15 um first stage reaches well past the few MHz that CDS
removes. With the ideal loop's quantisation noise, the amplifier alone would
leave about 68.9 dB of SNDR in fast mode (limit 68) and 80.7 dB in precise
mode (limit 76, stretch 82). The loop model and its noise rows are not built
yet; a first stage on longer channels and a narrower noise bandwidth at the
end of the phase belong to that work.

6. Simulation speed
===================

A whole-modulator clock costs about 250 BSIM4 devices through some 100
accepted time points and five Newton iterations each. On a 64-clock smoke run
at tt in fast mode with a step limit of tclk/20, the default sparse solver
took 57 s, KLU 39 s, and KLU with device bypass 31 s, with the same time
points and iterations. The sign-off configuration sets ``klu bypass=1`` for
every simulation. The measured time per clock and the tolerance shift of a
reading are in section 7.

7. Timing measurement
=====================

The timing bench (``make timing``) runs one reading of +0.25 FS, 265 clocks
of the whole modulator, with KLU and device bypass, first at reltol 1e-3 and
then at 1e-4, and reads both through sinc3. It ran at tt in both modes while
five other transistor benches shared the machine's eight cores, so the times
are those of a loaded machine, as in CI.

.. list-table::
   :header-rows: 1

   * - Mode
     - CPU per clock, reltol 1e-3
     - CPU per clock, reltol 1e-4
     - Reading, 1e-3 and 1e-4
     - Shift
   * - fast
     - 0.71 s
     - 0.53 s
     - 25.026 %FS both
     - 0
   * - precise
     - 0.71 s
     - 0.49 s
     - 25.034 %FS both
     - 0

The readings did not move at all between the two tolerances, against the
plan's 0.02 %FS, so the benches keep the default reltol of 1e-3. The shorter
times at 1e-4 come from the second run having more of the machine to itself,
not from the tolerance. Note that a reading rests on a chaotic bitstream: on a
64-clock run the KLU solver alone changed 22 of 63 decisions against the
default solver, while the reading it gives stays within the sinc3
quantisation error of about 0.04 %FS, so a shift of a few hundredths of a
percent between runs is expected in general.

A whole CI run in a fresh clone (``.ci/run``, tests and ``signoff run``
with every bench at its corners and samples, and the faults) took 2,415 s,
40 minutes, of wall time on this machine's eight cores, with the configuration
as committed except for the third-stage fault, which adds three short runs of
settle_int1.

Each bench's time limit is about twice its clocks at 0.7 s per clock, raised
where the slow corner ran longer: 30 minutes for dc (776 clocks; its precise
run at ss_cold passed 20 minutes on a loaded machine), 30 for ripple and sine
(about 1,030), 20 for fullscale (520), 10 for startup and the settle benches
and 5 for power. The settle benches run 36 clocks at reltol 1e-4 with a step of
tclk/250, about 2 s per clock.

8. First look at the corners
============================

Every bench was run once at ss_cold and ff_hot with ``signoff sim ... --corner
ss_cold`` and ``--corner ff_hot``, to list what fails; no block was resized for
them yet. At ff_hot the DC, ripple and fullscale readings hold (0.22 %FS at
worst), but the first loop's tail reaches 1.28 mV and both integrators' common
mode sits 60 to 80 mV off VCM, so start-up never settles within the 50 mV band.
At ss_cold the first integrator makes steps of only 0.1 V where 0.4 V are asked
for, the second rings by tens of mV, the common mode sits 140 to 180 mV high,
and readings are off by 7 to 10 %FS in fast mode (the precise-mode dc rows
still hold there, at 0.27 %FS at worst). Both ends are the dead-zone spread that
the design review called R4: the string's drop is fixed while the thresholds
move, so the third stage is too far off at ss_cold and too far on at ff_hot.
The figures are in ``signoff/pending``.

The integrators' switches are sized for tt (input gates 1 kOhm at worst,
mid-rail gates 1.2 kOhm in the first integrator and 2.6 kOhm in the second).
Estimates from the switch bench at tt, scaled for 1.62 V and -40 C, put them
at 3 to 5 kOhm and 6 to 19 kOhm at ss_cold, above the plan's 2 and 3 kOhm, so
they are resized with the corner work, together with the clock drivers that
their gates load.

9. Planted faults
=================

Each planted fault is a patch that signoff applies to a copy of the project.
The figures below come from ``signoff sim signoff/tahra.toml settle_int1
--corner tt`` in a patched copy.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Aimed at
     - Effect at tt
   * - ringamp_third_stage_width
     - third-stage NMOS drawn 4.2 um wide instead of 0.42 um
     - int1_stable_precise
     - tail_pp_mv 0.41 to 169 mV
   * - ringamp_cmfb_reset_to_ground
     - common-mode plates reset to ground instead of VCM
     - int1_cm_fast
     - cm_error_mv 16 to 460 mV
   * - sinc3_counter_kept_on_ratio_change
     - a ratio change leaves the sample counter running
     - decimator_bench
     - 14 failures

The common-mode fault cannot be caught yet, because its row already fails at
ff_hot and ss_cold without it; it stays on the open list until that row
passes.

10. Blocks
==========

The blocks other than the ring amplifier met these failures while being
sized at tt.

- Comparator: an SR latch of NAND gates driven straight from the StrongArm
  nodes gave every 1 mV decision wrongly, because the NANDs' series nodes
  loaded the two nodes by the stored state; inverters now buffer them. Gating
  PMOS pull-ups directly from those nodes failed the same way; NMOS pull-downs
  from the buffered signals into a cross-coupled pair replaced them.
- Comparator: an input pair on 0.15 um channels gave about 8.4 mV of offset
  sigma; 0.2 um brought it to 6.8 mV (32 fixed-seed mismatch runs) for 15 ps.
- Comparator and DAC latch benches: a step limit of exactly 20 ps, and ideal
  sources straight on the comparator inputs, both stopped ngspice with
  "timestep too small"; the benches use 9 ps and drive through 1 kOhm and
  0.5 pF.
- Clock generator: the early phases first fell after their own phases,
  because the early NAND drove its 60 fF load directly; a light gate with its
  own drivers and a long-channel stage after the tap fixed it. Releasing each
  half from the other's complement let the phases overlap by 50 ps; each half
  is now released by inverters that sense ph1 and ph2 themselves.
- Decimator bench: unknown outputs were first checked only on falling edges,
  which missed a valid flip-flop left without a reset; the bench now checks on
  rising edges too.
