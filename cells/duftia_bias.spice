.subckt duftia_bias vdd vss en trim0 trim1 ibias

* ENABLE INVERTER
XMen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; logic only
XMen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; logic only

* BETA MULTIPLIER
* Both branches carry 50 uA. The PMOS run at L 2 um because their mismatch set most of the
* spread at L 1 um.
XM1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; 5 uA/um, gm/ID 7 at L 2 um, 20 um2 for matching
XM2 pgate ngate nsrc vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=16 ad=13.05 as=13.05 pd=95.22 ps=95.22 ; K = 8 puts 0.15 V across R1
XR1 nsrc vss vss sky130_fd_pr__res_high_po w=2 l=17.5 ; 3 kohm sets 50 uA at tt, 2 um wide to shrink head mismatch
XM3 ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=16 ad=13.05 as=13.05 pd=95.22 ps=95.22 ; 0.6 uA/um, gm/ID 10 at L 2 um, VSG 1.28 V at ss_cold
XM4 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=16 ad=13.05 as=13.05 pd=95.22 ps=95.22 ; same as XM3

* START-UP
* XCkick lifts sx with a fast supply ramp. The weak pull-up covers slow ramps and a zero state at
* steady vdd. Once ngate rises, XMsense holds sx near vss and XMstart is off.
XMweak_a weak vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; two in series keep the pull-up under 1 uA at ff
XMweak_b sx en_b weak vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L 20 um fails the model's parameter check at ss
XMsense sx ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; strong against the pull-up
XCkick vdd sx sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; 130 fF, several times the rest of sx
XMstart pgate sx vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; wide, to pull the large pgate node down fast

* POWER-DOWN
XMoff_p pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch
XMoff_n ngate en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch
XMoff_sx sx en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; switch

* OUTPUT LEGS
XMout ibias pgate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=16 ad=13.05 as=13.05 pd=95.22 ps=95.22 ; copy of XM4, 50 uA
XMtrim1 ibias gate1 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=8 ad=7.25 as=7.25 pd=52.9 ps=52.9 ; half of XMout, 25 uA
XMtrim0 ibias gate0 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=4 ad=4.35 as=4.35 pd=31.74 ps=31.74 ; quarter of XMout, 12.5 uA

* TRIM SWITCHES
* The trim legs are switched at their gates. A series switch next to ibias would have too
* little gate drive at 1.62 V, and one at vdd would shift the leg current by its drop.
XMpass1 pgate trim1 gate1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch
XMhold1 gate1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch
XMoff1 gate1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch
XMpass0 pgate trim0 gate0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch
XMhold0 gate0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch
XMoff0 gate0 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch

* WIRE LOADS
Cw_en_b en_b vss 2f ; wire load
Cw_ngate ngate vss 8f ; wire load
Cw_pgate pgate vss 10f ; wire load
Cw_nsrc nsrc vss 4f ; wire load
Cw_sx sx vss 2f ; wire load
Cw_weak weak vss 1f ; wire load
Cw_gate1 gate1 vss 3f ; wire load
Cw_gate0 gate0 vss 3f ; wire load
.ends
