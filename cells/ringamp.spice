* ------------------------------------------------------------------------------
* ringamp.spice  --  Self-biased fully differential ring amplifier
* ------------------------------------------------------------------------------
* Each half inverts from its summing node to its output: inn drives outp and
* inp drives outn, so an integrator closes its loop from inn to outp.

.subckt ringamp inp inn outp outn vcm az azb en enb mode vdd vss wcm=3.39 rla=6 rlb=14

* halves
Xhalfp inn gp outp az azb en enb modeb vdd vss ringamp_half rla={rla} rlb={rlb}
Xhalfn inp gn outn az azb en enb modeb vdd vss ringamp_half rla={rla} rlb={rlb}

* mode select, high in fast mode
XMmn  modeb mode vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMmp  modeb mode vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* common-mode feedback
* Each summing node sees both outputs through equal capacitors, so the
* differential charge cancels. The plates rest on VCM while the first stages
* auto-zero and move to the outputs when the amplifier is enabled, which puts
* 2 Ccm times the output common-mode error on each summing node every clock.
* wcm is the side of one Ccm (3.39 um gives a 25 fF unit).
XCcpp inn   cpp  sky130_fd_pr__cap_mim_m3_1 w={wcm} l={wcm}
XCcpn inn   cpn  sky130_fd_pr__cap_mim_m3_1 w={wcm} l={wcm}
XCcnp inp   cnp  sky130_fd_pr__cap_mim_m3_1 w={wcm} l={wcm}
XCcnn inp   cnn  sky130_fd_pr__cap_mim_m3_1 w={wcm} l={wcm}
XMspp cpp   enb  outp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, its charge lands on the output
XMspn cpn   enb  outn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsnp cnp   enb  outp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsnn cnn   enb  outn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMrpp cpp   azb  vcm  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ low Vt passes 0.9 V
XMrpn cpn   azb  vcm  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMrnp cnp   azb  vcm  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMrnn cnn   azb  vcm  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire estimates

.ends ringamp

* ------------------------------------------------------------------------------
* One half: offset storage, three inverters, dead-zone string
* ------------------------------------------------------------------------------
* g is a port only so that benches can bias the first stage.

.subckt ringamp_half x g out az azb en enb modeb vdd vss rla=6 rlb=14

* offset storage
XCoff g   x    sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2                                               $ 1 pF, kT/C 89 dB below the tone

* first stage, auto-zeroed
XM1n  d1  g    vss vss sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ about 30 uA at the trip point
XM1p  d1  g    vdd vdd sky130_fd_pr__pfet_01v8     w=3.0  l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ trip point near mid-rail
XMaz  g   azb  d1  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ small charge on 1 pF

* second stage with dead-zone string
* The enable and MODE switches sit at the low end of the string, where an
* NMOS has the most gate drive. With the string open the stage draws nothing,
* and its own devices, both on at the auto-zeroed trip point, hold the third
* stage off. The string drop sets the third stage's idle current.
XM2p  bp  d1   vdd vdd sky130_fd_pr__pfet_01v8     w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.30 ps=7.30   $ about 35 uA, keeps the string node fast
XRb   bp  ra   vss     sky130_fd_pr__res_high_po   w=0.35 l={rlb}                                   $ fast-mode string, about 14 kOhm
XRa   ra  rb   vss     sky130_fd_pr__res_high_po   w=0.35 l={rla}                                   $ added in precise mode
XMmd  ra  modeb rb vss sky130_fd_pr__nfet_01v8_lvt w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ wider ones slow the string's low end
XMen  rb  en   bn  vss sky130_fd_pr__nfet_01v8_lvt w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2n  bn  d1   vss vss sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94   $ balances M2p near the first stage's trip

* third stage, subthreshold at rest
XM3p  out bp   vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ small idle gm for phase margin
XM3n  out bn   vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ still slews 0.4 V in a few ns

* wire estimates

.ends ringamp_half
