# Tahra

Tahra is a second-order, single-bit, fully differential switched-capacitor
delta-sigma modulator in SKY130, the monitor ADC of an optical transceiver. It
digitises laser bias, photodiode current and temperature beside the link's
digital logic, from a ±0.9 V differential input at a 0.9 V common mode, on a
1.8 V supply (1.62 to 1.98 V) over -40 to 85 C. Its loop filter is two
self-biased ring amplifiers, each a three-inverter chain whose dead zone is set
by a res_high_po resistor, auto-zeroed on an offset-storage capacitor while its
integrator holds. MODE selects fast (20 MHz, OSR 64) or precise (5 MHz,
OSR 256) operation. A sinc3 decimator in SystemVerilog turns the bitstream
into readings.

```
 INP/INN --[TG]--Cs1--[TG]--+              +--Cs2--[TG]--+
 VREFP/VREFN --[DAC sel1]   |  Ci1         |   Cd2       |  Ci2
                        [ringamp 1]--y1----+        [ringamp 2]--y2--[comparator]--v
                        az ph1e, en ph2                az ph2e, en /ph2  + CL2   |
 CLK --[clockgen]-- ph1 ph2 ph1e ph2e phc                                        |
 DOUT <--[DAC latch: sel1 = ph2.v, sel2 = ph1.q, DOUT = q]<-----------------------+
 MODE --> dead-zone string of both ring amplifiers
 DOUT --> sinc3 (rtl/sinc3.sv) --> reading
```

## Results

The next table lists the transistor rows at the three corners. Figures marked
E come from `signoff run signoff/tahra.toml`, with the ring amplifier
extracted from its layout and the other blocks as schematics (kit devices with
junction areas and estimated wire loads). Figures marked S come from the
schematic alone, from `make op` and `make loopgain`. Where a cell holds two
figures they are fast and precise mode. Figures in bold miss their limit and
are on the open list in `signoff/pending`, with their causes in
doc/notes.rst.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| DC error at +0.25 FS (E) | 0.3 %FS | 0.029 / 0.026 | 0.029 / 0.069 | 0.006 / 0.010 |
| DC error at -0.5 FS (E) | 0.3 %FS | 0.038 / 0.037 | 0.072 / 0.120 | 0.039 / 0.040 |
| DC errors, four mismatch samples, worst (E) | 0.3 %FS | 0.060 / 0.060 | | |
| Reading shift under ripple, +0.25 FS (E) | 0.25 %FS | 0.013 | 0.090 | 0.020 |
| Reading shift under ripple, -0.5 FS (E) | 0.25 %FS | 0.020 | 0.082 | 0.033 |
| Ripple shift, later edges and mismatch, worst (E) | 0.25 %FS | 0.074 | | |
| Readings at ±0.75 FS, no offset removed (E) | 0.5 %FS | 0.108 | 0.037 | 0.024 |
| Sine words against the input (E) | 0.5 %FS | 0.062 | | |
| First integrator settling error (E) | 0.4 mV | **0.44** | **5.08** | **0.49** |
| First integrator tail, peak-to-peak (E) | 1 mV | 0.40 / 0.40 | **2.95** / 0.44 | 0.61 / 0.62 |
| First integrator common mode (E) | 50 mV | 34.8 / 40.7 | 15.5 / 11.8 | **78.7** / **120.3** |
| Second integrator tail, peak-to-peak (E) | 1 mV | 0.056 / 0.036 | **3.83** / 0.37 | 0.14 / 0.031 |
| Second integrator common mode (E) | 50 mV | 18.5 / 21.5 | 15.9 / 2.2 | 32.0 / 39.8 |
| Start-up (E) | 64 clocks | 38 / 11 | 40 / 12 | 39 / **never** |
| Power (E) | 1.5 / 0.5 mW | 0.46 / 0.38 | | |
| Third-stage idle current (S) | | 0.131 / 0.038 uA | 0.055 / 0.029 uA | 1.92 / 0.95 uA |
| First loop, crossover and phase margin (S) | | 48.3 MHz, 80 deg | 123 MHz, 28 deg | 241 MHz, 60 deg |
| Second loop, crossover and phase margin (S) | | 13.9 MHz, 86 deg | 41.5 MHz, 51 deg | 81.4 MHz, 72 deg |
| Ring amplifier area (layout) | | 4,160 um² | | |

The loop rows are in fast mode (design notes, section 3.6). The area comes
from `signoff run signoff/ringamp.toml`. The loop model, the agreement runs
and the decimator's flow are not built yet and stand on the open list.

## Use

`make` runs every transistor bench at the typical corner in both modes.
`make test` is what CI runs: the decimator's bench, the tests of the
measurement scripts, the ring amplifier's layout, and `signoff run` on each
configuration in `signoff/`.
`make layout` draws the ring amplifier in Magic into build/layout, and
`make layout-picture` renders doc/ringamp_layout.png from it in KLayout.
Other targets characterise blocks outside the sign-off rows at tt, ss_cold and
ff_hot: `make op` (ring amplifier operating point), `make loopgain` (loop gain
of each integrator), `make noise` (.noise estimate of the first integrator),
`make timing` (simulation speed), `make blocks` (unit benches of the leaf
cells) and `make crossings` (each block's shortest bench at the crossings of
the supply, temperature and passive ranges).

The project needs `signoff`, its sign-off tool, on the path, with ngspice,
Icarus Verilog, Magic, netgen, KLayout, Python 3 with NumPy and the SKY130 kit
under `$PDK_ROOT`.
The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS
is signed off; SIGNOFF OPEN means that everything that failed is on the open
list in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | One SPICE subcircuit per block, and the integrators and top level above them |
| benches | ngspice decks, one per bench, and their shared fixture |
| layout | The Magic script that draws the ring amplifier, and the picture script |
| rtl, tb | The sinc3 decimator and its testbenches |
| scripts | Readings, settling and timing figures from the benches' records |
| signoff | The sign-off configurations (modulator and drawn ring amplifier), the locked limits and the open list |
| tests | Tests of the scripts, their inputs and the planted faults |
| doc | The design review record and the design notes |
