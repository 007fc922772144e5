.. ------------------------------------------------------------------------------
.. notes.rst  --  Design notes: failures met, their causes and fixes
.. ------------------------------------------------------------------------------

===================
Tahra Design Notes
===================

1. Scope
========

These notes record each design failure met while the modulator was built and
taken through its corners, with its cause and its fix, and the estimates that
the plan asks for. Every figure names the run that made it and says whether it
comes from the schematic (kit devices with junction areas and estimated wire
loads), from the extracted layout of the ring amplifier, which is the only
drawn cell, or from the loop model (sections 14 and 15). Runs are ``signoff sim`` of a bench, with the corner named. Unless
a note says otherwise, the netlists are those committed alongside it.

2. Ring amplifier, first build
==============================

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

3. Ring amplifier bias over PVT
================================

3.1 Equations
-------------

Each half is three inverters. The first is auto-zeroed on Coff, so in the
integrating phase its input sits at its own trip point plus the loop's error.
The second drives the dead-zone string Rs between its drains bp and bn, and
its current at the trip point, I2, sets the string drop. The third stage idles
with both devices below threshold when

.. code-block:: text

   VDD - VTn3 - |VTp3| + 2 d = I2 Rs           (d: how far each gate sits below threshold)
   I3 = I0 (W/L)3 exp(-d / (n Ut))             (idle current of each third-stage device)
   gm3 = I3 / (n Ut)

I2 is an inverter's trip current, so it follows the second stage's own
overdrive ``VDD - VTn2 - |VTp2|`` to a power between one and two, and the string
drop follows it, while the drop that the third stage needs follows
``VDD - VTn3 - |VTp3|`` to the first power. Closed around an integrator with
feedback factor beta and effective load CL, the loop crosses over at

.. code-block:: text

   wc = beta A1 A2 gm3 / CL
   PM = 90 deg - atan(wc / p1) - atan(wc / p2)

with A1 and A2 the first two stages' gains and p1, p2 the poles at their
outputs (d1, and bp with bn). For the first integrator beta is about 0.73 and
CL about 0.9 pF (Cs2, the two common-mode capacitors, wiring and Ci1 through
1 - beta); for the second, beta is about 0.35 and CL about 1.5 pF. The
input-referred dead zone is about 2 d n Ut over A1 A2 in the same units.

3.2 Kit figures
---------------

The next table gives each device's threshold, taken at a drain current of
100 nA W/L with 0.9 V across the device, and the res_high_po sheet at the
three corners. It comes from an operating-point deck of the kit's models at
each corner (own scratch deck, not committed).

.. list-table::
   :header-rows: 1

   * - Device
     - tt (1.8 V, 27 C)
     - ss_cold (1.62 V, -40 C)
     - ff_hot (1.98 V, 85 C)
   * - nfet_01v8, L 0.15 um
     - 0.626 V
     - 0.719 V
     - 0.549 V
   * - pfet_01v8, L 0.15 um
     - 0.623 V
     - 0.866 V
     - 0.375 V
   * - pfet_01v8, L 0.5 um
     - 0.900 V
     - 1.049 V
     - 0.766 V
   * - nfet_01v8_lvt, L 0.15 um
     - 0.546 V
     - 0.662 V
     - 0.431 V
   * - pfet_01v8_lvt, L 0.35 um
     - 0.247 V
     - 0.501 V
     - 0.018 V
   * - pfet_01v8_lvt, L 0.5 um
     - 0.326 V
     - 0.568 V
     - 0.107 V
   * - res_high_po, 0.35 x 10 um
     - 10.9 kOhm
     - 11.7 kOhm
     - 9.9 kOhm

With standard devices ``VDD - VTn - |VTp|`` is 0.55 V at tt, 0.04 V at ss_cold
and 1.06 V at ff_hot. At ss_cold every standard inverter of the first cut sat
at its trip point in subthreshold (2.8 uA for both first two stages of a
half), its output poles fell far below the loop's crossover, and the first
loop rang from rail to rail (review case C1). At ff_hot the first and second
stages had different P/N ratios, so the auto-zero no longer centred the
second stage and the third stage held its balance more than 10 mV away from
the stored trip point (C2). In between, MODE changed the idle current by a
factor of 1.04 at ss_cold, because the string drop was already close to the
whole supply (C4).

3.3 Chosen scheme
-----------------

The bias stays self-biased, with the dead zone set by res_high_po and switched
by MODE:

- Stages 1 and 2 are low-threshold devices, which leaves 0.46 V of
  ``VDD - VTn - |VTp|`` at ss_cold. They share one type, one length (0.2 um
  NMOS, 0.35 um PMOS) and one P/N ratio (2.5), so the trip point stored on
  Coff is also the second stage's at every corner. Stage 1 carries 32 uA at
  tt, 9 uA at ss_cold and 60 uA at ff_hot.
- The third stage is a standard NMOS and a long low-threshold PMOS. The pair
  leaves 0.33 V of string drop at ss_cold, and at ff_hot the 0.5 um PMOS
  (0.107 V) still turns off, where a 0.35 um one (0.018 V) conducts at zero
  gate drive. Its 200 uA of slew current at ss_cold brings a 0.4 V step within
  a few mV in about 7 ns.
- The string has an enable switch at each end and a MODE switch across a
  middle segment on each side, a PMOS where the string sits near VDD and an
  NMOS where it sits near ground, so every switch has full gate drive and both
  string ends see the same loading.
- The auto-zero switch and the eight common-mode switches are transmission
  gates (review case C5).

A replica bias with a current-starved second stage was considered. A current
source in series with the second stage raises the impedance at bp and bn by
its own gain, which puts p2 below the crossover, so it was not used. A
regulation loop against a replica third stage, as in "Process Invariant
Biasing of Ring Amplifiers Using Deadzone Regulation Circuit" (Venkatachala et
al., ISCAS 2018), would hold the idle current, but the crossover also carries
A1 A2 and 1/Ut, which rise by about three times from tt to ss_cold, so it was
left for a later revision. The self-biased scheme does not hold the plan's
windows: the idle current spreads by a factor of 35 and the crossover by a
factor of 5 (sections 3.5 and 3.6).

3.4 Failures met in the redesign
--------------------------------

- Auto-zero at ss_cold: the single 0.42 um PMOS left the first-stage gate
  0.8 V off its trip point after the first phase at ss_cold (a time constant
  near 20 ns on 1 pF), so both outputs of the first integrator collapsed by
  0.6 V at the start of a run and the common-mode feedback took over 20 clocks
  to recover (cm_error_mv 225 mV in an own scratch copy of settle_int1 at
  ss_cold). The transmission gate (1 um NMOS, 2 um PMOS) zeroes 1 pF well
  within the phase.
- Common mode from unmatched ratios: a first stage with a P/N ratio of 1.25
  against 2.5 in the second stage gave 49 mV of first-integrator common mode
  at tt and 69 to 84 mV at ff_hot (own scratch decks). The systematic offset
  between the two trip points moves both summing nodes every clock, and the
  common-mode feedback holds the output at Cs1 times that offset over 2 Ccm.
- Short low-threshold third-stage PMOS: at ff_hot it idled at 2 to 3 uA and
  gave a crossover near 700 MHz. The 0.5 um device replaced it.
- Standard third-stage PMOS: at ss_cold its 0.87 V threshold kept it in
  subthreshold until the second stage's PMOS turned fully off, which left an
  asymmetric dead zone of about 8 mV on the pull-up side and a slow creep on
  every rising step.
- Kick from the Cs2 top-plate reset: with a 10 um PMOS, its channel charge
  reached y1 through Cs2 as ph2e fell, and settle_int1 at tt read 2.35 mV, all
  of it in the last 0.1 ns before the end of the phase. A 2 um PMOS gives
  0.19 mV (own scratch runs at tt).
- Second integrator against the drawn cell: its common-mode loop, whose
  feedback factor is about twice the differential one because 2 Ccm equals
  Ci2, went into a limit cycle once 9 fF of wiring loaded d1 and 8 to 17 fF
  each string node (section 11). CL2 is now 1.2 pF.

3.5 Operating point
-------------------

The ringamp_op bench (``make op``) holds both outputs at VCM, auto-zeroes with
the summing nodes at VCM, then sweeps each summing node through 50 mV and reads
the third-stage currents of each half. The idle current is taken where the two
currents are equal, and the input-referred dead zone is the width of the sweep
over which both stay below ten times that current. A measure that finds
nothing fails the run. The next table gives the schematic figures, from
``signoff sim benches/characterise.toml ringamp_op --corner C --schematic``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Idle, fast
     - Dead zone, fast
     - Idle, precise
     - Dead zone, precise
   * - tt
     - 0.131 uA
     - 4.1 mV
     - 0.038 uA
     - 4.9 mV
   * - ss_cold
     - 0.055 uA
     - 0.59 mV
     - 0.029 uA
     - 0.49 mV
   * - ff_hot
     - 1.92 uA
     - 24.2 mV
     - 0.95 uA
     - 27.5 mV

At ff_hot the second stage works in triode with a gain near 3, so the
ten-times criterion spans a wide input range there. The loop gain in section
3.6 is the better guide to the dead zone's effect.

3.6 Loop gain
-------------

The loopgain_int1 and loopgain_int2 benches (``make loopgain``) hold two ring
amplifier halves with the capacitors and on-switches of one integrator in its
integrating phase, the common-mode capacitors through their enable switches
among them, break the loop at each amplifier input with a differential series
source, and set the operating point with a large inductor from each output to
its first-stage gate. They run on the schematic. The next table gives the DC
loop gain, the crossover and the phase margin, from ``signoff sim
benches/characterise.toml loopgain_int1 loopgain_int2 --corner C --schematic
--at mode=0,1`` with the committed cells (CL2 1.2 pF).

