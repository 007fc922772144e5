* ------------------------------------------------------------------------------
* switch_tg.spice  --  lvt transmission gate
* ------------------------------------------------------------------------------

* The defaults size a switch that rests at VCM. There the nfet is nearly off at
* ss_cold and the pfet alone sets the on-resistance, so the nfet is kept at
* minimum width. An nfet as wide as the pfet's share would only add charge on
* the early phase, which falls ahead of the complement and kicks the summing
* nodes just before the sample is taken.
.subckt switch_tg a b en enb vdd vss wn=0.42 wp=10

XMN a en  b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  $ carries the low half of the range
XMP a enb b vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  $ 2.5 kOhm at 0.9 V at ss_cold

.ends switch_tg
