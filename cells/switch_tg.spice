* ------------------------------------------------------------------------------
* switch_tg.spice  --  lvt transmission gate
* ------------------------------------------------------------------------------

* The defaults size a switch at the 0.9 V common mode, where the nfet is nearly
* off at ss_cold and the pfet alone sets the on-resistance. Input switches,
* which pass 0.45 to 1.35 V, are instanced with wn=8 wp=24.
.subckt switch_tg a b en enb vdd vss wn=4 wp=16

XMN a en  b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}  $ carries the low half of the range
XMP a enb b vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}  $ under 3 kOhm at 0.9 V, ss_cold estimate

.ends switch_tg