.. list-table::
   :header-rows: 1

   * - Load, mode
     - tt
     - ss_cold
     - ff_hot
   * - first, fast
     - 62.2 dB, 47.5 MHz, 78 deg
     - 78.2 dB, 106 MHz, 38 deg
     - 55.8 dB, 234 MHz, 58 deg
   * - first, precise
     - 62.6 dB, 15.2 MHz, 85 deg
     - 78.8 dB, 83.1 MHz, 52 deg
     - 56.5 dB, 156 MHz, 70 deg
   * - second, fast
     - 52.5 dB, 13.8 MHz, 85 deg
     - 69.2 dB, 33.3 MHz, 60 deg
     - 45.5 dB, 80.5 MHz, 71 deg
   * - second, precise
     - 53.0 dB, 4.4 MHz, 89 deg
     - 69.8 dB, 21.2 MHz, 75 deg
     - 46.2 dB, 48.0 MHz, 80 deg

The crossover spreads by a factor of 5 from tt to ff_hot, and the phase margin
of the first loop at ss_cold in fast mode (38 deg) is below what a linear
design would accept. The common-mode enable PMOS of 1.26 um and the dummies on
the outputs (section 4.1) load the outputs more than the minimum switches did,
which took that margin from 28 deg at 123 MHz to 38 deg at 106 MHz. In
transient the ring amplifier does not sit at this small-signal point. Once its
error is inside the dead zone its third stage carries less than the idle
current, so the first integrator's tail at ss_cold is a one-sided creep
(section 4.1), while the second integrator's is ringing across the dead zone
(section 4.3).

4. Integrator settling
======================

4.1 First integrator
--------------------

The settle_int1 row (0.4 mV from 20 ns to the end of the phase, on the
extracted ring amplifier) is missed at every corner. The settle_int1 bench
steps y1 between 0 and +0.4 V differential and reads 0.31 mV at tt, but
steps centred on zero miss the row at tt too (see the last note of this
section). The integrating phase, from the rise to the fall of ph2e, lasts 23.0 ns at
ss_cold, 23.7 ns at tt and 24.0 ns at ff_hot, so the row reads the last 3 to
4 ns of it.

Scratch copies of the generated settle_int1 deck with more nodes saved show
three mechanisms.

- Slew and ringing at ss_cold. On the committed cell the rising step is
  still 250 mV from its end value at 8 ns into the phase and 126 mV at 10 ns,
  overshoots by 29 mV at 12 ns, swings back to 30 mV short at 14 ns, and is
  1.4 mV away at 20 ns (``signoff run signoff/tahra.toml``, settle_int1 at
  ss_cold in fast mode). The string's enable switches clip the third stage's
  gate drive: while a half pulls up, bn sits near ground and bp can fall only
  as far as the enable PMOS at the string's top still conducts, 0.62 to
  0.76 V, so the third-stage PMOS gets 0.86 to 1.0 V of gate drive against its
  0.57 V threshold. While a half pulls down, the enable NMOS holds bn at 0.84
  to 0.95 V, only 0.12 to 0.23 V above the third-stage NMOS's 0.72 V threshold
  (the cell with minimum common-mode switches, extracted).
- Common-mode plates at ss_cold. Through minimum enable switches the plates
  lagged the outputs by 4 to 29 mV at the end of the phase, and the lag fed a
  creep into the summing nodes that the two halves, at different output
  levels, turned into a differential one. The committed cell's wider enable
  is aimed at it; with it the first integrator's tail at ss_cold fell from
  2.95 to 0.78 mV.
- The ph2e edge. At tt and ff_hot the committed cell's differential output
  is within 0.25 mV of its end value from 16 ns on, and the largest
  deviation lies in the last nanosecond, where the edge makes a step. In a
  copy of attempt 13 (below) on the schematic at ff_hot, both summing nodes
  and both outputs jump by about 50 mV together as ph2e falls, and the Cs1
  top plates by 72 and 83 mV. The bottom plates, held through a PMOS to vrefp
  on one side and an NMOS to vrefn on the other, follow by 55 and 66 mV, and
  the differential step (0.27 mV there) changes sign with the DAC state,
  which points to unequal shares of the edge's charge on the two sides.
  Wider reference switches did not lower it (attempt 15), so the share is
  not set by their resistance alone.

The cell's wiring capacitance alone takes the figure from the schematic's to
the extracted one. The extracted netlist with every parasitic capacitor of the
cell deleted reads the schematic's figures within 0.003 mV (tt 0.409, ss_cold
2.037, ff_hot 0.409 mV, and 13.19 mV of common mode at ff_hot, against 0.439,
5.08, 0.495 and 78.7 mV with them). Keeping one group of them at a time, at
ff_hot (error, common mode) and ss_cold (error): the summing nodes' give 0.33
mV, 8.1 mV and 2.07 mV; the offset-capacitor gates' 0.37, 25.0 and 1.86; the
common- mode plates' 0.26, 9.7 and 2.57; the outputs' 0.77, 9.0 and 2.27; the
first- stage outputs, string nodes and bp and bn together 0.38, 44.4 and 2.89;
and the clock, mode and supply nets' 0.60, 43.8 and 2.60. No single group
makes the figure, so the cell's figures depend on its whole loading, and the
schematic has to leave room for it.

The settle benches run at reltol 1e-4 with a step of tclk/250. The next table
records the attempts, each a settle_int1 run in fast mode. Attempts 6 to 9
ran with ``signoff sim signoff/tahra.toml settle_int1 --corner C --at mode=0``
on the extracted cell, and attempts 10 to 15 with ``--schematic`` (S) or on
the extracted cell (E), all in scratch copies. The schematic of the design
committed before attempt 10 read tt 0.412, ss_cold 2.035 and ff_hot 0.408 mV.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - settle_error_mv
     - tail_pp_mv
   * - 1
     - first cut, MODE switch as a PMOS at the top, 9 um fast string, tt
     - 0.94
     - 0.46
   * - 2
     - first cut, 6 um fast string, tt
     - 0.73
     - 1.19
   * - 3
     - first cut, first stage 1.5 times wider, strings of 7 to 11 um, tt
     - 1.11 to 1.75
     - 1.9 to 2.6
   * - 4
     - low-threshold first two stages, standard third stage, one 14 um
       string, first-cut switches and clocks (own scratch copies), ss_cold
     - 2.6 to 8.2
     - 1.4 to 4.6
   * - 5
     - section 3.3, with fast strings of 12 to 18 um, third-stage PMOS of
       6/0.5 to 10/0.8 um and second stage 1.5 and 2 times wider (schematic,
       ``signoff sim ... --schematic``), tt and ss_cold
     - tt 0.41 to 0.81, ss_cold 2.0 to 6.0
     - tt 0.29 to 0.49, ss_cold 1.2 to 3.0
   * - 6
     - 0.5 pF added at each first-integrator output, CL2 2 pF, ss_cold
     - 18.5
     - 5.70
   * - 7
     - common-mode enable NMOS 1.0 um, PMOS 1.26 um
     - tt 0.43, ss_cold 7.31
     - tt 0.43, ss_cold 4.63, ff_hot 0.51
   * - 8
     - common-mode enable PMOS 1.26 um
     - tt 0.35, ss_cold 0.73, ff_hot 0.45
     - tt 0.31, ss_cold 0.57, ff_hot 0.57
   * - 9
     - as 8, with Xtsp and Xtsn PMOS of 5, 7 and 8 um
     - tt 0.39, 0.29, 0.29; ss_cold 6.45, 3.35, 1.90; ff_hot 0.36, 0.33,
       0.33
     - tt 0.67, 0.52, 0.44; ss_cold 4.17, 1.61, 0.84
   * - 10
     - as 8, with the common-mode enables on the early phases (ph2e for the
       first integrator, ph1e for the second), a new pair of cell ports (S)
     - tt 16.2, ss_cold 12.4, ff_hot 15.1
     - tt 16.1, ss_cold 11.9, ff_hot 15.1
   * - 11
     - string enables as transmission gates, so that bp can fall to ground
       and bn rise to VDD (S); and the same with attempt 8
     - tt 0.356, ss_cold 116, ff_hot 0.405; with 8: 0.238, 69.8, 0.368
     - ss_cold 123; with 8: 98.7
   * - 12
     - as 8, with a half-width dummy PMOS on the enable's plate side (S), or
       on its output side (S; committed)
     - plate side: tt 0.199, ss_cold 1.316, ff_hot 0.365; output side:
       0.245, 1.289, 0.359
     - plate side: 0.247, 0.945, 0.365; output side: 0.293, 0.946, 0.359
   * - 13
     - 12, with a low-threshold third-stage NMOS (S, then E)
     - S: tt 0.283, ss_cold 0.538, ff_hot 0.361; E: 0.322, 5.18, 0.430
     - S: 0.330, 0.538, 0.361
   * - 14
     - 13, with Xtsp and Xtsn of 0.42/4, 0.42/6, 6/6, 3/6 and 4/8 um; with a
       5 um dummy PMOS on ph2e at each summing node or top plate; with the
       Cs1 reference switches two and three times wider (all S)
     - tt 0.28 to 0.95, ss_cold 0.38 to 5.5, ff_hot 0.27 to 0.74; none
       below 0.4 mV at all three corners
     - 
   * - 15
     - 12 on the drawn cell, with the Cs1 reference switches (PMOS and NMOS)
       of 8/4, 12/6 and 4/6 um against the committed 4/2 um (E)
     - tt 0.321, 0.328, 0.350; ss_cold 1.95, 2.52, 2.49; ff_hot 0.504,
       0.533, 0.612
     - tt 0.421, 0.430, 0.568; ss_cold 1.14, 1.60, 1.38
   * - committed
     - 12 with the dummy on the output side, drawn cell extracted
     - tt 0.310, ss_cold 1.449, ff_hot 0.425
     - see section 7

