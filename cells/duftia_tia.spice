.subckt duftia_tia vdd vss in fb out nbias pbias

* PRE-AMPLIFIER SUPPLY
* A fixed source alone leaves a few percent of the mirror's 1.26 mA in Rf, which moved out by
* 0.5 V over the corners. XTPA carries three quarters of the current from pbias, so the input
* holds up during a supply ramp, and XTPB trims the rest. XSN senses out through a 200 kHz
* filter and sets XTPB, which holds out between 0.8 and 1.05 V at the five corners.
XTPA in pbias sa vdd sky130_fd_pr__pfet_01v8 w=114 l=0.25 nf=8 ad=20.662 as=20.662 pd=145.4 ps=145.4 ; 19 references, 0.89 mA at tt
XRTA1 vdd sa vss sky130_fd_pr__res_high_po w=5.73 l=4.37 ; two 316 ohm in parallel, the reference's 0.15 V
XRTA2 vdd sa vss sky130_fd_pr__res_high_po w=5.73 l=4.37
XTPB in sgf vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.25 nf=2 ad=7.25 as=7.25 pd=51.16 ps=51.16 ; the servo sets 0.05 to 0.3 mA, 0.15 mA (6 uA/um, gm/ID 8.5 at L 0.25 um) at tt
XSD sg sg vdd vdd sky130_fd_pr__pfet_01v8 w=12.4 l=0.25 nf=1 ad=3.596 as=3.596 pd=25.38 ps=25.38 ; half of XTPB
XSN sg sf vss vss sky130_fd_pr__nfet_01v8 w=3.7 l=0.5 nf=1 ad=1.073 as=1.073 pd=7.98 ps=7.98 ; 34 uA/um, gm/ID 5 at L 0.5 um
XRSF1 out sf1 vss sky130_fd_pr__res_high_po w=0.35 l=9.955 ; 200 kohm in twenty straight segments
XRSF2 sf1 sf2 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRSF3 sf2 sf3 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRSF4 sf3 sf4 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRSF5 sf4 sf5 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRSF6 sf5 sf6 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRSF7 sf6 sf7 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRSF8 sf7 sf8 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRSF9 sf8 sf9 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRSF10 sf9 sf10 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRSF11 sf10 sf11 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRSF12 sf11 sf12 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRSF13 sf12 sf13 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRSF14 sf13 sf14 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRSF15 sf14 sf15 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRSF16 sf15 sf16 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRSF17 sf16 sf17 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRSF18 sf17 sf18 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRSF19 sf18 sf19 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRSF20 sf19 sf vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XCSF1 sf vss sky130_fd_pr__cap_mim_m3_1 w=22.275 l=22.275 ; 4 pF in four units, 200 kHz servo pole
XCSF2 sf vss sky130_fd_pr__cap_mim_m3_1 w=22.275 l=22.275
XCSF3 sf vss sky130_fd_pr__cap_mim_m3_1 w=22.275 l=22.275
XCSF4 sf vss sky130_fd_pr__cap_mim_m3_1 w=22.275 l=22.275
* The 30 MHz filter keeps the noise of XSD and XSN out of the input.
XRSG sg sgf vss sky130_fd_pr__res_high_po w=0.69 l=9.74 ; 5 kohm
XCSG sgf vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF

* GAIN DEVICE
XT out in vss vss sky130_fd_pr__nfet_01v8 w=44 l=0.15 nf=4 ad=9.57 as=9.57 pd=67.74 ps=67.74 ; 0.79 mA, 18 uA/um, gm/ID 11 at L 0.15 um
XRD top out vss sky130_fd_pr__res_high_po w=2.85 l=7.62 ; 1 kohm load

* The header sits in triode at the TIA current, so it only gates the stage off with the bias.
XH top pbias vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=8 ad=18.125 as=18.125 pd=127.9 ps=127.9 ; 42 mV across it at 0.78 mA (tt), deep in triode

* FEEDBACK
XRF out fb vss sky130_fd_pr__res_high_po w=0.69 l=5.83 ; 3.3 kohm
.ends duftia_tia
