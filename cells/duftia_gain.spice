.subckt duftia_gain vdd vss in out nbias

* CURRENT FROM THE MIRROR
XGN pg nbias vss vss sky130_fd_pr__nfet_01v8 w=50 l=2 nf=4 ad=7.25 as=10.875 pd=53.16 ps=79.74 ; 2.5 references, 125 uA at tt
XGPD pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=4 ad=8.7 as=8.7 pd=61.74 ps=61.74 ; 2.9 uA/um, gm/ID 11 at L 0.25 um
XGPS gb pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=4 ad=8.7 as=8.7 pd=61.74 ps=61.74 ; copy of XGPD
XGR gb gb sr vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 ; a tenth of XG
XRR sr vss vss sky130_fd_pr__res_high_po w=0.69 l=12.3 ; 6.4 kohm, ten times the degeneration
XRG1 gb rg1 vss sky130_fd_pr__res_high_po w=0.69 l=9.62 ; 20 kohm in four straight segments, 3.7 MHz high-pass with XCC
XRG2 rg1 rg2 vss sky130_fd_pr__res_high_po w=0.69 l=9.62
XRG3 rg2 rg3 vss sky130_fd_pr__res_high_po w=0.69 l=9.62
XRG4 rg3 gate vss sky130_fd_pr__res_high_po w=0.69 l=9.62

* AC COUPLING
XCC1 in gate sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 ; 2 pF in two units, ten times the gate
XCC2 in gate sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3

* COMMON SOURCE
XG out gate src vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=13.05 pd=85.16 ps=98.7 ; 1.1 mA, 14 uA/um, gm/ID 12.5 at L 0.15 um
XRL1 vdd out vss sky130_fd_pr__res_high_po w=5.73 l=3.01 ; two 240 ohm in parallel, 120 ohm load
XRL2 vdd out vss sky130_fd_pr__res_high_po w=5.73 l=3.01

* RC LEAD
* 1 + gm Rs is about 9 and the zero sits at 166 MHz, so the lead peaks near 441 MHz. The wide
* device raises gm/ID, which buys the larger gm Rs without more drop across Rs.
XRS1 src vss vss sky130_fd_pr__res_high_po w=5.73 l=19.9 ; two 1.2 kohm in parallel, 600 ohm
XRS2 src vss vss sky130_fd_pr__res_high_po w=5.73 l=19.9
XCS1 src vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 1.6 pF in two units
XCS2 src vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends duftia_gain