Attempt 8 met the first integrator's tail at every corner and settle_int1 at
tt, but it was taken out of the design after a whole ``signoff run
signoff/tahra.toml``: the readings at ±0.75 FS moved from 0.10 to 0.20 %FS at
tt, and dc_neg_fast at ss_cold from 0.089 to 0.332 %FS, over its 0.3 %FS
limit. Attempt 12 finds the cause. The wider PMOS opens at the end of every
integrating phase and leaves on each output a channel charge that follows the
output's level. On the schematic, function_fullscale at tt (``signoff sim
signoff/tahra.toml fullscale --corner tt --at mode=0 --schematic --samples
0``) reads 0.141 %FS with minimum switches, 0.238 %FS with the 1.26 um PMOS
alone, 0.193 %FS with a half-width dummy on each plate, and 0.104 %FS with a
half-width dummy on each output, switched on en so that it turns on as the
enable turns off. The committed cell carries the output-side dummies.

Attempt 11 shows that the clipped gate drive is what keeps the first loop
stable at ss_cold: with the full drive the loop rings, and settle_int1 reads
116 mV with 242 mV of common mode there. At ss_cold the loop-gain bench gives
38 deg of phase margin at 106 MHz in fast mode (section 3.6), so more slew
current needs more phase margin with it. Attempt 13 raised the third stage's
pull-down strength. It met the row on the schematic at tt and ff_hot and
halved it at ss_cold, but the phase margin at ss_cold fell to 13 deg
(``signoff sim benches/characterise.toml loopgain_int1 --corner ss_cold
--schematic``), and on the extracted cell the first integrator read 5.18 mV at
ss_cold while the second integrator's common mode reached 47 mV at tt and 71
mV at ss_cold. Attempt 14 shows no switch size or dummy that removes the ph2e
step at all three corners: every change tried raises the figure at tt or
ff_hot, most of them at all three corners, and the two that lower it at
ss_cold (the dummies on ph2e) raise it above 0.6 mV at tt and ff_hot. Attempt
15 shows that wider reference switches on the drawn cell raise the figure at
every corner.

The row stays on the open list. What is left at ss_cold is slew and phase
margin together, which needs a third stage with more drive and a loop with
more margin at once; the bias analysis of section 3 points to a string
regulated against a replica third stage for that. What is left at ff_hot,
and most of the 0.31 mV at tt, is the ph2e step, which most likely needs
the two sides of Cs1 to take equal shares of the edge's charge whatever the
DAC state.

The bench's own output levels hid the miss at tt. Its clocks alternate
between +0.78 FS with v = -1 and -0.78 FS with v = +1, so y1 starts at 0 and
steps between 0 and +0.4 V differential, and the 0.31 mV that it reads at tt
holds for that range alone. Scratch copies of the settle_int1 deck at tt,
fast mode, on the extracted cell, with nothing changed but the initial y1,
read 0.495 mV for steps between -0.2 and +0.2 V (0.506 mV at a 12.5 ps step
limit) and 0.658 mV for steps between -0.4 and 0 V, while the committed deck
reads 0.310, 0.311 and 0.315 mV at step limits of 0.2 ns, 25 ps and 12.5 ps.
The largest error sits at the very end of the phase, as ph2e falls, and grows
with the output level, which fits the ph2e step above. Steps centred on zero
are the modulator's normal case, so the row is taken as missed at tt, and
the documents state the bench's range beside its tt figure.

4.2 First integrator's common mode at ff_hot
--------------------------------------------

The common mode is read at the fall of ph2e, and about half of it is made on
that edge. The top-plate PMOS lifts both summing nodes by about 44 mV at
ff_hot as it opens, and with the ring amplifier in its dead zone the outputs
rise with them, which gives 40 mV of common mode at ff_hot and 24 mV at tt.
The rest stands before the edge. At ff_hot the second stage balances the third
only with d1 143 to 176 mV below the auto-zeroed trip point, so the summing
nodes sit 11 to 14 mV above VCM in phase 2. The Cs1 top plates are reset to
VCM in every phase 1 and return that offset as common-mode charge each clock,
which the 100 fF Ccm corrects by only 9 % per clock. In precise mode the
outputs also rise about 3 mV during each hold, most likely from the leak of the
third-stage PMOS at 85 C (finding B3 of the design review).

The next table lists the attempts, each a settle_int1 run on the extracted
cell (error, tail and common mode in mV), from scratch copies.

.. list-table::
   :header-rows: 1

   * - Change
     - ff_hot fast
     - ff_hot precise
     - tt fast
   * - minimum common-mode switches (Xtsp 0.42/10 um)
     - 0.50, 0.61, 78.7
     - 0.58, 0.62, 120.3
     - 0.44, 0.40, 34.8
   * - Xtsp 6/6 um
     - 0.79, 1.14, 5.9
     - 0.80, 1.14, 32.9
     - 0.54, 0.78, 26.3
   * - Xtsp 1/1 um
     - 0.58, 0.84, 5.8
     - 0.59, 0.88, 39.7
     - 0.71, 1.15, 13.9
   * - Xtsp 3/4 um
     - 0.51, 0.67, 11.8
     - 0.52, 0.69, 46.8
     - 0.45, 0.84, 13.0
   * - Xtsp 6/6 um, ph2e driver three times wider
     - 0.43, 0.43, 7.4
     - 0.45, 0.45, 30.2
     - 1.08, 1.05, 28.5
   * - Xtsp 4/8 um, Ccm 200 fF
     - 0.63, 0.88, 32.9
     - 0.63, 0.87, 55.2
     - 0.85, 0.47, 6.7

A balanced switch removes the edge's common mode, but every balanced size
tried raised settle_int1 at tt above 0.4 mV, and the 200 fF Ccm broke the
layout's metal3 spacing in the capacitor row. The rows stay open until both
the switch's charge and the phase-2 offset of the summing nodes are reduced.

The committed cell, with the wider common-mode enable and its dummies of
section 4.1, reads 66.1 mV in fast mode and 107.0 mV in precise mode at
ff_hot (section 7). The cell's wiring alone accounts for most of it: the
extracted netlist of the cell with minimum switches read 13.2 mV at ff_hot
without its parasitic capacitors and 78.7 mV with them, and no single group of
them makes the difference (section 4.1). The common-mode feedback's 9 % per
clock turns a few millivolts of common-mode charge per clock into tens of
millivolts of standing error, so a stronger feedback, which needs larger
common-mode capacitors and room for them in the cell's capacitor row, is the
next step.

4.3 Second integrator at ss_cold
--------------------------------

The second integrator's tail at ss_cold is large-signal ringing across the dead
zone. Its third stage swings between sourcing and sinking about every 15 ns,
and what is left in the last 2 ns depends on how many swings fit into the
phase. The small-signal bench gives 60 deg at 33.3 MHz there (section 3.6), so
the swing comes from the dead zone itself, where the loop has no gain until
the error leaves it, and not from the linear margin. At tt it swings with a
period of 6 to 7 ns, so its tail moves between 0.06 and 1 mV with small
changes.

The attempts ran in scratch copies with ``signoff sim signoff/tahra.toml
settle_int2 --corner C --at mode=0`` on the extracted cell. CL2 of 2 pF gave
1.99 mV at ss_cold and raised the tt tail to 0.66 mV. With it, a fast string
of 11 um gave 1.78 mV and a second stage 1.5 times wider 1.99 mV, and CL2 of
3 pF with the first integrator's switches twice as wide gave 4.15 mV. The
wider common-mode switches of attempt 8 in section 4.1 gave 1.46 mV, and with
them CL2 of 1.0 and 1.5 pF gave 5.24 and 3.97 mV. With the committed cell
(attempt 12 of section 4.1) the tail reads 0.70 mV at tt, 1.58 mV at ss_cold
and 0.20 mV at ff_hot, and CL2 of 1.0, 1.5 and 1.8 pF gives 6.84, 0.48 and
0.20 mV at tt, 4.67, 3.84 and 4.06 mV at ss_cold, and 0.15, 0.04 and
0.15 mV at ff_hot. No load tried brings ss_cold within 1 mV. One cell serves
both integrators, so a change aimed at the second loop reaches the first. The
row stays on the open list with the committed figure of section 7.

4.4 Supply ripple at ss_cold
----------------------------

ripple_neg at ss_cold reads 0.266 %FS against its 0.25 %FS limit. The ripple
bench once read 0.199 %FS there, at the sign-off configuration's reltol of
1.5e-3, trtol of 10 and a step limit of tclk/20. At the simulator's default
tolerances the same deck reads 0.228, 0.243, 0.266 and 0.274 %FS at step
limits of 0.8, 0.4, 0.2 and 0.1 ns, so the earlier pass was an artefact of
the solver settings, and the benches read through sinc3 now run with the
settings of section 6.

The shift is a gain loss of about 0.6 %. Under ripple the +0.25 FS reading
falls and the -0.5 FS reading rises. At ss_cold the first integrator leaves
part of each charge transfer undone when ph2e falls, by an amount that
depends little on the step, so it acts as a DC error of the sign of the
larger step, and it grows steeply as the supply falls. A scratch copy of the
settle_int1 deck with the first integrator's internal nodes saved reads
3.94 mV at 1.57 V, 1.45 mV at 1.62 V and 0.74 mV at 1.67 V (``signoff sim``
at ss_cold with ``--at vdd``, extracted cell). At 1.57 V the pull-down half
is the slow one. The enable NMOS at the bottom of the string holds bn near
0.9 V, about 0.18 V above the third-stage NMOS's threshold, so a half pulls
its output down with 20 to 35 uA against about 100 uA when it pulls up. The
third-stage idle current is not the cause. At ss_cold it rises as the supply
falls, from 0.041 uA at 1.67 V to 0.068 uA at 1.57 V (``make op`` settings,
schematic).

