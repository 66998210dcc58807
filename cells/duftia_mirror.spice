.subckt duftia_mirror vdd vss ibias nbias pbias vcg

* NMOS REFERENCE
XMN0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; 2.5 uA/um at L 2 um, 40 um2 so its flicker noise stays out of the loop
XRN1 ibias rn1 vss sky130_fd_pr__res_high_po w=0.69 l=9.575 ; 10 kohm bias filter, two straight segments
XRN2 rn1 nbias vss sky130_fd_pr__res_high_po w=0.69 l=9.575
XCN nbias vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF, 16 MHz corner

* PMOS REFERENCE
XMN1 pd0 nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; copy of the reference, 50 uA
XMP0 pd0 pd0 sp0 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 8.3 uA/um, gm/ID 7 at L 0.25 um
XRP0 vdd sp0 vss sky130_fd_pr__res_high_po w=1.41 l=11.93 ; 3 kohm, 0.15 V of degeneration
XRPF1 pd0 rpf1 vss sky130_fd_pr__res_high_po w=0.69 l=9.575 ; 10 kohm bias filter, two straight segments
XRPF2 rpf1 pbias vss sky130_fd_pr__res_high_po w=0.69 l=9.575
XCP vdd pbias sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF to vdd, so pbias follows supply steps

* COMMON-GATE REPLICA
XMP1 vcg pbias sp1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 25 uA, a quarter of the input branch
XRP1 vdd sp1 vss sky130_fd_pr__res_high_po w=0.69 l=11.6 ; 6 kohm, the reference's 0.15 V
XMR vcg vcg sr vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; a quarter of the common-gate device
XRR1 sr rr1 vss sky130_fd_pr__res_high_po w=0.69 l=7.38 ; 16 kohm, four times the input sink, four segments
XRR2 rr1 rr2 vss sky130_fd_pr__res_high_po w=0.69 l=7.38
XRR3 rr2 rr3 vss sky130_fd_pr__res_high_po w=0.69 l=7.38
XRR4 rr3 vss vss sky130_fd_pr__res_high_po w=0.69 l=7.38
.ends duftia_mirror
