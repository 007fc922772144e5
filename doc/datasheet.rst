.. ------------------------------------------------------------------------------
.. datasheet.rst  --  Tahra delta-sigma modulator datasheet
.. ------------------------------------------------------------------------------

==========================================================
Tahra Second-Order Delta-Sigma Modulator, SKY130 Datasheet
==========================================================

1. Description
==============

Tahra is a second-order, single-bit, fully differential switched-capacitor
delta-sigma modulator in SKY130. It is the monitor ADC of an optical
transceiver and digitises laser bias, photodiode current and temperature beside
the link's digital logic. The input is ±0.9 V differential at a 0.9 V common
mode, set against a bench reference, and the supply is 1.8 V (1.62 to 1.98 V)
over -40 to 85 C.

The loop filter is two self-biased ring amplifiers. Each half is a chain of
three inverters whose dead zone is set by a res_high_po resistor between the
second stage's drains, so the third stage idles in subthreshold and its output
pole is dominant. The first stage is auto-zeroed on an offset-storage capacitor
while its integrator holds. MODE selects fast operation (20 MHz clock, OSR 64,
156 kHz band) or precise operation (5 MHz clock, OSR 256, 9.8 kHz band) and
switches part of the dead-zone resistor out in fast mode. A StrongArm
comparator, bottom-plate sampling and DAC switches and a non-overlapping clock
generator complete the modulator. The sinc3 decimator (rtl/sinc3.sv) turns
the bitstream into readings at ratio 64 or 256.

2. Block Diagram
================

The signal path is shown below. Cs1 carries both the input and the first DAC,
and the second integrator samples the first while the first integrates.

.. code-block:: text

    INP/INN --[TG]--Cs1--[TG]--+              +--Cs2--[TG]--+
    VREFP/VREFN --[DAC sel1]   |  Ci1         |   Cd2       |  Ci2
                           [ringamp 1]--y1----+        [ringamp 2]--y2--[comparator]--v
                           az ph1e, en ph2                az ph2e, en /ph2  + CL2   |
    CLK --[clockgen]-- ph1 ph2 ph1e ph2e phc                                        |
    DOUT <--[DAC latch: sel1 = ph2.v, sel2 = ph1.q, DOUT = q]<-----------------------+
    MODE --> dead-zone string of both ring amplifiers
    DOUT --> sinc3 (rtl/sinc3.sv) --> reading

The loop follows these equations in units of full scale, with k1 = 0.25,
k2 = 0.5 and a2 = k1, so that the noise transfer function is (1 - z^-1)^2.

.. code-block:: text

    y1[n+1] = y1[n] + k1 (u[n] - v[n])
    y2[n+1] = y2[n] + k2 (y1[n+1] - a2 v[n])
    v[n+1]  = sign(y2[n+1])

3. Pin Description
==================

The modulator's pins are listed in the next table.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - INP, INN
     - input
     - Differential input, 0.45 to 1.35 V each, ±0.9 V differential full scale
   * - VREFP, VREFN
     - input
     - DAC references, 1.35 V and 0.45 V from the bench reference
   * - VCM
     - input
     - Common-mode reference, 0.9 V
   * - CLK
     - input
     - CMOS clock, 50 % duty, 20 MHz (fast) or 5 MHz (precise)
   * - MODE
     - input
     - 0 selects fast operation, 1 precise
   * - DOUT
     - output
     - Bitstream, 1 for a positive decision, stable around the rising edge of CLK
   * - VDD, VSS
     - supply
     - 1.8 V supply and ground

The decimator's ports are listed in the next table.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - The modulator's CLK
   * - rst_n
     - input
     - Asynchronous reset, active low
   * - ratio
     - input
     - 0 decimates by 64 and 1 by 256. A change clears the filter
   * - din
     - input
     - DOUT, taken at the rising edge of clk
   * - word[25:0]
     - output
     - Two's-complement reading, ±R^3 at full scale
   * - valid
     - output
     - High for one clock with each word, from the fourth word after a clear

