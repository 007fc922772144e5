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

The datasheet sits in the doc folder. The next table lists the main figures at
the three corners, all from one `signoff run signoff/tahra.toml` of the
committed design. Figures marked E come from ngspice with the ring amplifier
extracted from its layout and the other blocks as schematics (kit devices
with junction areas and estimated wire loads), figures marked M from the
loop model fitted to block simulations at the same corner, and figures marked
S from the schematic alone, from `make op` and `make loopgain`. Where a cell
holds two figures they are fast and precise mode. Figures in bold miss their
limit and are on the open list in `signoff/pending`, with their causes in
the design notes.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| SNDR at -6 dBFS (M) | 68 / 76 dB | 69.13 / 84.42 | **67.26** / 79.90 | **67.65** / 78.71 |
| Model against transistors, DC readings (M, E) | 0.2 %FS | 0.021 / 0.019 | 0.086 / 0.037 | 0.014 / 0.017 |
| DC error at +0.25 FS (E) | 0.3 %FS | 0.026 / 0.012 | 0.063 / 0.009 | 0.011 / 0.033 |
| DC error at -0.5 FS (E) | 0.3 %FS | 0.029 / 0.056 | 0.140 / 0.015 | 0.026 / 0.092 |
| DC errors, four mismatch samples, worst (E) | 0.3 %FS | 0.040 / 0.052 | | |
| Reading shift under ripple, +0.25 FS (E) | 0.25 %FS | 0.002 | 0.165 | 0.005 |
| Reading shift under ripple, -0.5 FS (E) | 0.25 %FS | 0.008 | **0.266** | 0.007 |
| Ripple shift, later edges and mismatch, worst (E) | 0.25 %FS | 0.047 | | |
| Readings at ±0.75 FS, no offset removed (E) | 0.5 %FS | 0.053 | 0.201 | 0.066 |
| Sine words against the input (E) | 0.5 %FS | 0.044 | | |
| First integrator settling error (E) | 0.4 mV | **0.31** | **1.45** | **0.43** |
| First integrator tail, peak-to-peak (E) | 1 mV | 0.39 / 0.39 | 0.78 / 0.33 | 0.54 / 0.55 |
| First integrator common mode (E) | 50 mV | 26.3 / 32.0 | 4.2 / 6.5 | **66.1** / **107.0** |
| Second integrator tail, peak-to-peak (E) | 1 mV | 0.70 / 0.083 | **1.58** / 0.37 | 0.20 / 0.041 |
| Second integrator common mode (E) | 50 mV | 13.5 / 16.5 | 16.2 / 4.8 | 25.8 / 33.9 |
| Start-up (E) | 64 clocks | 39 / 11 | 40 / 12 | 39 / **never** |
| Power (E) | 1.5 / 0.5 mW | 0.46 / 0.39 | | |
| Third-stage idle current (S) | | 0.131 / 0.038 uA | 0.055 / 0.029 uA | 1.92 / 0.95 uA |
| First loop, crossover and phase margin (S) | | 47.5 MHz, 78 deg | 106 MHz, 38 deg | 234 MHz, 58 deg |
| Second loop, crossover and phase margin (S) | | 13.8 MHz, 85 deg | 33.3 MHz, 60 deg | 80.5 MHz, 71 deg |
| Ring amplifier area (layout) | | 4,223 um² | | |
| Decimator after the flow: routing violations, slack slow / fast | 0, 0 ns | 0, 0.379 / 0.134 ns | | |
| Decimator core area (flow) | | 33,616 um² | | |

The first integrator's settling error at tt, 0.31 mV, is for the settle
bench's steps between 0 and +0.4 V, and the row is missed at tt for steps
centred on zero. The readings run at the simulator's default tolerances with
the fast-mode step held to 0.2 ns in the dc bench and, below 1.7 V, in the
full-scale, ripple and sine benches (0.8 ns above); the ripple row misses its
limit at ss_cold (design notes, sections 4.4 and 6). The loop rows are in fast mode
(design notes, section 3.6). The ring amplifier's area comes from `signoff
run signoff/ringamp.toml` and the decimator's from its flow (design notes,
section 16). The noise in the SNDR figures is an estimate from .noise (design
notes, section 14).

## Use

`make` runs every transistor bench at the typical corner in both modes.
`make test` is what CI runs: the decimator's bench, the tests of the
measurement scripts, the ring amplifier's layout, the whole open list of
`signoff/pending`, and `signoff run` on each configuration in `signoff/`.
`make sinc3-flow` takes the decimator through the OpenROAD flow into
build/flow. `make model-records` runs the loop model's DC transfer and long
spectra at every corner, `make transfer` the transistors' DC transfer over
eleven levels and `make power-blocks` the supply power of each block.
`make layout` draws the ring amplifier in Magic into build/layout, and
`make layout-picture` renders doc/ringamp_layout.png from it in KLayout.
Other targets characterise blocks outside the sign-off rows at tt, ss_cold and
ff_hot: `make op` (ring amplifier operating point), `make loopgain` (loop gain
of each integrator), `make noise` (.noise estimate of the first integrator),
`make timing` (simulation speed), `make blocks` (unit benches of the leaf
cells) and `make crossings` (each block's shortest bench at the crossings of
the supply, temperature and passive ranges).

The project needs `signoff`, its sign-off tool, on the path, with ngspice,
Icarus Verilog, Magic, netgen, KLayout, Yosys, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with NumPy and the SKY130
kit under `$PDK_ROOT`. The datasheet's plots (`scripts/plots.py`) also need
Matplotlib.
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
| model | The real-number SystemVerilog loop model and its testbench |
| flow | The decimator's OpenROAD flow settings, constraints and timing script |
| scripts | Readings, settling and timing figures, the loop model's fit and runs, SNDR, the flow's figures, and the datasheet's table and plots |
| signoff | The sign-off configurations (modulator and drawn ring amplifier), the locked limits and the open list |
| tests | Tests of the scripts, their inputs and the planted faults |
| doc | The datasheet, the design review record, the design notes and their plots |
