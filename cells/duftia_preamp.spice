.subckt duftia_preamp vdd vss in out vcg nbias pbias boost_out boost_gate

* BOOSTER
* A complementary amplifier drives the common-gate gate, so the input resistance is
* 1 / (gm_cg (1 + A)) at a small common-gate current. Both gates are AC-coupled from the input.
* XBN's gate comes from a replica fed by pbias, so the current follows ibias and en, and XBP is
* a diode at DC through XRBF. XRBF feeds the output back to XBP's gate, so that half loses its
* gain below about A times its corner (16 MHz). The common-gate gate's corner sits far below
* that, or the boost loop's low unity crossing gathers too much lead.
XBN boost_out bn vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 ; 2 mA, 20 uA/um, L 0.2 um for gain
XBP boost_out bp vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=0.2 nf=14 ad=20.3 as=23.2 pd=144.06 ps=164.64 ; same current, 14 uA/um
XCBN bn in sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF
XCBP bp in sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF
XRBF1 boost_out rbf1 vss sky130_fd_pr__res_high_po w=0.35 l=9.955 ; 160 kohm in sixteen straight segments
XRBF2 rbf1 rbf2 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRBF3 rbf2 rbf3 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRBF4 rbf3 rbf4 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRBF5 rbf4 rbf5 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRBF6 rbf5 rbf6 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRBF7 rbf6 rbf7 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRBF8 rbf7 rbf8 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRBF9 rbf8 rbf9 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRBF10 rbf9 rbf10 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRBF11 rbf10 rbf11 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRBF12 rbf11 rbf12 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRBF13 rbf12 rbf13 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRBF14 rbf13 rbf14 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRBF15 rbf14 rbf15 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRBF16 rbf15 bp vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRBN1 bnr rbn1 vss sky130_fd_pr__res_high_po w=0.35 l=9.955 ; 160 kohm in sixteen straight segments
XRBN2 rbn1 rbn2 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRBN3 rbn2 rbn3 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRBN4 rbn3 rbn4 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRBN5 rbn4 rbn5 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRBN6 rbn5 rbn6 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRBN7 rbn6 rbn7 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRBN8 rbn7 rbn8 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRBN9 rbn8 rbn9 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRBN10 rbn9 rbn10 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRBN11 rbn10 rbn11 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRBN12 rbn11 rbn12 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRBN13 rbn12 rbn13 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRBN14 rbn13 rbn14 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRBN15 rbn14 rbn15 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRBN16 rbn15 bn vss sky130_fd_pr__res_high_po w=0.35 l=9.955

* BOOSTER REPLICA
XBR bnr bnr vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.2 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; a fortieth of XBN
XBS bnr pbias sbs vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; copy of the pbias reference, 50 uA
XRBS vdd sbs vss sky130_fd_pr__res_high_po w=1.41 l=11.93 ; 3 kohm, the reference's 0.15 V

* COMMON-GATE INPUT
XCG d1 cg in vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 ; 0.1 mA, 4 uA/um, gm/ID 17
XRS in vss vss sky130_fd_pr__res_high_po w=1.41 l=16.2 ; 4 kohm sink, 0.4 V
XCBO1 cg boost_gate sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 2 pF in two units
XCBO2 cg boost_gate sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRG1 vcg rg1 vss sky130_fd_pr__res_high_po w=0.35 l=9.955 ; 160 kohm in sixteen straight segments, 0.5 MHz corner
XRG2 rg1 rg2 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRG3 rg2 rg3 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRG4 rg3 rg4 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRG5 rg4 rg5 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRG6 rg5 rg6 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRG7 rg6 rg7 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRG8 rg7 rg8 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRG9 rg8 rg9 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRG10 rg9 rg10 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRG11 rg10 rg11 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRG12 rg11 rg12 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRG13 rg12 rg13 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRG14 rg13 rg14 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRG15 rg14 rg15 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRG16 rg15 cg vss sky130_fd_pr__res_high_po w=0.35 l=9.955