4. Operating Conditions
=======================

Every figure in this datasheet is taken at the corners in the next table. The
references and the common mode come from the bench and do not follow the
corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.80 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 1.62 V
     - -40 C
     - high
   * - ff_hot
     - fast
     - 1.98 V
     - 85 C
     - low

The benches drive the inputs through 1 kOhm per side, the references and VCM
through 50 Ohm, the supply through 1 Ohm and the clock through 50 Ohm with
0.5 ns edges. DOUT drives the decimator's first flip-flop and 20 fF of wiring.

5. Electrical Characteristics
=============================

The next table gives every row of the specification and of the project at
every corner, as the worst figure over the row's modes, edges and samples at
that corner. Source names where the figure comes from: "extracted" is the
whole modulator or an integrator in ngspice with the ring amplifier extracted
from its layout and the other blocks as schematics with estimated wire loads,
"model" is the loop model on parameters fitted at that corner, "model and
extracted" compares the two, "flow" is the decimator after the OpenROAD flow
and "RTL" its testbench in Icarus. Rows with samples run at tt with fixed
mismatch seeds. Every figure comes from one ``signoff run
signoff/tahra.toml`` of the design as committed (design notes, section 7),
and the figures that miss their limits are listed in section 13. The
benches read through sinc3 run at the simulator's default tolerances, with
the fast-mode step held to 0.2 ns in the dc bench and, below 1.7 V, in the
full-scale, ripple and sine benches, and to 0.8 ns above (design notes,
section 6). A row with a
run that gave no figure is recorded with none at any corner: startup_precise
settled in 11 clocks at tt and 12 at ss_cold in that run (its run logs) and
never within 100 clocks at ff_hot. Figures of no corner, such as the drawn
ring amplifier's area, are shown under tt.

.. include:: datasheet_rows.rst

6. DC Transfer
==============

Readings are sinc3 words at ratio 64 whose window ends 256 clocks after the
input was applied, with the decimator cleared at that point. The DC rows
subtract the zero-input reading of the same corner and seed. The next figure
shows the error of eleven levels from -0.75 to +0.75 FS at tt in both modes,
from the transistors (``make transfer``, with the readout benches' solver
settings). The largest error is 0.031 %FS in fast mode and 0.059 %FS in
precise mode, with zero readings of +0.002 and +0.012 %FS.

.. image:: transfer.png
   :alt: DC error against input level, transistors, tt

The loop model's DC transfer over 41 levels from -0.8 to +0.8 FS, on
parameters fitted at each corner (``make model-records``), is given in the
next table as the largest error of the sinc3 reading and of the mean over
65,536 clocks. These are model figures, noiseless.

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

At ff_hot in precise mode the model's error is mostly a gain error, from
+0.17 %FS at -0.8 FS to -0.11 %FS at +0.8 FS. It goes with the first
integrator's fitted leak of 1.6e-3 per clock there, the largest of the six
fits. No run has separated the two.

7. Dynamic Performance
======================

SNDR is a loop model figure, since a transistor record long enough for it
cannot run in ngspice. The tone is at -6 dBFS in bin 73 of 65,536 clocks in
fast mode and bin 19 in precise mode (scaled with the record length), so that
HD3 and HD5 fall in band. The record's mean is removed, a Hann window is
applied, three bins each side of the tone are signal and bins 3 to the band
edge are noise. The next table gives the SNDR and each noise line's in-band
power below the tone. Every noise line is an estimate from .noise at the
corner, since ngspice has no periodic noise analysis and its devices are
silent in transient.

