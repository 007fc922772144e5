* ------------------------------------------------------------------------------
* ringamp.spice  --  Self-biased fully differential ring amplifier
* ------------------------------------------------------------------------------
* Each half inverts from its summing node to its output: inn drives outp and
* inp drives outn, so an integrator closes its loop from inn to outp.

.subckt ringamp inp inn outp outn vcm az azb en enb mode vdd vss

* halves
Xhalfp inn gp outp az azb en enb mode modeb vdd vss ringamp_half
Xhalfn inp gn outn az azb en enb mode modeb vdd vss ringamp_half

* mode select, high in fast mode
XMmn  modeb mode vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMmp  modeb mode vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* common-mode feedback
* Each summing node sees both outputs through equal capacitors, so the
* differential charge cancels. The plates rest on VCM while the first stages
* auto-zero and move to the outputs when the amplifier is enabled, which puts
* 2 Ccm times the output common-mode error on each summing node every clock.
* Transmission gates pass the plates anywhere in the output range at ss_cold.
* The enable PMOS is three times the minimum width, so that at ss_cold the
* plates follow the outputs more closely to the end of the phase. The channel
* charge it leaves on an output as it opens follows the output's level, so a
* half-width dummy on each output, switched on the opposite phase, takes it
* back.
XCcpp inn   cpp  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92                                          $ Ccm 100 fF, 10 % of a first-loop error per clock
XCcpn inn   cpn  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCcnp inp   cnp  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCcnn inp   cnn  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XMspp cpp   en   outp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, their charge lands on the outputs
XMqpp cpp   enb  outp vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.37 as=0.37 pd=3.1  ps=3.1  $ three times the minimum, for ss_cold (design notes, section 4.1)
XMspn cpn   en   outn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMqpn cpn   enb  outn vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.37 as=0.37 pd=3.1  ps=3.1 
XMsnp cnp   en   outp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMqnp cnp   enb  outp vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.37 as=0.37 pd=3.1  ps=3.1 
XMsnn cnn   en   outn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMqnn cnn   enb  outn vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.37 as=0.37 pd=3.1  ps=3.1 
XMrpp cpp   az   vcm  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 25 ns to reset 100 fF
XMopp cpp   azb  vcm  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMrpn cpn   az   vcm  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMopn cpn   azb  vcm  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMrnp cnp   az   vcm  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMonp cnp   azb  vcm  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMrnn cnn   az   vcm  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMonn cnn   azb  vcm  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

XMdpp outp  en   outp vdd sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.35 ad=0.18 as=0.18 pd=1.86 ps=1.86  $ dummy, half of XMqpp
XMdnp outp  en   outp vdd sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.35 ad=0.18 as=0.18 pd=1.86 ps=1.86  $ dummy, half of XMqnp
XMdpn outn  en   outn vdd sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.35 ad=0.18 as=0.18 pd=1.86 ps=1.86  $ dummy, half of XMqpn
XMdnn outn  en   outn vdd sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.35 ad=0.18 as=0.18 pd=1.86 ps=1.86  $ dummy, half of XMqnn

* wire estimates

.ends ringamp

* ------------------------------------------------------------------------------
* One half: offset storage, three inverters, dead-zone string
* ------------------------------------------------------------------------------
* g is a port only so that benches can bias the first stage.

.subckt ringamp_half x g out az azb en enb mode modeb vdd vss

* offset storage
XCoff g   x    sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2                                               $ 1 pF, kT/C 89 dB below the tone
XMazn g   az   d1  vss sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ zeroes 1 pF within the phase at ss_cold
XMazp g   azb  d1  vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* first stage, auto-zeroed
* Stages 1 and 2 share one device type, length and P/N ratio, so the trip
* point that the auto-zero stores on Coff is also the second stage's, at
* every corner. The low-threshold devices keep both stages in moderate
* inversion at ss_cold, where 1.62 V leaves standard devices almost off.
XM1n  d1  g    vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.2  ad=0.15 as=0.15 pd=1.58 ps=1.58   $ 32 uA at tt, both phases
XM1p  d1  g    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.35 ad=0.36 as=0.36 pd=3.08 ps=3.08

* second stage with dead-zone string
* With the string open the stage draws nothing, and its own devices, both on
* at the auto-zeroed trip point, hold the third stage off. The string is
* symmetric: an enable switch at each end, and a MODE switch across the extra
* segment on each side, a PMOS where the string sits near VDD and an NMOS
* where it sits near ground, so every switch has full gate drive.
XM2p  bp  d1   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5  l=0.35 ad=0.73 as=0.73 pd=5.58 ps=5.58   $ twice stage 1
XMenp bp  enb  s1  vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ a few percent of the string at ss_cold
XRbt  s1  s2   vss     sky130_fd_pr__res_high_po_0p35 l=7                                        $ fast string 14 um, about 15 kOhm
XRat  s2  s3   vss     sky130_fd_pr__res_high_po_0p35 l=4                                        $ precise adds 8 um
XMmdp s2  mode s3  vdd sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ about a quarter of its segment at ss_cold
XRab  s3  s4   vss     sky130_fd_pr__res_high_po_0p35 l=4
XMmdn s3  modeb s4 vss sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRbb  s4  s5   vss     sky130_fd_pr__res_high_po_0p35 l=7
XMenn s5  en   bn  vss sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2n  bn  d1   vss vss sky130_fd_pr__nfet_01v8_lvt w=1    l=0.2  ad=0.29 as=0.29 pd=2.58 ps=2.58

* third stage, subthreshold at rest
* A standard NMOS and a long low-threshold PMOS: the pair's threshold sum
* leaves 0.3 V of string drop at ss_cold and still turns the PMOS off at
* ff_hot, where a short low-threshold PMOS stays on at zero gate drive.
XM3p  out bp   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6    l=0.5  ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 200 uA of slew at ss_cold
XM3n  out bn   vss vss sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

* wire estimates

.ends ringamp_half