* PMOS MIRROR
XMD d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=0.15 nf=2 ad=0.783 as=1.566 pd=5.98 ps=11.96 ; 19 uA/um, gm/ID 4.5
XMO d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=16.2 l=0.15 nf=6 ad=2.349 as=3.132 pd=12.0 ps=16.0 ; gain of 3, which divides the noise of everything after it

* NMOS MIRROR
XN1 d2 d2 e1 vss sky130_fd_pr__nfet_01v8 w=13 l=0.25 nf=4 ad=1.885 as=2.8275 pd=14.08 ps=21.12 ; 23 uA/um at L 0.25 um
XN2 out d2 e2 vss sky130_fd_pr__nfet_01v8 w=17.4 l=0.25 nf=4 ad=2.523 as=3.785 pd=19.98 ps=29.97 ; gain of 4/3, 0.4 mA from the TIA input
XRE1 e1 vss vss sky130_fd_pr__res_high_po w=2.85 l=6.05 ; 0.83 kohm, 0.25 V
XRE2A e2 vss vss sky130_fd_pr__res_high_po w=2.85 l=9.7 ; two in parallel, 0.63 kohm
XRE2B e2 vss vss sky130_fd_pr__res_high_po w=2.85 l=9.7
XCE e2 vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23 ; 1.1 pF, zero near 240 MHz

* SUPPLY DECOUPLING
* 53 pF of damped decoupling across the front end's rails. Without it the booster's loop rang
* through the vdd and vss bonds near 5 GHz at ff_cold. The damping holds the resonance of the
* decoupling with the two bonds (about 0.5 GHz) to a Q near one, away from the carrier.
XDC1 vss dc1 vss vss sky130_fd_pr__nfet_01v8 w=400 l=2 nf=20 ad=58 as=63.8 pd=405.8 ps=446.4 ; 6.7 pF at 8.4 fF/um2, in inversion at vdd, L 2 um so the channel keeps up at GHz
XRDC1A vdd dc1 vss sky130_fd_pr__res_high_po w=5.73 l=0.51 ; about 101 ohm each, two in parallel, 6.3 ohm for all eight units
XRDC1B vdd dc1 vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XDC2 vss dc2 vss vss sky130_fd_pr__nfet_01v8 w=400 l=2 nf=20 ad=58 as=63.8 pd=405.8 ps=446.4
XRDC2A vdd dc2 vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRDC2B vdd dc2 vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XDC3 vss dc3 vss vss sky130_fd_pr__nfet_01v8 w=400 l=2 nf=20 ad=58 as=63.8 pd=405.8 ps=446.4
XRDC3A vdd dc3 vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRDC3B vdd dc3 vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XDC4 vss dc4 vss vss sky130_fd_pr__nfet_01v8 w=400 l=2 nf=20 ad=58 as=63.8 pd=405.8 ps=446.4
XRDC4A vdd dc4 vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRDC4B vdd dc4 vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XDC5 vss dc5 vss vss sky130_fd_pr__nfet_01v8 w=400 l=2 nf=20 ad=58 as=63.8 pd=405.8 ps=446.4
XRDC5A vdd dc5 vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRDC5B vdd dc5 vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XDC6 vss dc6 vss vss sky130_fd_pr__nfet_01v8 w=400 l=2 nf=20 ad=58 as=63.8 pd=405.8 ps=446.4
XRDC6A vdd dc6 vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRDC6B vdd dc6 vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XDC7 vss dc7 vss vss sky130_fd_pr__nfet_01v8 w=400 l=2 nf=20 ad=58 as=63.8 pd=405.8 ps=446.4
XRDC7A vdd dc7 vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRDC7B vdd dc7 vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XDC8 vss dc8 vss vss sky130_fd_pr__nfet_01v8 w=400 l=2 nf=20 ad=58 as=63.8 pd=405.8 ps=446.4
XRDC8A vdd dc8 vss sky130_fd_pr__res_high_po w=5.73 l=0.51
XRDC8B vdd dc8 vss sky130_fd_pr__res_high_po w=5.73 l=0.51
.ends duftia_preamp
