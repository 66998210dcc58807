.subckt duftia_tia vdd vss in fb out nbias pbias

* PRE-AMPLIFIER SUPPLY
* A fixed source alone leaves a few percent of the mirror's 1.26 mA in Rf, which moved out by
* 0.5 V over the corners. XTPA carries three quarters of the current from pbias, so the input
* holds up during a supply ramp, and XTPB trims the rest. XSN senses out through a 200 kHz
* filter and sets XTPB, which holds out between 0.8 and 1.05 V at the five corners.
XTPA in pbias sa vdd sky130_fd_pr__pfet_01v8 w=36 l=0.25 nf=4 ad=6.525 as=6.525 pd=46.98 ps=46.98 ; 6 references, 0.3 mA at tt
XRTA vdd sa vss sky130_fd_pr__res_high_po w=5.73 l=7.5 ; 500 ohm, the reference's 0.15 V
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
XRF out fb vss sky130_fd_pr__res_high_po w=0.69 l=5.42 ; 3.1 kohm

* AMPLITUDE CONTROL
* Without it the loop gain of 5 to 8 is spent clipping the gain stage, whose lead and pull-up
* then lag and pull the running frequency 700 to 1,300 ppm low. Once the swing at out makes
* XDET's mean current beat XSK, agc rises and XAG shunts Rf until the loop gain is one, so every
* stage stays near its small-signal phase. XAG sits near ground to keep gate drive at 1.62 V,
* which is why both of its sides are AC-coupled.
XAG ap agc aq vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 150 ohm fully on
* A single unit on the input side, since its bottom plate loads the TIA input when XAG is off.
* The output side keeps two, because with one the shunt turns capacitive and lags at ss_hot.
XCAP1 out ap sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 3.6 pF in two units
XCAP2 out ap sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCAQ fb aq sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF
XRAP1 ap rap1 vss sky130_fd_pr__res_high_po w=0.35 l=9.955 ; 100 kohm in ten straight segments
XRAP2 rap1 rap2 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRAP3 rap2 rap3 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRAP4 rap3 rap4 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRAP5 rap4 rap5 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRAP6 rap5 rap6 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRAP7 rap6 rap7 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRAP8 rap7 rap8 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRAP9 rap8 rap9 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRAP10 rap9 vss vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRAQ1 aq raq1 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRAQ2 raq1 raq2 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRAQ3 raq2 raq3 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRAQ4 raq3 raq4 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRAQ5 raq4 raq5 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRAQ6 raq5 raq6 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRAQ7 raq6 raq7 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRAQ8 raq7 raq8 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRAQ9 raq8 raq9 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRAQ10 raq9 vss vss sky130_fd_pr__res_high_po w=0.35 l=9.955

* AMPLITUDE DETECTOR
* XDET, XSK and the mirror are all ratioed to XDB and sized for matching, because a rest current
* of XDET above XSK's would switch the control on with no swing. Sized at a sixteenth of this
* area, 4 of 30 mismatch samples lost their loop gain that way.
XCD out dg sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; 400 fF, nine times XDET's gate
XRDB1 db rdb1 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRDB2 rdb1 rdb2 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRDB3 rdb2 rdb3 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRDB4 rdb3 rdb4 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRDB5 rdb4 rdb5 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRDB6 rdb5 rdb6 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRDB7 rdb6 rdb7 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRDB8 rdb7 rdb8 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRDB9 rdb8 rdb9 vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XRDB10 rdb9 dg vss sky130_fd_pr__res_high_po w=0.35 l=9.955
XDB db db vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 5 uA/um at L 1 um, the detector's reference
XDET dd dg vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copy of XDB, its mean current grows with the swing
XPDB db pbias spdb vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.25 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; 0.8 of the pbias reference, 40 uA
XRPDB vdd spdb vss sky130_fd_pr__res_high_po w=0.69 l=6.8 ; 3.75 kohm
XPM1 dd dd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XPM2 agc dd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XSK agc db vss vss sky130_fd_pr__nfet_01v8 w=9.2 l=1 nf=1 ad=2.668 as=2.668 pd=18.98 ps=18.98 ; 1.15 times XDB, the threshold
XCAGC agc vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF, control pole
.ends duftia_tia
