* ------------------------------------------------------------------------------
* ringamp.spice  --  Self-biased fully differential ring amplifier
* ------------------------------------------------------------------------------
* Each half inverts from its input to its output: inn drives outp and inp
* drives outn, so an integrator puts its feedback capacitor from inn to outp.

.subckt ringamp inp inn outp outn vcm az azb en enb mode vdd vss wcm=3.39 rla=6 rlb=14

* halves
Xhalfp inn gp outp az azb en enb modeb vdd vss ringamp_half rla={rla} rlb={rlb}
Xhalfn inp gn outn az azb en enb modeb vdd vss ringamp_half rla={rla} rlb={rlb}

* mode select, high in fast mode
XMmn  modeb mode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMmp  modeb mode vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* common-mode feedback
* Each summing node sees both outputs through equal capacitors, so the
* differential charge cancels. The plates rest on VCM while the first stages
* auto-zero and move to the outputs when the amplifier is enabled, which
* puts a charge of 2 Ccm times the output common-mode error on each summing
* node every clock. wcm sets Ccm (3.39 gives one 25 fF unit).
XCcpp inn cpp  sky130_fd_pr__cap_mim_m3_1 w={wcm} l={wcm}
XCcpn inn cpn  sky130_fd_pr__cap_mim_m3_1 w={wcm} l={wcm}
XCcnp inp cnp  sky130_fd_pr__cap_mim_m3_1 w={wcm} l={wcm}
XCcnn inp cnn  sky130_fd_pr__cap_mim_m3_1 w={wcm} l={wcm}
XMspp cpp enb outp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ low Vt passes 0.6 to 1.2 V
XMspn cpn enb outn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsnp cnp enb outp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsnn cnn enb outn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMrpp cpp azb vcm  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ plates to VCM during auto-zero
XMrpn cpn azb vcm  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMrnp cnp azb vcm  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMrnn cnn azb vcm  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire estimates
Cwop outp vss 8f
Cwon outn vss 8f

.ends ringamp

* ------------------------------------------------------------------------------
* One half: offset storage, three inverters, dead-zone resistor
* ------------------------------------------------------------------------------
.subckt ringamp_half x g out az azb en enb modeb vdd vss
+ w1n=0.84 l1n=0.15 w1p=3.0 l1p=0.15 w2n=1.68 l2n=0.15 w2p=3.36 l2p=0.15
+ w3n=0.42 l3n=0.15 w3p=0.84 l3p=0.15 rla=6 rlb=14

* offset storage
XCoff x g sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2                         $ 1.0 pF, kT/C 89 dB below the tone

* first stage, auto-zeroed
XM1n  d1 g   vss vss sky130_fd_pr__nfet_01v8     w={w1n} l={l1n} ad={0.29*w1n} as={0.29*w1n} pd={2*(w1n+0.29)} ps={2*(w1n+0.29)}
XM1p  d1 g   vdd vdd sky130_fd_pr__pfet_01v8     w={w1p} l={l1p} ad={0.29*w1p} as={0.29*w1p} pd={2*(w1p+0.29)} ps={2*(w1p+0.29)}
XMaz  g  azb d1  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ trip point stored on Coff

* second stage with dead-zone resistor
* The enable switch sits in the resistor string, so a disabled stage draws no
* current and its own devices hold the third stage off.
XM2p  bp  d1  vdd vdd sky130_fd_pr__pfet_01v8     w={w2p} l={l2p} ad={0.29*w2p} as={0.29*w2p} pd={2*(w2p+0.29)} ps={2*(w2p+0.29)}
XRb   bp  ra  vss     sky130_fd_pr__res_high_po   w=0.35 l={rlb}
XRa   ra  rb  vss     sky130_fd_pr__res_high_po   w=0.35 l={rla}
XMmd  ra  modeb rb vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ shorts Ra in fast mode
XMen  rb  en  bn  vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ enable
XM2n  bn  d1  vss vss sky130_fd_pr__nfet_01v8     w={w2n} l={l2n} ad={0.29*w2n} as={0.29*w2n} pd={2*(w2n+0.29)} ps={2*(w2n+0.29)}

* third stage, subthreshold at rest
XM3p  out bp  vdd vdd sky130_fd_pr__pfet_01v8     w={w3p} l={l3p} ad={0.29*w3p} as={0.29*w3p} pd={2*(w3p+0.29)} ps={2*(w3p+0.29)}
XM3n  out bn  vss vss sky130_fd_pr__nfet_01v8     w={w3n} l={l3n} ad={0.29*w3n} as={0.29*w3n} pd={2*(w3n+0.29)} ps={2*(w3n+0.29)}

* wire estimates
Cwg  g  vss 1f
Cwd1 d1 vss 1f
Cwbp bp vss 1f
Cwbn bn vss 1f

.ends ringamp_half
