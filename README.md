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

The next table lists the typical-corner results of the transistor benches.
Every figure comes from the schematic (kit devices with junction areas and
estimated wire loads; no layout is drawn yet), from the run named beside it,
`signoff sim signoff/tahra.toml BENCH --corner tt` with the mode given. The
other corners, mismatch, the loop model and the decimator's flow are listed in
`signoff/pending` until they are met or built.

| Figure | Limit | Fast | Precise | Run |
|---|---|---|---|---|
| DC error at +0.25 FS | 0.3 %FS | 0.034 | 0.044 | dc |
| DC error at -0.5 FS | 0.3 %FS | 0.030 | 0.032 | dc |
| Zero-input reading | reported | 0.000 %FS | -0.012 %FS | dc |
| Reading shift under ripple, +0.25 / -0.5 FS | 0.25 %FS | 0.018 / 0.023 | | ripple |
| Readings at ±0.75 FS, no offset removed | 0.5 %FS | 0.069 | | fullscale |
| Sine words against the input | 0.5 %FS | see doc/notes.rst | | sine |
| First integrator settling error | 0.4 mV | 1.16 (not met) | | settle_int1 |
| First integrator tail, peak-to-peak | 1 mV | 0.73 | | settle_int1 |
| Power | 1.5 / 0.5 mW | 0.38 | 0.34 | power |

## Use

`make` runs every transistor bench at the typical corner in both modes.
`make test` is what CI runs: the decimator's bench, the tests of the
measurement scripts, and `signoff run` on each configuration in `signoff/`.
Other targets characterise blocks outside the sign-off rows: `make op` (ring
amplifier operating point), `make noise` (.noise estimate of the first
integrator), `make timing` (simulation speed) and `make blocks` (unit benches
of the leaf cells).

The project needs `signoff`, its sign-off tool, on the path, with ngspice,
Icarus Verilog, Python 3 with NumPy and the SKY130 kit under `$PDK_ROOT`.
The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS
is signed off; SIGNOFF OPEN means that everything that failed is on the open
list in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | One SPICE subcircuit per block, and the integrators and top level above them |
| benches | ngspice decks, one per bench, and their shared fixture |
| rtl, tb | The sinc3 decimator and its testbenches |
| scripts | Readings, settling and timing figures from the benches' records |
| signoff | The sign-off configuration, its locked limits and the open list |
| tests | Tests of the scripts, their inputs and the planted faults |
| doc | The design review record and the design notes |
