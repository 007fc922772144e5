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
estimated wire loads; no layout is drawn yet), from
`signoff sim signoff/tahra.toml BENCH --corner tt` with the mode given and the
bench named in the last column. The
other corners, mismatch, the loop model and the decimator's flow are listed in
`signoff/pending` until they are met or built.

| Figure | Limit | Fast | Precise | Bench |
|---|---|---|---|---|
| DC error at +0.25 FS | 0.3 %FS | 0.024 | 0.034 | dc |
| DC error at -0.5 FS | 0.3 %FS | 0.066 | 0.052 | dc |
| DC errors, four mismatch samples, worst | 0.3 %FS | 0.067 | 0.073 | dc |
| Zero-input reading, four mismatch samples | reported | 0.10 to 0.33 %FS | 0.11 to 0.33 %FS | dc |
| Reading shift under ripple, +0.25 / -0.5 FS | 0.25 %FS | 0.001 / 0.018 | | ripple |
| Ripple shift, edges late in phase 2 and at the decision, worst | 0.25 %FS | 0.027 | | ripple |
| Readings at ±0.75 FS, no offset removed | 0.5 %FS | 0.115 | | fullscale |
| Sine words against the input | 0.5 %FS | 0.070 | | sine |
| First integrator settling error | 0.4 mV | 1.15 (not met) | | settle_int1 |
| First integrator tail, peak-to-peak | 1 mV | 0.71 | 0.41 | settle_int1 |
| First integrator common mode | 50 mV | 16 | 21 | settle_int1 |
| Second integrator tail, peak-to-peak | 1 mV | 0.14 | 0.003 | settle_int2 |
| Second integrator common mode | 50 mV | 10 | 5 | settle_int2 |
| Start-up | 64 clocks | 51 | 30 | startup |
| Power | 1.5 / 0.5 mW | 0.38 | 0.34 | power |

At ff_hot the DC, ripple and fullscale rows hold, while the first loop's tail
and common mode do not; at ss_cold the integrators do not finish their steps
and most rows fail. `signoff/pending` lists each with its figures, and
doc/notes.rst gives the causes.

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