The next table lists the attempts, each in fast mode at ss_cold. Figures
marked D come from a drawn and extracted cell through ``signoff sim``, E from
the committed cell's extracted netlist with the devices edited in a copy of
the generated deck, and S from the schematic. The settle figures are the
settle_int1 error at 1.57 and 1.62 V. The ripple figures come from a scratch
configuration without KLU and device bypass, in which the committed cell
reads 0.171 and 0.246 %FS.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Settle error, 1.57 / 1.62 V
     - Other figures
   * - 1
     - bottom string enable as a transmission gate, PMOS 1/0.35 um (S)
     - 24.7 / 85.2 mV
     - the first loop rings at ss_cold
   * - 2
     - third-stage NMOS 2.25 and 3 um (D), 2.25 um with the fast string's end
       segments at 8 um, and 3 um with them at 9 and 10 um (D)
     - 3.41 / 2.38, 3.99 / 5.16, 3.38 / 1.33, 4.07 / 1.96, 4.15 / 0.88 mV
     - tails at 1.62 V of 2.36, 4.74, 1.33, 1.72 and 0.68 mV; with the 10 um
       segments the first integrator's common mode at ff_hot is 75.4 mV
   * - 3
     - bottom enable NMOS 3 um against 1 um (D), 1.2 um (E), and 3 um with its
       string segment at 9.3 um (E)
     - 3.91 / 5.44, 6.00 / 0.56, not run / 4.34 mV
     - ripple 0.051 / 0.076, 0.204 / 0.280 and 0.032 / 0.082 %FS; with 3 um
       the second integrator's tail at tt reads 5.12 mV and its common mode
       73.2 mV, against 0.70 and 13.5 mV
   * - 4
     - Cs1 and Ci1 scaled together by 0.9 and 0.85, k1 kept (E)
     - 1.83 / 0.67, 1.35 / 1.37 mV
     - ripple 0.189 / 0.281 and 0.236 / 0.290 %FS

Only a faster pull-down moves the ripple figure, and every pull-down fast
enough to do so makes the first loop ring at 1.62 V and drives the shared
cell's second loop into a limit cycle. The settle error at 1.57 V does not
predict the ripple figure (attempt 4 halves it and the ripple shift grows),
so the ripple bench itself judges each candidate. The row stays on the open
list. The next step is a pull-down aid that acts only while a half slews and
leaves the small-signal loop alone, or the regulated string of section 3.3.

The figure is known to about 0.015 %FS. The same case at 0.2 ns reads
0.251 and 0.259 %FS with reltol moved by 2 % either way, 0.265 %FS without
device bypass, and 0.246 %FS with the default sparse solver and no bypass,
because any change of the solver moves the chaotic bitstream.

5. Noise estimate
=================

The noise_int1 bench (``make noise``) is an estimate from .noise, as ngspice
has no periodic noise analysis and its devices are silent in transient. It
holds the first integrator in its phase-2 state with noiseless switch
resistances, so only the ring amplifier is noisy, and reads the differential
noise at the summing nodes, which is the charge error that each clock freezes
into Ci1, referred to the input. The flicker part is the 1/f line through the
spectrum at 1 kHz, clipped to the spectrum, and the white part is the rest.
The white part is doubled for the auto-zero sample, and the flicker part is
weighted by 4 sin^2(pi f T/2) for the correlated double sampling. The in-band
share of a per-clock variance is the variance over the oversampling ratio. The
bench passed MODE to the half's modeb port before the redesign, so the first
build's fast and precise lines were swapped; it now drives both.

The next table gives each line's in-band power below the -6 dBFS tone
(0.101 V^2), all estimates from ``signoff sim benches/characterise.toml
noise_int1 --corner C --at mode=0,1`` on the schematic, and the SNDR they imply
with the plan's quantisation (69.6 and 98.8 dB), Cs1 kT/C (82.1 and 88.1 dB),
Coff kT/C (88.9 and 94.9 dB) and second-integrator (93 and 99 dB) lines.

.. list-table::
   :header-rows: 1

   * - Corner and mode
     - White
     - Flicker
     - Amplifier
     - Implied SNDR
   * - tt, fast
     - 82.5 dB
     - 85.9 dB
     - 80.9 dB
     - 69.0 dB
   * - ss_cold, fast
     - 75.1 dB
     - 92.2 dB
     - 75.0 dB
     - 68.3 dB
   * - ff_hot, fast
     - 73.5 dB
     - 81.6 dB
     - 72.9 dB
     - 67.7 dB
   * - tt, precise
     - 92.8 dB
     - 92.4 dB
     - 89.6 dB
     - 84.9 dB
   * - ss_cold, precise
     - 82.5 dB
     - 97.2 dB
     - 82.4 dB
     - 81.0 dB
   * - ff_hot, precise
     - 82.5 dB
     - 87.8 dB
     - 81.4 dB
     - 80.3 dB

In fast mode the estimate falls below 68.5 dB at ss_cold and ff_hot, and at
ff_hot below the specification's 68 dB. Both follow the loop's small-signal
behaviour: at ss_cold the low phase margin peaks the closed-loop noise, and
at ff_hot the crossover above 230 MHz widens its bandwidth. The bench holds
the common-mode capacitors as one capacitor to VCM without their switches, so
the wider common-mode enable of section 4.1 does not enter it. A fast string of
18 um raised the estimate at ss_cold and ff_hot and lowered it at tt by
2.5 dB, but slowed settle_int1 at tt to 0.98 mV (own scratch copies, before
the switches were sized for ss_cold), so it was not taken. The noise stays on
the open list with the loop model, whose rows it feeds.

6. Simulation speed and CI time
===============================

A whole-modulator clock costs about 250 BSIM4 devices through some 100
accepted time points and five Newton iterations each. On a 64-clock run at tt
in fast mode with a step limit of tclk/20, the default sparse solver took
57 s, KLU 39 s, and KLU with device bypass 31 s, with the same time points and
iterations. The sign-off configuration sets ``klu bypass=1`` for every
simulation, a reltol of 1.5e-3 and a trtol of 10, which the power and startup
benches use. The benches read through sinc3 and the settle benches set their
own, as described below. A reading rests on a
chaotic bitstream, so any setting moves the bits, and each setting is judged
on the readings through sinc3, whose own quantisation is about 0.04 %FS.
Against reltol 1e-3, the dc bench's readings at tt moved by at most
0.009 %FS at 1.5e-3 and by 0.034 %FS at 2e-3, so 2e-3 was not taken. The next
table compares one precise-mode dc run at tt (``signoff sim
signoff/tahra.toml dc --corner tt --at mode=1 --samples 0``, three runs side
by side on the same machine).

.. list-table::
   :header-rows: 1

   * - Settings beyond klu, bypass and reltol 1.5e-3
     - CPU time
     - Reading errors at +0.25 and -0.5 FS
   * - none
     - 402 s
     - 0.047, 0.043 %FS
   * - abstol 1e-10
     - 411 s
     - 0.027, 0.074 %FS
   * - trtol 10
     - 306 s
     - 0.026, 0.037 %FS

A looser abstol saved nothing, while trtol 10 saved a quarter of the time and
moved the readings by 0.021 %FS at most, so it was taken. The settle benches
read their figures to 0.1 mV, so they put trtol back to its default of 7.

The settle benches run 36 clocks at reltol 1e-4 with a step limit of
tclk/250. The startup bench holds its step to 0.5 ns in both modes. With the
readout benches' step of tclk/20 (2.5 ns in fast mode, 10 ns in precise
mode), its first runs showed the second integrator's common mode moving by
50 to 80 mV through each integrating phase, so the start-up was read as
80 clocks at tt in fast mode and never at tt in precise mode. With 0.5 ns the
same runs settle cleanly and read 38 and 11 clocks (``signoff sim
signoff/tahra.toml startup --corner tt``, in scratch copies of the deck). A
dc run at tt in fast mode with the same 0.5 ns limit read 0.025 and
0.063 %FS, against 0.038 and 0.057 %FS with tclk/20 (both at trtol 7), a shift
within the sinc3 quantisation of about 0.04 %FS, for 1.6 times the time points,
so the readout benches then kept tclk/20.

Those settings bias the fast-mode readings at ss_cold, where the first
integrator still creeps late in its phase (section 4.4). The benches read
through sinc3 (dc, fullscale, ripple, sine and the transfer target) now run
at the simulator's default reltol of 1e-3 and trtol of 7. In fast mode the
dc bench holds its step to 0.2 ns at every corner, and the fullscale, ripple
and sine benches hold it to 0.2 ns below 1.7 V and 0.8 ns above. Precise mode
keeps tclk/20. Each choice was tested by halving the step at the bench's worst
corner, and at tt for the rows that run only there, and a choice stands where
no reading moves by 0.02 %FS or more. The next table gives the readings of
these tests, from ``signoff sim signoff/tahra.toml BENCH --corner C`` on
scratch copies of the decks with the step and tolerances as parameters, on
the committed design with its extracted ring amplifier. Where a row lists
several figures they are the bench's readings in the order of its figures.