.. list-table::
   :header-rows: 1

   * - Corner and mode
     - SNDR (limit)
     - Quantisation
     - Cs1 kT/C (estimate)
     - First amplifier (estimate)
     - Cs2 kT/C (estimate)
     - Second amplifier (estimate)
   * - tt, fast
     - 69.13 dB (68)
     - 69.86 dB
     - 83.98 dB
     - 77.48 dB
     - 94.98 dB
     - 89.69 dB
   * - ss_cold, fast
     - **67.26 dB** (68)
     - 69.74 dB
     - 86.04 dB
     - 71.09 dB
     - 97.42 dB
     - 86.66 dB
   * - ff_hot, fast
     - **67.65 dB** (68)
     - 69.93 dB
     - 82.54 dB
     - 71.86 dB
     - 93.45 dB
     - 83.25 dB
   * - tt, precise
     - 84.42 dB (76, stretch 82)
     - 97.85 dB
     - 90.00 dB
     - 86.17 dB
     - 113.05 dB
     - 108.81 dB
   * - ss_cold, precise
     - 79.90 dB (76, stretch 82)
     - 98.09 dB
     - 92.06 dB
     - 80.24 dB
     - 115.48 dB
     - 107.53 dB
   * - ff_hot, precise
     - 78.71 dB (76, stretch 82)
     - 98.82 dB
     - 88.56 dB
     - 79.23 dB
     - 111.50 dB
     - 102.80 dB

A second seed moved the SNDR by 0.13 dB or less in fast mode and 0.05 dB or
less in precise mode (design notes, section 14). The next figure shows the model's output spectrum at tt
in both modes (``make model-records``).

.. image:: model_spectrum.png
   :alt: Loop model output spectrum, tt, both modes

8. Mismatch and Zero-Input Reading
==================================

Offset is untrimmed. The DC rows with four fixed mismatch seeds at tt stay
within 0.052 %FS, and the ripple rows with two seeds within 0.021 %FS. The
zero-input reading over the same four seeds, reported only, runs from
-1.07 to +1.53 %FS in fast mode and -1.03 to +1.49 %FS in precise mode as the
mean less and plus three standard deviations.

9. Power
========

