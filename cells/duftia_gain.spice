.subckt duftia_gain vdd vss vdd_drv vss_drv in out nbias

* CURRENT FROM THE MIRROR
XGN pg nbias vss vss sky130_fd_pr__nfet_01v8 w=50 l=2 nf=4 ad=7.25 as=10.875 pd=53.16 ps=79.74 ; 2.5 references, 125 uA at tt
XGPD pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=4 ad=8.7 as=8.7 pd=61.74 ps=61.74 ; 2.9 uA/um, gm/ID 11 at L 0.25 um
XGPS gb pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=4 ad=8.7 as=8.7 pd=61.74 ps=61.74 ; copy of XGPD
XGR gb gb sr vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 ; a tenth of XG
XRR sr vss vss sky130_fd_pr__res_high_po w=0.69 l=12.3 ; 6.4 kohm, ten times the degeneration
XGRK sr sg vss vss sky130_fd_pr__nfet_01v8 w=18.75 l=2 nf=1 ad=5.4375 as=5.4375 pd=38.08 ps=38.08 ; XGK over 10.67, as XGR is XG over 10.67
XRG1 gb rg1 vss sky130_fd_pr__res_high_po w=0.69 l=9.62 ; 20 kohm in four straight segments, 3.7 MHz high-pass with XCC
XRG2 rg1 rg2 vss sky130_fd_pr__res_high_po w=0.69 l=9.62
XRG3 rg2 rg3 vss sky130_fd_pr__res_high_po w=0.69 l=9.62
XRG4 rg3 gate vss sky130_fd_pr__res_high_po w=0.69 l=9.62

* AC COUPLING
XCC1 in gate sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 ; 2 pF in two units, ten times the gate
XCC2 in gate sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3

* COMMON SOURCE
* The load and the degeneration return through their own bonds (vdd_drv, vss_drv). On the
* front end's bonds the drive current bounced the input's reference and, with the booster,
* closed a loop that rang at 1.3 to 2.4 GHz in the package.
XG out gate src vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=13.05 pd=85.16 ps=98.7 ; 1.1 mA, 14 uA/um, gm/ID 12.5 at L 0.15 um
XRL1 vdd_drv out vss sky130_fd_pr__res_high_po w=5.73 l=3.01 ; two 240 ohm in parallel, 120 ohm load
XRL2 vdd_drv out vss sky130_fd_pr__res_high_po w=5.73 l=3.01

* RC LEAD
* 1 + gm Rs is about 9 and the zero sits at 166 MHz, so the lead peaks near 441 MHz. The wide
* device raises gm/ID, which buys the larger gm Rs without more drop across Rs.
XRS1 src vss_drv vss sky130_fd_pr__res_high_po w=5.73 l=19.9 ; two 1.2 kohm in parallel, 600 ohm
XRS2 src vss_drv vss sky130_fd_pr__res_high_po w=5.73 l=19.9
XCS1 src vss_drv sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 1.6 pF in two units
XCS2 src vss_drv sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* DC SHARE OF THE DEGENERATION
* XGK takes almost half of XG's current past Rs, and XGRK does the same in the replica, so gb
* sits about 0.3 V lower and XGPS keeps its headroom at 1.62 V. Rs still sets gm Rs for the
* lead. The gate is filtered locally, because XGK's overlap capacitance carries src's swing.
XGK src sg vss vss sky130_fd_pr__nfet_01v8 w=200 l=2 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48 ; 0.5 mA, nbias's 2.5 uA/um at L 2 um
XRSG1 nbias rsg1 vss sky130_fd_pr__res_high_po w=0.69 l=9.62 ; 20 kohm in four straight segments, 8 MHz with XCSG
XRSG2 rsg1 rsg2 vss sky130_fd_pr__res_high_po w=0.69 l=9.62
XRSG3 rsg2 rsg3 vss sky130_fd_pr__res_high_po w=0.69 l=9.62
XRSG4 rsg3 sg vss sky130_fd_pr__res_high_po w=0.69 l=9.62
XCSG sg vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF
.ends duftia_gain