.. list-table::
   :header-rows: 1

   * - Bench, corner, mode
     - Step limits
     - Readings (%FS)
   * - ripple, ss_cold, fast
     - 0.8, 0.4, 0.2, 0.1 ns
     - 0.138 / 0.228, 0.130 / 0.243, 0.165 / 0.266, 0.168 / 0.274
   * - ripple, tt and ff_hot, fast
     - 0.8, 0.4 ns
     - tt 0.002 / 0.008, 0.011 / 0.014; ff_hot 0.005 / 0.007, 0.009 / 0.007
   * - ripple edges 1 and 2, tt
     - 0.8, 0.4 ns
     - 0.047 / 0.005 and 0.005 / 0.011, 0.037 / 0.016 and 0.014 / 0.016
   * - ripple, two mismatch samples, tt
     - 0.8, 0.4 ns
     - largest change 0.015
   * - dc, ss_cold, fast
     - 0.8, 0.4, 0.2, 0.1 ns
     - 0.090 / 0.122, 0.063 / 0.137, 0.063 / 0.140, 0.059 / 0.140
   * - dc, tt and four mismatch samples, fast
     - 0.8, 0.4, 0.2, 0.1 ns
     - largest change 0.025 (0.8 to 0.4 ns), 0.027 (0.4 to 0.2 ns),
       0.017 (0.2 to 0.1 ns)
   * - dc, ss_cold, precise
     - 20, 10, 5, 2.5 ns
     - 0.007 / 0.014, 0.009 / 0.015, 0.008 / 0.011, 0.031 / 0.009
   * - dc, tt and four mismatch samples, precise
     - 10, 5 ns
     - largest change 0.016
   * - fullscale, ss_cold, fast
     - 0.4, 0.2, 0.1 ns
     - 0.173, 0.201, 0.194
   * - fullscale, tt and ff_hot, fast
     - 0.8, 0.4 ns
     - tt 0.042, 0.024; ff_hot 0.068, 0.066
   * - sine, tt, fast
     - 0.8, 0.4, 0.2, 0.1 ns
     - 0.043, 0.041, 0.040, 0.044

At ss_cold the fast-mode readings move in one direction as the step shrinks
and settle below 0.2 ns, which is a bias of the coarse step. At tt the changes
scatter in both directions, by up to about 0.02 %FS whatever the step,
because any change of the solver moves the chaotic bitstream. With reltol
moved by 2 % either way, the ripple readings at tt and 0.2 ns change by up to
0.012 %FS. The ripple edge rows moved by up to 0.040 %FS between 0.1 and
0.05 ns at tt, so a finer step does not shrink that scatter. In precise mode
the sign-off tolerances failed the test at ss_cold (0.017 / 0.083 %FS at
10 ns, 0.060 / 0.011 %FS at 5 ns), which is why the defaults serve both modes.
Tightening the charge tolerance (chgtol 1e-16) or trtol (1) at a coarse step
also passed the halving test on the ripple case at ss_cold, but read 0.22 and
0.21 %FS against 0.27 %FS at fine steps, so the step limit itself is what the
readings need.

The default tolerances cost nothing in precise mode, where a 105-clock dc run
at ss_cold took the same CPU time as at the sign-off settings. In fast mode the
same run took 1.2 to 1.5 times as long at 0.8 ns, 1.5 to 1.9 times at
0.4 ns and 2.2 to 2.7 times at 0.2 ns (own copies of the generated decks run
with ngspice on a loaded machine, against two runs at the sign-off settings).

The timing bench (``make timing``) runs one reading of +0.25 FS, 265 clocks,
at reltol 1e-3 and 1e-4 and reads both through sinc3. At tt, with five other
benches sharing the machine, it took 0.71 s of CPU per clock in both modes,
and the readings did not move between the two tolerances.

Earlier designs, before the loop model, the agreement runs and the flow
joined CI, took 1,158 to 1,930 s of wall time and 7,315 to 11,625 s of CPU
time (user plus system) per ``.ci/run`` on eight cores, and the dc bench then
took 52 % of the simulation time, ripple 25 %, and fullscale and startup 6 %
each. Two whole ``signoff run signoff/tahra.toml`` runs of earlier designs,
each beside a ``make crossings``, took 11,675 s and 9,804 s of CPU time, and
one beside the crossings and up to twelve scratch simulations 19,953 s, so
CPU time on this machine grows with its load.

With the loop model, the agreement runs and the decimator's flow added, one
whole ``signoff run signoff/tahra.toml`` on six cores, beside the model
records of section 14 on two more, took 3,452 s of wall time and 18,288 s of
CPU time at the settings of then. The figures of section 14 come from it.
Summed over their runs, the benches took these wall times: dc 5,465 s,
ripple 3,839 s, agreement 2,163 s, model 2,098 s, fullscale 979 s, startup
964 s, sine 645 s, settle_int1 622 s, settle_int2 439 s, sinc3_flow 426 s and
power 174 s. The model bench has since dropped its second seed, which the
model records still run, and the planted model fault runs at tt alone. Before
the readout settings above, a ``.ci/run`` of the circuit now committed (fresh
clone, empty HOME) took 1,430 s of wall time and 9,401 s of CPU time on an
eight-core machine, and 4,391 s (73 minutes) and 8,410 s on two of its cores
(``taskset -c 0,1``). Those figures and the ones below differ by more than
the settings' cost explains, so the machines of the two sets of runs differ
in speed; no CI run has timed both settings on one machine.

The readout settings raise the cost of a fast-mode clock. A 63-clock dc run
at tt in fast mode, four copies side by side (own copies of the generated
deck, ngspice with one thread each), took 36.7 s of user time at the
sign-off configuration's settings and, at the default tolerances, 58.4 s
with a 0.8 ns step, 66.0 s with 0.4 ns and 86.6 s with 0.2 ns. Timings on
the machine of these runs scatter: the same run at the sign-off settings
took 34.6 to 52.9 s in four more runs, each on its own core beside a
two-core CI run, so these ratios are known to about a quarter.

On that machine the ``.ci/run`` of the design as committed does not end in
time. On its eight cores a run was stopped after 75 minutes, with the model
and agreement benches and eight of the fourteen dc runs done and the
remaining dc runs and the ripple bench under way. Its dc runs took 1,595 to
2,037 s of wall time each in fast mode and 923 to 1,258 s in precise mode,
and its agreement runs 783 to 1,190 s, with eight simulations side by side.
On two cores (``taskset -c 0,1``, with the other cores idle but for about
40 minutes of single timing runs) a run was stopped after 5,489 s, having
spent 10,556 s of CPU time (user plus system) and finished the model and
agreement benches and the dc bench's six corner runs. Its dc runs took 1,057
to 1,140 s each in fast mode and 568 to 722 s in precise mode, and its
agreement runs 459 to 812 s. Scaled from these runs by their clock counts
and steps, the eight dc mismatch runs, the ripple, fullscale and sine
benches and the rest need about 21,000 s of CPU time more, so the whole run
needs about 32,000 s, some four and a half hours on two cores, against the
120 minutes CI is given and the 90 minutes the project holds it to. The CI
time stays on the open list.

