* Tahra loop model: kT/C of the sampling capacitors
* ------------------------------------------------------------------------------
* ktc.sp  --  Sampling-network noise of Cs1 and Cs2 from .noise
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

* The script's mode, over the header's own.
.param mode = @MODE@

* KLU cannot run .noise, so the sparse solver is put back.
.options sparse

* ==============================================================================
* Supplies and phase levels
* ==============================================================================
* Every switch is on, as in the phase it belongs to. The transfer phases end
* on an ideal virtual ground at VCM, so the amplifiers' own noise stays in
* the amplifier figures.
Vsup   vdd   0 {vdd}
Vcm    vcm   0 {vcm}
Vin    in    0 {vcm} ac 1
Vrefp  refp  0 {vrefp}
Vrefn  refn  0 {vrefn}
Von    on    0 {vdd}
Voff   off   0 0

* ==============================================================================
* Cs1: sampling in phase 1 and transfer in phase 2
* ==============================================================================
* One side samples what the other does, so one sampling network serves both.
* In the transfer the P side's bottom plate takes VREFP through the PMOS and
* the N side's VREFN through the NMOS. At tt the integrals come to 0.77 to
* 0.80 of kT/Cs1, and those of Cs2 below to 0.96 of kT/Cs2.
Xs1in  in   b1s  on  off vdd 0 switch_tg wn=7    wp=14
XCs1s  t1s  b1s  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
Xs1top t1s  vcm  on  off vdd 0 switch_tg wn=0.42 wp=10
Cw1sb  b1s  0    25f
Cw1st  t1s  0    10f

XM1rp  b1p  off  refp vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCs1p  t1p  b1p  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
Xs1pt  t1p  vcm  on  off vdd 0 switch_tg wn=0.42 wp=10
Cw1pb  b1p  0    25f
Cw1pt  t1p  0    10f

XM1rn  b1n  on   refn 0   sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCs1n  t1n  b1n  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
Xs1nt  t1n  vcm  on  off vdd 0 switch_tg wn=0.42 wp=10
Cw1nb  b1n  0    25f
Cw1nt  t1n  0    10f

* ==============================================================================
* Cs2 and Cd2: sampling in phase 2 and transfer in phase 1
* ==============================================================================
* Cs2 and Cd2 share the top plate, whose charge is what the second integrator
* takes. Referred to y1 it is the voltage across Cs2 plus Cd2/Cs2 times that
* across Cd2, from the MIM area ratio. The joined bottom plates of Cs2 are,
* for a differential charge, a switch to a virtual mid point.
.param rd2 = {((3.39 + sw_cap_mim_dw*1e6)*(3.39 + sw_cap_mim_dw*1e6))/((6.92 + sw_cap_mim_dw*1e6)*(6.92 + sw_cap_mim_dw*1e6))}

Xs2in  in   s2s  on  off vdd 0 switch_tg wn=1    wp=2
XCs2s  t2s  s2s  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
Xs2top t2s  vcm  on  off vdd 0 switch_tg wn=0.42 wp=2
XCd2s  t2s  d2s  sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
Xs2d   d2s  vcm  on  off vdd 0 switch_tg wn=3    wp=9
Cw2ss  s2s  0    5f
Cw2sd  d2s  0    3f
Cw2st  t2s  0    5f

Xs2jp  s2p  vcm  on  off vdd 0 switch_tg wn=2    wp=4
XCs2p  t2p  s2p  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XM2rp  d2p  off  refp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCd2p  t2p  d2p  sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
Xs2pt  t2p  vcm  on  off vdd 0 switch_tg wn=0.42 wp=10
Cw2ps  s2p  0    5f
Cw2pd  d2p  0    3f
Cw2pt  t2p  0    5f

Xs2jn  s2n  vcm  on  off vdd 0 switch_tg wn=2    wp=4
XCs2n  t2n  s2n  sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XM2rn  d2n  on   refn 0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCd2n  t2n  d2n  sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
Xs2nt  t2n  vcm  on  off vdd 0 switch_tg wn=0.42 wp=10
Cw2ns  s2n  0    5f
Cw2nd  d2n  0    3f
Cw2nt  t2n  0    5f

E2sa   q2sa 0    t2s  s2s 1
E2s    q2s  q2sa t2s  d2s {rd2}
E2pa   q2pa 0    t2p  s2p 1
E2p    q2p  q2pa t2p  d2p {rd2}
E2na   q2na 0    t2n  s2n 1
E2n    q2n  q2na t2n  d2n {rd2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
noise v(t1s,b1s) vin dec 20 1k 1t
setplot noise1
wrdata ktc_cs1_sample.txt onoise_spectrum
noise v(t1p,b1p) vin dec 20 1k 1t
setplot noise3
wrdata ktc_cs1_transfer_p.txt onoise_spectrum
noise v(t1n,b1n) vin dec 20 1k 1t
setplot noise5
wrdata ktc_cs1_transfer_n.txt onoise_spectrum
noise v(q2s) vin dec 20 1k 1t
setplot noise7
wrdata ktc_cs2_sample.txt onoise_spectrum
noise v(q2p) vin dec 20 1k 1t
setplot noise9
wrdata ktc_cs2_transfer_p.txt onoise_spectrum
noise v(q2n) vin dec 20 1k 1t
setplot noise11
wrdata ktc_cs2_transfer_n.txt onoise_spectrum
.endc

.end