The power rows take the supply, reference and input power at tt over 64
clocks at +0.25 FS, decimator excluded: 0.458 mW in fast mode (limit 1.5 mW)
and 0.386 mW in precise mode (limit 0.5 mW). The next table splits the supply
power by block, from a copy of the top level with one ammeter per block
supply (``make power-blocks``, transistors with the ring amplifiers
extracted, at the simulator's default tolerances).

.. list-table::
   :header-rows: 1

   * - Block
     - Fast
     - Precise
   * - First integrator (ring amplifier and switches)
     - 194.1 uW
     - 184.0 uW
   * - Second integrator
     - 200.4 uW
     - 187.6 uW
   * - Clock generator
     - 46.1 uW
     - 11.6 uW
   * - DAC latch and switch drivers
     - 4.9 uW
     - 1.3 uW
   * - Comparator
     - 3.8 uW
     - 1.0 uW
   * - Reference and input pins
     - 3.4 uW
     - 0.8 uW
   * - Total
     - 0.453 mW
     - 0.386 mW

The ring amplifiers' first stages run in both phases and set most of the
precise-mode power.

10. Stability and Start-Up
==========================

Each integrator's feedback loop is shown stable by its settle bench, which
steps the integrator by 0.4 V of both signs with real clocks and its real
load and reads the output's peak-to-peak over the last 2 ns of each
integrating phase, and by the loop-gain benches on the schematic. The next
table gives the loop-gain figures in fast mode (``make loopgain``, design
notes section 3.6). The first integrator's bench steps its output between 0
and +0.4 V differential, and the settling row is missed at tt for steps
centred on zero. The settle and tail rows are in section 5.

.. list-table::
   :header-rows: 1

   * - Loop
     - tt
     - ss_cold
     - ff_hot
   * - First integrator, crossover and phase margin
     - 47.5 MHz, 78 deg
     - 106 MHz, 38 deg
     - 234 MHz, 58 deg
   * - Second integrator, crossover and phase margin
     - 13.8 MHz, 85 deg
     - 33.3 MHz, 60 deg
     - 80.5 MHz, 71 deg

Start-up is counted from the start of a 2 us supply ramp from 0 V with the
clock running, until both integrators stay within 50 mV of VCM in common mode
and 0.7 V differentially. The ramp itself takes 40 clocks in fast mode and 10
in precise mode. The startup rows are in section 5. The next figure shows the
first integrator's settling from the extracted ring amplifier at the three
corners, fast mode, for one step of each sign after the warm-up phases
(settle_int1, ``signoff sim signoff/tahra.toml settle_int1 --corner
tt,ss_cold,ff_hot --at mode=0``).

.. image:: settle_int1.png
   :alt: First integrator settling error, extracted, three corners

11. Decimator
=============

The sinc3 decimator passes its self-checking testbench and its reset test in
Icarus with no unknown output. After the OpenROAD flow on sky130_fd_sc_hd at
20 MHz, with the slow and fast corners and a 5 % derate, it routes with no
violation and has a worst slack of 0.379 ns at the slow corner and 0.134 ns
(hold) at the fast corner (design notes, section 16).

12. Area
========

The next table gives the area of each block. The ring amplifier is drawn and
its figure is from its layout. The decimator's is the core area after the
flow. The other blocks are estimates from their capacitors and devices
(``python3 scripts/area_estimate.py``): each MIM plate grown by 1 um on every
side, each transistor (W + 1)(L + 1.2) um^2, each resistor bar 1.5 um wide
and 2 um longer than drawn, and the sum doubled for wiring and wells.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Source
   * - Ring amplifier (one of two)
     - 4,223 um^2
     - layout
   * - First integrator, without its ring amplifier
     - 6,135 um^2
     - estimate
   * - Second integrator, without its ring amplifier
     - 4,180 um^2
     - estimate
   * - Clock generator
     - 532 um^2
     - estimate
   * - DAC latch
     - 245 um^2
     - estimate
   * - Comparator
     - 194 um^2
     - estimate
   * - Modulator, both ring amplifiers included
     - 19,730 um^2
     - estimate
   * - sinc3 decimator, core area (cells 15,212 um^2)
     - 33,616 um^2
     - flow

13. Figures Not Met
===================

The figures below miss their limits and stay on the open list
(signoff/pending) with their causes in the design notes.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure against limit
     - Cause
   * - settle_int1
     - 1.45 mV at ss_cold and 0.43 mV at ff_hot against 0.4 mV, and at tt
       for steps centred on zero (extracted)
     - At ss_cold the string's enable switches clip the third stage's drive and
       the loop slews and rings late into its phase. At tt and ff_hot the
       step of the ph2e edge, which follows the DAC state and grows with the
       output level, stays in the window (notes 4.1, fifteen attempts)
   * - ripple_neg
     - 0.266 %FS at ss_cold against 0.25 %FS (extracted)
     - At ss_cold the first integrator leaves a residual at the end of each
       phase that grows as the supply falls, so the ripple's low half costs
       gain. A faster pull-down removes it but makes both loops ring
       (notes 4.4, four attempts)
   * - int2_stable_fast
     - 1.58 mV at ss_cold against 1 mV (extracted)
     - The second loop rings across its dead zone at ss_cold (notes 4.3)
   * - int1_cm_fast, int1_cm_precise
     - 66.1 and 107.0 mV at ff_hot against 50 mV (extracted)
     - The cell's wiring turns a few mV of common-mode charge per clock into
       this through a 9 % per clock common-mode feedback (notes 4.2)
   * - startup_precise
     - never settles at ff_hot within 100 clocks (extracted)
     - It waits on the first integrator's common mode, as in int1_cm_precise
   * - sndr_fast
     - 67.26 dB at ss_cold and 67.65 dB at ff_hot against 68 dB (model)
     - The first ring amplifier's estimated noise line falls to 71.1 and
       71.9 dB below the tone there, against 77.5 dB at tt (notes 14)

The project's own rows not met are the crossings of slow and cold at 1.98 V
and of high passives at typical transistors, where settle_int1 reads 1.17
and 0.66 mV, and the plan's windows for the third stage's idle current and
the first loop's crossover, which spread over 0.055 to 1.92 uA and 47.5 to
234 MHz (notes 3.5, 3.6 and 8).