Three coarser steps pass the halving test but are not taken yet. The dc
bench at ff_hot in fast mode read 0.011 / 0.029 %FS at 0.8 ns, 0.018 /
0.025 %FS at 0.4 ns and 0.011 / 0.026 %FS at 0.2 ns, and by the timing
above 0.8 ns takes about a third less time than 0.2 ns; at ss_cold it passes
at 0.4 ns (table above); and in precise mode at tt it read 0.011 / 0.048 %FS with a tclk/10 step against 0.012 /
0.056 %FS with tclk/20 (own copies of the CI run's generated decks). Together
they would save under a tenth of the CI's CPU time. The readout rows at tt
need 0.2 ns in the dc bench, where coarser steps moved the readings of tt and
its mismatch samples by up to 0.025 and 0.027 %FS.

CPU time on this machine also depends on how many simulations share it. A
64-clock dc run at tt in fast mode took 25.6 s of user time alone, 24.4 and
24.6 s with two copies side by side, and 34.6 to 41.4 s (38.9 s on average)
with eight copies side by side on the eight cores (own copies of one signoff
deck, run with ngspice directly). ``signoff run`` uses every core, so a CI run
here spends about 1.5 times the CPU time per simulation that the same work
takes on two cores.

7. Corners
==========

The next table gives every transistor row at the three corners, from one
``signoff run signoff/tahra.toml`` of the committed design at the readout
settings of section 6, with the ring amplifier extracted from its layout and
the other blocks as schematics. The rows not read through sinc3 gave the same
figures there as in the run before those settings changed (1,856 s of wall
time and 13,230 s of CPU time alone on the 8-core machine). Rows with mismatch
give the worst of their fixed-seed samples at tt. Figures in bold miss their
limit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - dc_pos_fast, dc_neg_fast
     - 0.3 %FS
     - 0.026, 0.029
     - 0.063, 0.140
     - 0.011, 0.026
   * - dc_pos_precise, dc_neg_precise
     - 0.3 %FS
     - 0.012, 0.056
     - 0.009, 0.015
     - 0.033, 0.092
   * - dc rows, four mismatch samples, fast and precise
     - 0.3 %FS
     - 0.040, 0.052
     -
     -
   * - ripple_pos, ripple_neg
     - 0.25 %FS
     - 0.002, 0.008
     - 0.165, **0.266**
     - 0.005, 0.007
   * - ripple rows, later edges and two mismatch samples
     - 0.25 %FS
     - 0.047
     -
     -
   * - function_fullscale
     - 0.5 %FS
     - 0.053
     - 0.201
     - 0.066
   * - function_typical
     - 0.5 %FS
     - 0.044
     -
     -
   * - settle_int1
     - 0.4 mV
     - 0.310
     - **1.449**
     - **0.425**
   * - int1_stable_fast, int1_stable_precise
     - 1 mV
     - 0.391, 0.392
     - 0.783, 0.334
     - 0.545, 0.551
   * - int2_stable_fast, int2_stable_precise
     - 1 mV
     - 0.697, 0.083
     - **1.576**, 0.371
     - 0.197, 0.041
   * - int1_cm_fast, int1_cm_precise
     - 50 mV
     - 26.3, 32.0
     - 4.2, 6.5
     - **66.1**, **107.0**
   * - int2_cm_fast, int2_cm_precise
     - 50 mV
     - 13.5, 16.5
     - 16.2, 4.8
     - 25.8, 33.9
   * - startup_fast, startup_precise
     - 64 clocks
     - 39, 11
     - 40, 12
     - 39, **never**
   * - power_fast, power_precise
     - 1.5, 0.5 mW
     - 0.458, 0.386
     -
     -

The misses have three causes. At ss_cold in fast mode the first integrator
is still slewing and ringing late in its phase, which also costs the ripple
row its gain at the low supply, and the second rings across its dead zone
(sections 4.1, 4.3 and 4.4). At tt and ff_hot what is left of the
first integrator's error is the step that the ph2e edge makes (section 4.1).
At ff_hot the first integrator's common mode is made by the top-plate switch's
charge and the summing nodes' offset in phase 2 (section 4.2), and the
precise-mode start-up waits on it.

The readings at ss_cold in fast mode rest on an integrator that is still
moving late in its phase, so they depend on the solver's step (section 6).
With the readout settings of section 6 the dc errors at ss_cold in fast mode
doubled against the sign-off settings (0.027 and 0.067 %FS before), and
ripple_neg there reads 0.266 %FS, over its limit (section 4.4).

The zero-input reading over the four mismatch samples spans -1.07 to
1.53 %FS (mean and three sigma) in fast mode and -1.03 to 1.49 %FS in precise
mode, a figure the specification only reports. With minimum common-mode
switches it spanned -0.41 to 0.64 and -0.36 to 0.58 %FS. No run has isolated
the cause of the wider spread. A likely one is the mismatch between each
enable PMOS and its dummy, separate devices whose channel charges no longer
cancel, which grows with their size. The dc rows, which take the reading
against the input, stay within 0.052 %FS over the same samples.

8. Crossings
============

``make crossings`` runs each block's shortest bench once at the crossings of
the specification's ranges: ss at -40 C and 1.98 V (ss198), ff at 85 C and
1.62 V (ff162), and typical transistors with the passives' high and low
corners (rc_high, rc_low). settle_int1 runs on the extracted ring amplifier,
and the ring amplifier's operating point and loop gain on the schematic. The
next table gives the figures of one ``make crossings`` of the committed
design, in fast mode unless a mode is named. Figures in bold miss a row of the
specification.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss198
     - ff162
     - rc_high
     - rc_low
   * - Third-stage idle current, fast and precise
     - 0.0013, 0.00006 uA
     - 1.65, 1.02 uA
     - 0.081, 0.022 uA
     - 0.232, 0.074 uA
   * - Input-referred dead zone, fast
     - 1.2 mV
     - 13.0 mV
     - 4.4 mV
     - 3.8 mV
   * - First loop: DC gain, crossover, phase margin
     - 70.9 dB, 1.23 MHz, 87 deg
     - 56.0 dB, 230 MHz, 56 deg
     - 62.1 dB, 26.2 MHz, 84 deg
     - 62.4 dB, 90.7 MHz, 68 deg
   * - Second loop: DC gain, crossover, phase margin
     - 61.9 dB, 0.35 MHz, 90 deg
     - 45.7 dB, 80.1 MHz, 66 deg
     - 53.0 dB, 7.5 MHz, 88 deg
     - 52.1 dB, 27.9 MHz, 80 deg
   * - settle_int1 error and tail (limits 0.4 and 1 mV)
     - **1.17**, **1.03** mV
     - 0.34, 0.48 mV
     - **0.66**, 0.39 mV
     - 0.30, 0.39 mV
   * - First integrator common mode, fast and precise
     - 7.3, 6.7 mV
     - 26.5, 44.5 mV
     - 29.1, 34.3 mV
     - 23.2, 28.0 mV
   * - Comparator decision at 1 mV
     - 0.35 ns
     - 0.29 ns
     - 0.30 ns
     - 0.30 ns
   * - Input switch on-resistance, worst
     - 535 Ohm
     - 567 Ohm
     - 542 Ohm
     - 542 Ohm
   * - VCM switch on-resistance at 0.9 V
     - 2.28 kOhm
     - 1.07 kOhm
     - 1.28 kOhm
     - 1.28 kOhm

Every row of the switch, comparator and clock generator benches is met at
every crossing, and no 30 uV decision ends after ph2 rises. The ring amplifier
is the block that moves. At ss198 the whole supply less the thresholds is
large while the transistors are slow and cold, so the string's drop leaves
the third stage idling at 1.3 nA in fast mode and the loop crosses over at
1.23 MHz. The integrator then settles by slewing and by the second stage's
own gain: settle_int1 reads 1.17 mV and the first integrator's tail 1.03 mV,
against 0.62 and 0.37 mV with minimum common-mode switches, so the wider
enable that serves ss_cold at 1.62 V costs this crossing. A loop this slow
does not recover from a disturbance within a clock. At ff162 every figure is
now met, with the precise-mode common mode at 44.5 mV (53.3 mV with minimum
switches). With the passives high, the string's drop grows by 10 % and the
idle current falls to 0.081 uA, and settle_int1 at 0.66 mV misses as the
first integrator's approach slows (1.22 mV with minimum switches). The two
missed crossings are kept on the open list as crossing_cold_high_supply and
crossing_passives_high. The tt_rc_high and tt_rc_low corners are added in
benches/characterise.toml, since the locked corners hold transistors and
passives together.

The table comes from one ``make crossings`` of the committed design, which
took 4,222 s of wall time and 5,421 s of CPU time beside other runs on the
same machine, and exited non-zero for the two missed crossings.

9. Switches and clock generator
===============================

The integrators' switches are sized for ss_cold from switch_tg_tb, which gives
each switch size's on-resistance and, with copies of each switch on its own
capacitor driven by the modulator's real phases, its residual ahead of the
phase edge. Every switch that rests at VCM is a 0.42/10 um transmission gate,
2.5 kOhm at 0.9 V at ss_cold, except the Cs2 top-plate reset (0.42/2 um). The
input gates are 7/14 um, 1.8 kOhm at worst from 0.45 to 1.35 V, and the Cd2
bottom-plate gate is 3/9 um (2.7 kOhm). Three switches stay above the plan's
3 kOhm, because their channel charge reaches an integrator's state and their
100 fF settles well inside the phase: the Cs2 input gate (1/2 um, 13 to
16 kOhm), the Cs2 bottom-plate joining gate (2/4 um, 6.5 kOhm) and the Cs2
top-plate reset. The failures met were these.

- NFET charge at the end of the phase: gates at VCM sized as balanced
  transmission gates (3/9 um) raised the first integrator's tail at tt from
  0.70 to 1.19 mV, because the NFETs on ph2e turn off inside the measurement
  window, ahead of their PFETs. The tail followed that NFET's width (1.19,
  0.91, 0.65 and 0.43 mV for 3, 2, 1 and 0.42 um), so gates at VCM have a
  minimum NFET and the PFET alone sets the on-resistance.
- Gain error from the Cs2 input gate: at 3/9 um it gave a 0.5 % gain error at
  tt (dc +0.143 and -0.235 %FS). It opens on the edge that disables the first
  amplifier, so part of its charge, which follows y1, stays in Ci1 and acts as
  a leak. It is 1/2 um again.
- Common mode from the Cs2 joining gate: at 3/9 um it raised the second
  integrator's common mode at ff_hot from 32 to 58 mV, as its charge is drawn
  through Cs2 from Ci2 every clock. It is 2/4 um.
- Cs2 top-plate reset: with the redesigned amplifier its 10 um PFET kicked y1
  by about 2 mV through Cs2 as Cs2 sampled (section 3.4). It is 0.42/2 um.
- Early-complement skew: on the real loads the early complements lagged their
  early phases by 0.14 to 0.17 ns at ss_cold, because the early phases carry
  about 2 fF of gates and the complements 60 fF of PFETs one stage later. The
  early-phase drivers are now minimum size and the complement paths stronger.
- Comparator clock: with phc rising on ph1, a 30 uV decision at ss_cold ended
  0.56 ns after ph2 began to close its switches. phc now rises as ph1e falls,
  once the second integrator's charge transfer has ended, and the slack is at
  least 0.44 ns at every corner and crossing.
- Comparator bench net names: the comparator's input nets were named inp and
  inn, which SPICE took as the integrator's INP and INN; they are cin_p and
  cin_n.
- Switch bench reading instant: residuals read at the 90 % crossing of the
  phase included the opening edge's kick through the gate overlap (0.7 mV on
  Cs1 at tt); they are read 0.1 ns earlier.

The next table gives the block figures on the schematic, from ``signoff sim
benches/characterise.toml BENCH --corner C``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Input switch on-resistance, worst
     - 542 Ohm
     - 1.79 kOhm
     - 375 Ohm
   * - VCM switch on-resistance at 0.9 V
     - 1.28 kOhm
     - 2.53 kOhm
     - 925 Ohm
   * - Gap ph1 to ph2
     - 0.80 ns
     - 1.17 ns
     - 0.64 ns
   * - Early lead, ph1e and ph2e
     - 0.42 and 0.43 ns
     - 0.67 and 0.67 ns
     - 0.32 and 0.33 ns
   * - Integrating phase, fast
     - 23.8 ns
     - 23.2 ns
     - 24.0 ns
   * - Comparator decision at 1 mV
     - 0.30 ns
     - 0.52 ns
     - 0.22 ns
   * - 30 uV decisions late, slack before ph2
     - 0, 0.69 ns
     - 0, 0.52 ns
     - 0, 0.53 ns
   * - Clock generator power, fast
     - 36.0 uW
     - 26.5 uW
     - 53.6 uW

10. Start-up
============

