.subckt duftia_buffer vdd vss vsub en in out
* The buffer returns its current through the drive stage's ground (vss), while its NMOS and
* resistor bodies sit in the substrate, which is the front end's ground (vsub). A body tie on
* vss would join the two grounds through the substrate.

* INPUT COUPLING
XC1 in gate sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 200 fF, about 8 times the gate node with its Miller share
XR1 gate stage1 vsub sky130_fd_pr__res_high_po w=0.35 l=300 ; 300 kohm at 1 kohm/um, high-pass corner 20 to 28 MHz

* SELF-BIASED STAGE
* With en low the footers open and XM4 and XM8 hold stage1 and stage2 high, so out rests
* low and no branch conducts.
XM1 stage1 gate foot1 vsub sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16 ; trip point at gm/ID 8 (tt) to 17 (ss_cold), L 0.15 um
XM2 foot1 en vss vsub sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; twice XM1 to keep the stack's loss small
XM3 stage1 gate vddf vddf sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; twice XM1, trip point 0.88 V at tt
XM4 stage1 en vddf vddf sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, holds stage1 high

* SECOND STAGE
* Stage 2 repeats the first stage's 1 um and 2 um fingers, footer and pull-up included, so
* that its trip point equals the self-bias point at every corner. Other finger widths moved it
* by tens of millivolts through the narrow-width shift of the threshold.
XM5 stage2 stage1 foot2 vsub sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one finger of XM1
XM6 foot2 en vss vsub sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one finger of XM2
XM7 stage2 stage1 vddf vddf sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one finger of XM3
XM8 stage2 en vddf vddf sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as XM4

* HYSTERESIS
* A copy of the second stage whose pull-down is enabled only while stage2 is low and whose
* pull-up only while it is high. With no signal the chain therefore latches with clk_out at a
* rail instead of resting at its trip point. The copy scales with the stage it helps, so the
* hysteresis tracks the corner, and its two halves match, so the duty moves little.
XM15 stage2 stage1 hold_n vsub sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XM5
XM16 hold_n stage3 foot2 vsub sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; through XM6, so en low releases stage2
XM17 stage2 stage1 hold_p vddf sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as XM7
XM18 hold_p stage3 vddf vddf sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TAPER
XM9 stage3 stage2 vss vsub sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small, so stage 2 swings fast while still near linear
XM10 stage3 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; ratio 3, fo4 rise/fall 122/80 ps at ratio 2.5 (ss_cold)
XM11 stage4 stage3 vss vsub sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 ; fanout 3.4
XM12 stage4 stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16 ; ratio 2.9

* OUTPUT
XM13 out stage4 vss vsub sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 nf=2 ad=1.595 as=1.595 pd=12.16 ps=12.16 ; fanout 3.3, fixed-load fall 78 ps at W 4 (ss_cold)
XM14 out stage4 vdd vdd sky130_fd_pr__pfet_01v8 w=16.5 l=0.15 nf=6 ad=3.19 as=3.19 pd=24.32 ps=24.32 ; fixed-load rise 123 ps at W 4 (ss_cold), ratio 3

* FIRST STAGES' SUPPLY
* The first stage stays linear at rest, so the first two stages take a filtered supply that
* keeps bond-wire bounce out of the chain and their own current out of the package.
XRF vdd vddf vsub sky130_fd_pr__res_high_po w=1.41 l=1.4 ; 600 ohm, 1.2 ns with XCF
XCF vddf vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; 2 pF

* SUPPLY DECOUPLING
* Undamped, 4 pF and a 1 nH bond wire in each rail resonate near 1.8 GHz with a Q of about 20,
* and the ring reaches res_drv through the core and restarts the chain. A 25 ohm series
* resistance, near the resonance's characteristic impedance, damps it.
XCD vdd damp sky130_fd_pr__cap_mim_m3_1 w=45 l=45 ; 4 pF
XRD1 damp vss vsub sky130_fd_pr__res_high_po w=5.73 l=0.5 ; 101 ohm each, four in parallel
XRD2 damp vss vsub sky130_fd_pr__res_high_po w=5.73 l=0.5
XRD3 damp vss vsub sky130_fd_pr__res_high_po w=5.73 l=0.5
XRD4 damp vss vsub sky130_fd_pr__res_high_po w=5.73 l=0.5

* DUTY SERVO
* The pair compares the averages of out and its complement and steers its tail current into
* or out of gate, so a duty error becomes an offset across XR1 that moves the slicing point.
* The tail current is drawn only by the switched capacitor XCP while the chain toggles. With
* no signal the tail charges up and the pair turns off, so the servo cannot flip the hold copy.
XRA out avg_out vsub sky130_fd_pr__res_high_po w=0.35 l=300 ; 300 kohm, 150 ns with XCA, 7 mV of ripple at 441 MHz
XCA avg_out vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; 0.5 pF, with XRA
XRB stage4 avg_comp vsub sky130_fd_pr__res_high_po w=0.35 l=300 ; matches XRA
XCB avg_comp vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; matches XCA
XM19 mirror avg_out tail vsub sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 ; wide for a low Vgs at sub-uA, tail 0.19 V at ss_cold, L 1 um for offset
XM20 gate avg_comp tail vsub sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 ; as XM19
XM21 mirror mirror vddf vddf sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; L 1 um for mirror offset
XM22 gate mirror vddf vddf sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XM21

* SWITCHED-CAPACITOR TAIL
* The switches follow stage3, so XCP is reset to vdd while stage4 is high and joined to tail
* while stage4 is low. Each cycle it takes about XCP times the tail voltage, less what its own
* parasitics give back.
* The tail settles near 0.2 to 0.4 V with 0.3 to 0.8 uA in each half of the pair. XCT is kept
* small because the pair's leftover current after the chain stops falls with XCT over time.
XCP stage4 pump sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; 18 fF, 8 fF left the ff_cold replay at 47.3%
XM23 pump stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, moves a few fC a cycle
XM24 pump stage3 tail vsub sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as XM23
XCT tail vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; 18 fF, 200 fF made a relaxation oscillator with no signal

* WIRE LOADS
Cw_in in vss 5f ; wire load
Cw_gate gate vss 2f ; wire load
Cw_stage1 stage1 vss 2f ; wire load
Cw_foot1 foot1 vss 1f ; wire load
Cw_stage2 stage2 vss 2f ; wire load
Cw_foot2 foot2 vss 1f ; wire load
Cw_hold_n hold_n vss 1f ; wire load
Cw_hold_p hold_p vss 1f ; wire load
Cw_vddf vddf vss 2f ; wire load
Cw_damp damp vss 2f ; wire load
Cw_stage3 stage3 vss 2f ; wire load
Cw_stage4 stage4 vss 3f ; wire load
Cw_out out vss 5f ; wire load
Cw_avg_out avg_out vss 2f ; wire load
Cw_avg_comp avg_comp vss 2f ; wire load
Cw_mirror mirror vss 1f ; wire load
Cw_tail tail vss 2f ; wire load
Cw_pump pump vss 1f ; wire load

.ends duftia_buffer
