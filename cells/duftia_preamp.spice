.subckt duftia_preamp vdd vss in out vcg nbias pbias

* COMMON-GATE INPUT
XCG d1 vcg in vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=24 ad=37.7 as=37.7 pd=267.54 ps=267.54 ; 2.6 uA/um, gm/ID 17 at L 0.15 um, about 80 ohm in
XRS in vss vss sky130_fd_pr__res_high_po w=2.85 l=2.54 ; 430 ohm sink, 0.3 V at 0.63 mA
* The replica gives vcg a 2 kohm source, so the gate is bypassed to hold the input gm at 441 MHz.
XCB1 vcg vss sky130_fd_pr__cap_mim_m3_1 w=22.425 l=22.425 ; 4 pF in four units, 90 ohm at 441 MHz
XCB2 vcg vss sky130_fd_pr__cap_mim_m3_1 w=22.425 l=22.425
XCB3 vcg vss sky130_fd_pr__cap_mim_m3_1 w=22.425 l=22.425
XCB4 vcg vss sky130_fd_pr__cap_mim_m3_1 w=22.425 l=22.425

* PMOS MIRROR
* No bleed: the diode carries the whole input current, which keeps its pole above 3 GHz.
XMD d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=6.96 as=6.96 pd=49.74 ps=49.74 ; 20 uA/um, gm/ID 5 at L 0.15 um
XMO d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=6.96 as=6.96 pd=49.74 ps=49.74 ; gain of 1

* NMOS MIRROR
XN1 d2 d2 e1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=4 ad=4.35 as=4.35 pd=31.74 ps=31.74 ; 31 uA/um, gm/ID 7.5 at L 0.25 um, for output resistance at out
XN2 out d2 e2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=8 ad=7.25 as=7.25 pd=52.9 ps=52.9 ; gain of 2, 1.26 mA from the TIA input
XRE1 e1 vss vss sky130_fd_pr__res_high_po w=5.73 l=6.72 ; 660 ohm, 0.37 V, gm Rs near 3
XRE2A e2 vss vss sky130_fd_pr__res_high_po w=5.73 l=6.72 ; two in parallel, 330 ohm
XRE2B e2 vss vss sky130_fd_pr__res_high_po w=5.73 l=6.72
* The output's degeneration is bypassed from 170 MHz, so the mirror gain rises by 1 + gm Rs
* toward 441 MHz. Its lead pays for the input pole and the drawn core's wiring,
* and the peak holds the TIA bandwidth at ss.
XCE1 e2 vss sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5 ; 2.8 pF in nine units, zero at 170 MHz
XCE2 e2 vss sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XCE3 e2 vss sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XCE4 e2 vss sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XCE5 e2 vss sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XCE6 e2 vss sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XCE7 e2 vss sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XCE8 e2 vss sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
XCE9 e2 vss sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
.ends duftia_preamp
