.subckt duftia_tia vdd vss in fb out nbias pbias

* PRE-AMPLIFIER SUPPLY
* A fixed source would leave a few percent of the 1.26 mA mirror current in Rf, which moved
* out by 0.5 V over the corners. XSN senses out through a 200 kHz filter and sets XTP, so the
* source follows the sink and out stays near 1 V.
XTP in sgf vdd vdd sky130_fd_pr__pfet_01v8 w=124 l=0.25 nf=8 ad=22.475 as=22.475 pd=157.9 ps=157.9 ; 10 uA/um, gm/ID 7 at L 0.25 um, gm/gds 33
XSD sg sg vdd vdd sky130_fd_pr__pfet_01v8 w=12.4 l=0.25 nf=1 ad=3.596 as=3.596 pd=25.38 ps=25.38 ; a tenth of XTP
XSN sg sf vss vss sky130_fd_pr__nfet_01v8 w=3.7 l=0.5 nf=1 ad=1.073 as=1.073 pd=7.98 ps=7.98 ; 34 uA/um, gm/ID 5 at L 0.5 um
XRSF out sf vss sky130_fd_pr__res_high_po w=0.35 l=217.46 ; 200 kohm
XCSF sf vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7 ; 4 pF, 200 kHz servo pole
* The 30 MHz filter keeps the noise of XSD and XSN, mirrored ten times, out of the input.
XRSG sg sgf vss sky130_fd_pr__res_high_po w=0.69 l=9.74 ; 5 kohm
XCSG sgf vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF

* GAIN DEVICE
XT out in vss vss sky130_fd_pr__nfet_01v8 w=44 l=0.15 nf=4 ad=9.57 as=9.57 pd=67.74 ps=67.74 ; 0.8 mA, gm/ID 10 at L 0.15 um
XRD top out vss sky130_fd_pr__res_high_po w=2.85 l=7.62 ; 1 kohm load

* The header sits in triode at the TIA current, so it only gates the stage off with the bias.
XH top pbias vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=8 ad=18.125 as=18.125 pd=127.9 ps=127.9

* FEEDBACK
XRF out fb vss sky130_fd_pr__res_high_po w=0.69 l=5.83 ; 3.3 kohm

* WIRE LOADS
Cw_in in vss 10f ; wire load
Cw_out out vss 10f ; wire load
Cw_fb fb vss 3f ; wire load
Cw_top top vss 5f ; wire load
Cw_sg sg vss 3f ; wire load
Cw_sgf sgf vss 3f ; wire load
Cw_sf sf vss 3f ; wire load
.ends duftia_tia