The startup bench starts every node at 0 V (uic) and ramps the supply from
0 V in 2 us with the clock running. The references, VCM, inputs and MODE ramp
with the supply through their own impedances, and the clock's high level
follows the bench supply, as from a CMOS driver on the same rail, so no pin is
driven above the supply. The first build solved an operating point with VDD at
0 V while those sources were already applied, so internal nodes started
charged and pins stood above the supply. With the clock following the supply,
its first pulses stay below half the final level, so clocks are counted from
the start of the ramp, the early edges placed whole periods before the first
detected one.

The bench holds its step to 0.5 ns (section 6). The figure counts clocks from
the start of the ramp, and a clock counts as settled once the supply is above
95 % of its final value and both integrators' outputs are within 50 mV of VCM
in common mode and within 0.7 V differentially, for that clock and every later
one. In fast mode the ramp itself takes 40 clocks, and the modulator is settled
as soon as the supply is (38, 40 and 39 clocks at tt, ss_cold and ff_hot). In precise mode the ramp takes 10
clocks, and the modulator settles in 11 clocks at tt and 12 at ss_cold. At ff_hot in
precise mode the first integrator's common mode stays 83 mV off VCM, as in
its int1_cm_precise row, so it never settles within the 100 clocks of the
record.

11. Ring amplifier layout
=========================

The ring amplifier is drawn by layout/ringamp.tcl in Magic from the kit's
device generators. The two halves mirror about one axis, with the mode
inverter on the axis, both offset capacitors, the four common-mode capacitors,
the sixteen common-mode switch devices and the four dummies on the outputs
mirrored too. The two dead-zone strings
alternate bar by bar in one row, with a 4 um dummy bar tied to vss at each
end. The transistors are not interleaved across the axis: split devices drawn
common-centroid carried d1, bp and bn across the axis, and settle_int1 rose
to 7.6 mV at tt and 58 mV at ss_cold on the extracted cell, while the halves,
each auto-zeroed, gain little from interleaving. The failures met were these.

- Resistors read 10 % high: the schematic used the generic res_high_po model
  while the generator draws res_high_po_0p35. With res_high_po_0p35 in the
  schematic, each extracted bar equals its schematic resistor (8350.7 Ohm for
  7 um and 5042.8 Ohm for 4 um at tt).
- Output coupled back to the first stage: the first drawn cell ran each
  output's link 1.6 um from its own half's d1, and the extraction gave 1.26 fF
  from each output to d1. Two inversions lie between d1 and the output, so this
  closes a positive loop around the second and third stages. The d1 tracks now
  lie next to their own row with a quiet net beside them, and the coupling is
  0.007 fF.
- Common-mode limit cycle of the second integrator: with the drawn cell, the
  second integrator's outputs swung together by about 260 mV at tt with a
  period of 4.5 ns. The drawn cell carries 9 fF at d1 and 8 to 17 fF at each
  string node; the schematic stays stable with 3 fF more at each and cycles
  with 5 fF more. CL2 was raised from 0.6 to 1.2 pF, which gives a tail of
  0.06 mV at tt on the extracted cell.
- First integrator's common mode at ff_hot: with minimum common-mode switches
  it read 78.7 mV on the extracted cell, against 13.3 mV on the schematic, and
  the committed cell reads 66.1 mV. The plates' imbalance is not the cause
  (83 mV with all wiring at the plates removed). Without the wiring at d1 it
  is 48 mV, so it grows with the loading of the internal nodes. Sections 4.1
  and 4.2 give its mechanism, and it stays on the open list.
- Rule faults met while drawing: a well notch beside the auto-zero switch, a
  metal1 notch at the resistor heads, a via stack alone under metal3's minimum
  area, link vias against metal3 risers of the capacitors (met3.2), and MIM
  spacing to unrelated metal3 (capm.11). Each was mended in the script.

The drawn cell holds 60 devices and measures 4,223 um^2 (ringamp.area_um2)
with 479 fF of wiring (ringamp.wiring_fF), from ``signoff run
signoff/ringamp.toml``. The picture
doc/ringamp_layout.png is made by ``make layout-picture``.

12. Planted faults
==================

Each planted fault is a patch that signoff applies to a copy of the project.
The ring amplifier is simulated from its layout, so a slip in its schematic
no longer reaches the rows, so the circuit faults are slips in the
integrators and the layout fault is a slip in the layout script. The next table
gives each fault's effect, from the faults check of ``signoff run``. The
common-mode fault aims at the second integrator, whose common-mode rows pass
at every corner, since the first integrator's common-mode row still misses at
ff_hot.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Aimed at
     - Effect
   * - integrator2_summing_reset_to_ground
     - the second integrator's summing nodes held at ground instead of VCM
       while its amplifier auto-zeroes
     - int2_cm_fast
     - 188 to 267 mV over the three corners, against 13 to 26 mV
   * - integrator1_feedback_cap_tenth
     - Ci1 drawn 9.95 um square instead of 31.47 um
     - int1_stable_precise
     - 4.71 to 7.80 mV over the three corners, against 0.33 to 0.55 mV
   * - ringamp_cap_top_via_missing
     - the via3 under each MIM top-plate stub left out of the layout script
     - lvs (signoff/ringamp.toml)
     - LVS mismatch
   * - sinc3_counter_kept_on_ratio_change
     - a ratio change leaves the sample counter running
     - decimator_bench
     - failures counted by the bench
   * - integrator2_dac_cap_as_cs2
     - Cd2 drawn with Cs2's geometry, 100 fF in place of 25 fF
     - sndr_fast_typical (model)
     - 61.3 dB at tt against 69.1 dB without it (model), the only corner it runs at

13. Blocks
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

14. Loop model
==============

The loop model (model/tahra_loop.sv) is a real-number SystemVerilog
description of the two integrators, the comparator and the DAC, one clock per
step, run in Icarus. Its equations, in units of full scale, are these.

.. code-block:: text

    s1      = g1 (u + e_cs1 + e_amp1) - d1(v) + o1
    y1[n+1] = (1 - l1) y1[n] + s1 - z1 sign(s1) - r1 s1 |s1|
    s2      = g2 (y1[n+1] + e_cs2 + e_amp2) - d2(v) + o2
    y2[n+1] = (1 - l2) y2[n] + s2 - z2 sign(s2) - r2 s2 |s2|
    v[n+1]  = sign(y2[n+1] + c_off + v[n] c_hys / 2)

The model and agreement benches each fit these parameters at their own corner
from block simulations through signoff's header and netlist, with the ring
amplifier extracted (scripts/characterise.py). The decks are in benches/model.

- int_steps: both integrators with the clock generator, the DAC latch and the
  comparator as load, driven open loop for 40 clocks by a fixed pseudo-random
  sequence of inputs from -0.75 to +0.75 FS and decisions chosen to keep y1
  and y2 within 0.5 FS. y1 and y2 are read a quarter clock after their
  top-plate switches open. Each integrator's gain, DAC step, leak, offset,
  dead zone and settling term come from a linear least-squares fit. Every
  first step has the sign of -v, so the first dead zone cannot be told from
  the DAC step and is carried by it. The second is fitted where enough steps
  go against its DAC, and carried by the DAC in the same way otherwise.
- cmp_trip: the comparator with its real clock and a slow differential ramp
  up and down across zero, 50 uV per decision, read for its offset and
  hysteresis.
- noise_amp: .noise of each integrator in its integrating phase, on the
  schematic half of the ring amplifier, because the drawn cell has no port at
  the offset-storage gate where the auto-zero sets the operating point. The
  flicker part is the 1/f line through the spectrum at 1 kHz, the white part
  is doubled and the flicker part shaped for the correlated double sampling,
  as in section 5, and the result is the per-clock white variance that puts
  the same power in band.
- ktc: .noise of each sampling network (switch and capacitor) integrated over
  frequency, for the sampling and the transfer phase.

The steps deck runs at reltol 3e-4 and took 61 to 69 s of CPU. Against
reltol 1e-4 its first integrator's modelled steps moved by at most 1.2e-5 FS
and its second's by 4.8e-4 FS, inside that integrator's own fit residual.
The first integrator fits to 6e-6 to 2e-5 FS rms, except at ss_cold in fast
mode (1.8e-4 FS), where its late ringing is the settle_int1 miss. The second
integrator fits to 1.5e-4 to 2.9e-3 FS rms. Its output still creeps by about
0.25 mV/ns when its phase ends, by an amount that depends on history, and no
static term tried (cubic and absolute step, previous step, y2 squared, y2
times the step, comparator kickback) removed it. Its error enters the loop
after the first integrator's gain, so it is first-order shaped. The comparator
reads zero offset and hysteresis to within the ramp's 5.6e-5 FS at every
corner, as a matched StrongArm latch should without mismatch. Note that the
comparator decides before y2 makes a post-phase step of up to 3.5e-3 FS at tt,
which the model's equations do not carry.

The SNDR follows the plan's definition (mean removed, Hann window, three bins
each side of the tone as signal, bins 3 to the band edge as noise) in
scripts/spectrum.py, on 1,048,576 clocks in fast mode and 4,194,304 in
precise mode, which keeps 8,192 bins in band. At the estimated noise, eight
seeds scattered by 0.075 and 0.073 dB rms (largest pair 0.20 and 0.23 dB),
against 0.37 and 0.24 dB rms at 65,536 clocks. In the whole run of section
6 the model bench also ran a second seed at every corner, which moved the
SNDR by 0.13 dB or less. The bench now runs one seed to save CI time, and
``make model-records`` runs both. With ideal parameters the model gives
69.59 dB in fast mode on 65,536 clocks, as the plan, and 99.86 dB in precise
mode, 1.06 dB above the plan's 98.8 dB. Its bits equal scripts/ideal_loop.py
bit for bit, and the precise figure moves by about 1 dB with the tone's
starting phase.

Each noise line below the tone comes from its source's variance and its
transfer to the input over the measurement's own bins (white at the input for
Cs1 and the first amplifier, first-order shaped through the first integrator
for Cs2 and the second amplifier), and a run with one source alone agreed within
0.5 dB. The quantisation line is a noiseless run. The next table gives the
model bench's figures from the whole ``signoff run signoff/tahra.toml`` of
section 6. The noise lines are estimates from .noise.

.. list-table::
   :header-rows: 1

   * - Corner and mode
     - SNDR (second seed)
     - Quantisation
     - Cs1 kT/C
     - First amplifier
     - Cs2 kT/C
     - Second amplifier
   * - tt, fast
     - 69.13 (69.01) dB
     - 69.86 dB
     - 83.98 dB
     - 77.48 dB
     - 94.98 dB
     - 89.69 dB
   * - ss_cold, fast
     - **67.26** (67.36) dB
     - 69.74 dB
     - 86.04 dB
     - 71.09 dB
     - 97.42 dB
     - 86.66 dB
   * - ff_hot, fast
     - **67.65** (67.52) dB
     - 69.93 dB
     - 82.54 dB
     - 71.86 dB
     - 93.45 dB
     - 83.25 dB
   * - tt, precise
     - 84.42 (84.47) dB
     - 97.85 dB
     - 90.00 dB
     - 86.17 dB
     - 113.05 dB
     - 108.81 dB
   * - ss_cold, precise
     - 79.90 (79.95) dB
     - 98.09 dB
     - 92.06 dB
     - 80.24 dB
     - 115.48 dB
     - 107.53 dB
   * - ff_hot, precise
     - 78.71 (78.76) dB
     - 98.82 dB
     - 88.56 dB
     - 79.23 dB
     - 111.50 dB
     - 102.80 dB

Precise mode meets its 76 dB at every corner and its 82 dB stretch at tt
only. Fast mode meets 68 dB at tt only. At ss_cold and ff_hot the first ring
amplifier's line falls to 71.1 and 71.9 dB, 6 dB worse than at tt, on top of
a quantisation line near 69.9 dB, which leaves 67.3 and 67.6 dB. Both follow
the loop's small-signal behaviour of section 5: at ss_cold the 38 deg phase
margin peaks the closed-loop noise, and at ff_hot the crossover above 230 MHz
widens its bandwidth. This estimate reads the held step, not the summing
node, and comes out 1.5 times the noise_int1 figure at tt. No design change
has been tried against it yet, so sndr_fast stays on the open list with its
figures and no attempt recorded.

The model's records too long for CI are make targets. ``make model-records``
runs the DC transfer over 41 levels from -0.8 to +0.8 FS (read through sinc3
at ratio 64 after 256 clocks, and as the mean over 65,536 clocks, noiseless)
and the long spectrum at each corner and mode, each on parameters fitted at
its own corner with the sign-off solver settings. Its long spectra repeat the
model bench's SNDR figures to the last digit. The next table gives the
largest transfer error of its run on the committed design.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fast, sinc3 / mean
     - Precise, sinc3 / mean
   * - tt
     - 0.037 / 0.029 %FS
     - 0.045 / 0.039 %FS
   * - ss_cold
     - 0.092 / 0.078 %FS
     - 0.029 / 0.004 %FS
   * - ff_hot
     - 0.060 / 0.041 %FS
     - 0.183 / 0.172 %FS

At ff_hot in precise mode the error is mostly a gain error, from +0.17 %FS at
-0.8 FS to -0.11 %FS at +0.8 FS, which goes with that fit's first-integrator
leak of 1.6e-3 per clock, the largest of the six. A first run of these records
from benches/characterise.toml, which has no solver settings of its own, fitted
at the simulator's default tolerances and gave SNDR figures up to 0.2 dB apart
from the model bench's, with the second integrator's settle term at -0.0098
against -0.0017 at tt. The records now run from benches/records.toml, which
includes the sign-off configuration.

15. Model against transistors
=============================

The agreement bench fits the model at its corner as the model bench does, and
runs the whole modulator in the fullscale bench's deck at +0.25 and -0.5 FS,
256 clocks each after 8 at zero. Both bitstreams are read by
scripts/readout.py through rtl/sinc3.sv at ratio 64, and the model runs
noiseless, since the transistors' devices are silent in transient. The model
takes the same input sequence. DOUT at the rising edge of clock m carries the
decision of clock m - 1, which is the model's bit m - 2, and with that
alignment the first 13 bits of the +0.25 FS segment at tt agree bit for bit
before the two chaotic bitstreams part. The readings are compared without
subtracting the zero-input reading, so the model's offsets are tested too.
The next table gives the raw readings and their largest difference, from the
whole ``signoff run`` of section 7, with the transistors at the readout
settings of section 6.

.. list-table::
   :header-rows: 1

   * - Corner and mode
     - Transistors, +0.25 / -0.5 FS
     - Model, +0.25 / -0.5 FS
     - Largest difference
   * - tt, fast
     - 25.0206 / -50.0191 %
     - 25.0076 / -49.9977 %
     - 0.021 %FS
   * - ss_cold, fast
     - 25.0526 / -50.1534 %
     - 25.0336 / -50.0671 %
     - 0.086 %FS
   * - ff_hot, fast
     - 25.0053 / -49.9596 %
     - 25.0069 / -49.9741 %
     - 0.014 %FS
   * - tt, precise
     - 25.0305 / -50.0267 %
     - 25.0160 / -50.0076 %
     - 0.019 %FS
   * - ss_cold, precise
     - 25.0282 / -49.9832 %
     - 24.9908 / -49.9985 %
     - 0.037 %FS
   * - ff_hot, precise
     - 24.9969 / -49.8764 %
     - 24.9802 / -49.8878 %
     - 0.017 %FS

The worst case is ss_cold in fast mode, where the transistors read the
-0.5 FS input 0.086 %FS further from zero than the model. The first integrator slews
and rings late in its phase there (section 4.1), and its fit residual is the
largest of all corners (1.8e-4 FS), so the model's settling term carries that
behaviour only in part. The fit takes no
reading of the whole modulator, so the model must agree at any level in range,
and the 41-level transfer of ``make model-records`` shows how it reads between
the two levels.

The planted fault integrator2_dac_cap_as_cs2 draws Cd2 with Cs2's geometry.
The fit then reads the second DAC step as 0.495 FS in place of 0.125 FS at
tt, and the model's fast-mode SNDR falls to 61.3 dB. The fault runs against
sndr_fast_typical, the project's tt row of the same figure, because
sndr_fast misses at ss_cold and ff_hot without it. No transistor row was run
with this fault.

16. Decimator flow
==================

The sinc3 decimator is taken through the stock OpenROAD flow on sky130hd with
the sky130_fd_sc_hd cells by ``make sinc3-flow``, the command of the
sinc3_flow bench. The settings are in flow/config.mk and the constraints in
flow/sinc3.sdc. The flow runs from a clean build/flow and writes nothing
elsewhere. Yosys reads the RTL through slang and maps it for area, because
the 50 ns clock leaves ample slack. The floorplan is at 40 % utilisation,
setup and hold are repaired with 0.1 ns margins, and the router's seed is
fixed (OR_SEED 42), on two threads.

The flow repairs timing at two corners, both cold, as listed in the next
table. At 1.6 V the slow view is slower at -40 C than at 100 C, and the fast
view at -40 C is the quicker one at light loads.

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty view
   * - slow
     - sky130_fd_sc_hd__ss_n40C_1v60
   * - fast
     - sky130_fd_sc_hd__ff_n40C_1v95

The clock is constrained at the fast mode's 20 MHz (50 ns). DIN comes from
the DAC latch, which changes it a few ns after the falling edge of CLK, so it
is launched by the falling edge with a maximum of 5 ns and a minimum of
0.3 ns. RATIO and RST_N come from registers on the same clock and the words
are read by one, so these ports have 10 ns maximum and 0 ns minimum budgets
from the rising edge. Every input is driven by a buf_2 and every output
carries 5 fF. The SDC sets the 5 % derate (early 0.95, late 1.05), so the flow
repairs against it.

After the flow, flow/sta.tcl runs once for each corner through the flow's
``make run``, on 6_final.odb with that corner's Liberty alone, the SDC and the
flow's OpenRCX extraction, which is nominal and used at both corners. A
corner's slack is the worse of its worst max check (setup, recovery) and its
worst min check (hold, removal). The routing figure is the detailed router's
final DRC count plus the net violations of the final antenna check. The area
is the core area from the flow's final metrics. scripts/flow_figures.py reads
these reports and fails on any that is missing or cannot be read.

The next table gives the flow's figures (``signoff sim signoff/tahra.toml
sinc3_flow``, three runs with the same figures, and the whole ``signoff run``
of section 6).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - Routing violations (DRC and antenna)
     - 0
     - 0
   * - Worst slack, slow corner
     - 0 ns min
     - 0.379 ns (removal, RST_N)
   * - Worst slack, fast corner
     - 0 ns min
     - 0.134 ns (hold, RATIO)
   * - Setup slack, slow and fast corner
     -
     - 10.37 ns and 17.42 ns (DIN into the decimator's first accumulator)
   * - Core area
     -
     - 33,616 um^2
   * - Standard-cell area, taps included
     -
     - 15,212 um^2

Synthesis gives 1,532 cells (13,700 um^2). The clock tree has 19 buffers, and
timing repair adds 48. Among them are delay cells on RST_N and RATIO, because
their hold budgets count from the clock port while their registers see about
1.3 ns of tree latency at the slow corner. A KLayout DRC of 6_final.gds with
the platform's deck, run once outside the bench, found no violation. The
fast-corner hold margin of 0.134 ns rests on the nominal extraction, since the
flow has no minimum-RC view here.

Three runs of the bench took 5 min 49 s to 6 min 32 s and 563 to 635 s of
CPU time (user plus system). The router's pin access, about 77 s at global
and again at detailed routing, and the detailed routing itself take most of
it.
