# Core layout

The core (duftia_core and its four children) is drawn by layout/duftia_core.py with gdstk.
Every device comes from the kit's Magic generators (sky130A.tcl), which layout/devices.tcl
runs in batch into build/gds/duftia_devices.gds. The script places those cells by hand-chosen
offsets, joins fingers and segments, and wires the nets with straight or L-shaped runs.
`make layout` writes build/gds/duftia_core.gds in about 2 s, and `signoff extract
signoff/duftia_core.toml duftia_core` takes about 7 s.

## Floorplan

The devices sit in two rows above one band of MIM arrays, and the front end's supply
decoupling stands in a block of its own at the left end.

- The NMOS and resistor row stands on the vss rail, and every guard ring in it is tied to
  that rail. It and the decoupling block are the only parts that tap the substrate, and both
  tie their taps to vss.
- The PMOS row stands on the vdd rail, which ties every n-well ring.
- Both rails are m1, 2.7 um wide, strapped by a 1.8 um m2 strip along them.
- The MIM arrays hang below the NMOS row. Each array brings its top plates up to an m4 bus and
  its bottom plates to an m3 bus just above it, because the generator joins only the units of
  one column.
- XCAGC and XCSG hang under XCN and XCP, whose arrays are only one unit deep. Their buses are
  carried sideways to risers in the gaps beside XCN and XCP, and the gap between those two is
  4.5 um wide to take two risers. A riser sits 1.5 um from the upper array, so it clears that
  bottom plate by capm.2b.
- Signals leave each device on m2 bars across its fingers, climb to m3 in the gaps between
  devices, and run sideways on m4 tracks in the channel between the rows (8 tracks) or above
  the arrays (10 tracks). The script stops if two nets on one track overlap in x.
- The script tells source and drain strips from gate pads by height. Anything taller than
  0.5 um is a strip (gate pads are 0.23 um tall).
- On the devices whose drains carry the signal (XCG, XMD, XMO, XN1, XN2, XTPA, XTPB, XT, XG),
  the generator puts metal on only the end of each drain finger where its bar lands (viasrc,
  or viadrn for the PMOS mirror, in devices.tcl). The rest of the finger is li, which cuts the
  side coupling to the source strips. The li adds some series resistance in the drains. It is
  not in the extraction (capacitance only) and has not been simulated.
- The side bar that joins a device's top and bottom gate bars runs along its guard ring. It is
  left out where every finger has both contacts, and kept where the generator alternates them.
- XRS1 and XRS2 of the gain stage (19.9 um long) are taller than the row. Their ring sits
  0.3 um low, with its bottom side in the vss rail. The bottom pads stay 0.18 um above the vss
  rail and the top pads 0.15 um below the vdd rail, since neither end is on a rail.

From left to right the regions follow the signal: decoupling, mirror, pre-amplifier, TIA, gain
stage.
Each has its own function in the script. The amplitude control and detector have their own
function too, which the TIA calls to place them between its load (XRD) and XRSF, close to
tia_out. Under the TIA's gain device the band holds XCSF, then XCAQ, XCD and the two XCAP
units in that order. XCAQ waits for XAG, so that its bottom-plate riser lines up with XAG's
own aq column, and tia_fb reaches XCAQ's near end. The coupling capacitor (XCC) follows. XCD,
XCAP and XCC join their top plates on one m4 bus, so tia_out needs a channel track only as far
as XCD and never runs beside tia_fb's track. The gain device's gate is taken from XCC's near
end.

## Pre-amplifier

The region runs from the mirror's replica column to the TIA's gain device, and the NMOS row
holds, from left to right:

| Devices | Part |
|---|---|
| XRBS, XBR, XRBN1 to XRBN16 | Booster replica, with XBS above it in the PMOS row |
| XBN between two dummies | Booster pull-down, with XBP between two dummies above it |
| XRBF1 to XRBF16 | Booster feedback, boost_out at its left end and bp at its right |
| XRG1 to XRG16 | Common-gate bias, vcg at its left end and cg at its right |
| XCG, XRS | Common-gate input and its sink, with XMD and XMO above XCG |
| XRE2A, XRE1, XRE2B | NMOS mirror degeneration |
| XN2, XN1, XN1, XN2 between two dummies | NMOS mirror, tia_in leaving on its right |

The band below holds XCBN, XCBO1 and XCBO2 (one column), XCBP and XCE in that order. bn, bp,
cg and res_sns each take a channel track to their capacitors, and vcg keeps the track it used
before.

- d1 is one m3 drop of 22 um. XMD is the middle strip of the PMOS mirror cell, and that strip
  stands right above XCG's middle strip. The drop takes XCG's drain bar, the mirror's bottom
  gate bar and XMD's drain on its way. No other net runs beside it, and the channel tracks it
  crosses carry bias nets only.
- boost_out climbs from XBN's drain bar to XBP's in the column right of the two devices and
  carries the boost_out label. The boost_gate riser comes up from XCBO's bottom-plate bus 1 um
  to its right and ends in the boost_gate label, so the two pins stand 1 um apart.
- XCG takes its source bar low, at the height of XRS's bottom pad, which carries the res_sns
  label. XRS's top end reaches the vss rail through an m2 jog and an m1 drop beside it.
- The gates of XBN, XBP, XCG and the PMOS mirror, and the NMOS mirror's diode, are taken from
  the bottom gate bar through a via 50 nm below it, which keeps the m1 pad clear of the strips
  above.
- The replica XMR stays in the mirror region, so XCG and XMR are now 77 um apart. Before this
  redraw they stood 3 um apart.

## Gain stage

The NMOS row of the gain stage holds, from left to right:

| Devices | Part |
|---|---|
| XGN | Current from the mirror |
| XRSG1 to XRSG4 | Gate filter of the DC share, nbias at its left end and sg at its right |
| XRR, XGRK, XGR | Replica sink, the DC share's replica and the gain device's replica |
| XG, XGK | Common source and the DC share, on one src bar |
| XRG1 to XRG4 | Gate bias, gb at its left end and gate at its right |
| XRL1, XRL2 | Load, on vdd_drv |
| XRS1, XRS2 | Degeneration, on vss_drv |

XGPD and XGPS stand in the PMOS row from XGR's left edge. The band below holds XCC (next to
the TIA, as before), XCSG and XCS, which stands right under XRS.

- XGK (ten fingers of 20 um) stands 3 um right of XG. The src bar of m2 runs across both
  devices and leaves past XGK's far end, where one m3 column takes src up to XRS's top pads
  and down to the track to XCS. XGK's vss strips have their own bar, taken into the vss rail
  beside the device.
- XGRK (one finger of 18.75 um) stands 3 um left of XGR, and the two sr strips face each other
  across the gap on one m2 bar.
- sg is taken from the bottom gate bars of XGK and XGRK, just below a vss strip, and runs on
  a track of its own to XRSG and XCSG. No other net shares the tracks on either side of it in
  this region.
- XG's drain line (res_drv) crosses XGK and XRG on m2 on its way to XRL, as it crossed XRG
  before.

## Drive supply

XRL1 and XRL2 return to vdd_drv and XRS1, XRS2, XCS1 and XCS2 to vss_drv. Each is a 1.6 um
strap of m2 across the pads of its resistor pair, with 18 vias on each pad, that runs to the
cell's right edge and ends in its pin. Neither strap meets vdd or vss anywhere in the cell.
XCS's bottom plates climb to the vss_drv strap on a 1.5 um m3 riser right under XRS. The rings
of XRL and XRS stay tied to the vss rail, because a tap on vss_drv would join the two grounds
through the substrate.

| Pin | Metal | Place |
|---|---|---|
| vdd, vss | m1 rails | Left edge, at the rails' ends |
| vdd_drv | m2 strap at y 6.7 um | Right edge |
| vss_drv | m2 strap at y 1.4 um | Right edge |

## Supply decoupling

Each of the eight units of XDC is one cell of 20 fingers, 20 um wide and 2 um long, which keeps
the 800 um2 of gate of the earlier 8-finger units of 10 um by 10 um. The gate area is 6,400 um2,
about 53 pF in all. The channel under a MOS capacitor's gate is a distributed resistance, and
the simulator's model has no non-quasi-static effects, so it sees a long channel as an ideal
capacitor. At L 2 um that resistance stays small up to several GHz, so the damping that
simulation shows also holds in silicon.

The units stand in two columns of four, each unit 47.1 um wide and 21.7 um tall, with the
XRDC pairs in a column 13.2 um wide between them. One row stands between the rails and three
hang below the vss rail, low enough that the top gate bar keeps 0.24 um from it. Units in a
column share ring sides. Three rows fit in the core's height, and the fourth adds 5.2 um to the
cell's height, which costs less area than a third column of units.

- In each row the left unit's pair sits on the row's bottom side and the right unit's pair
  7.5 um above it. A unit's gate leaves its bottom bar on m1 for the bottom pads of its pair.
- Two m2 bars, 6.5 um and 16 um above the row's bottom, cross every strip of both units and
  the middle column, where they land on the vss trunk. An m1 line along the row's bottom side
  ties the rings of both units and the lower pair to the same trunk, and a shorter one ties
  the upper pair's ring.
- The top pads of each pair reach the vdd trunk through a 1.2 um m2 strap with nine vias on
  each pad.
- The two trunks are m3, 5 um wide, laid over the pairs. The vss trunk lands on the vss rail,
  and the vdd trunk climbs through the top row to the vdd rail, with ten vias each. Both rails
  run across the block to the cell's left edge.

## Matching

| Devices | Arrangement |
|---|---|
| XMD, XMO (1:3 PMOS mirror) | One 8-finger cell, drains O O D O O by strip (O O O D D O O O by finger), a dummy at each end |
| XN1, XN2 (3:4 NMOS mirror) | Units of two fingers, dummy B A A B dummy |
| XBN, XBP | Each between two single-finger dummies of its own finger width |
| XRE2A, XRE1, XRE2B | Three cells 1 um apart, XRE1 in the middle |
| XCG and XMR | Same orientation, 77 um apart |
| XG and XGR | Same orientation, 2 um apart |
| XGK and XGRK | Same orientation, fingers of 20 um and 18.75 um, 15 um apart |
| XTPA and XMP0 | Same orientation, 3 um apart in the PMOS row |
| XMN0, XMN1 | Abutted two-finger cells, drains in the middle of each |
| XDB, XDET | Abutted, sources in the middle |
| XSK and XDB | Same orientation, rings 1 um apart, bottom gate bars joined |
| XPM1, XPM2 | One four-finger cell, vdd dd vdd agc vdd |

XN1 has fingers of 3.25 um and XN2 of 4.35 um, so their units differ in ring height. Units of
different height cannot share a ring side (see the failures below), so the XN1 pair stands
1 um from each XN2 unit. The gate bars of the three groups are joined along the bottom.
Dummies have gate, drain and source on one m1 plate tied to their rail, so LVS drops them.

## Changes to the cells

The drawn cells carry no wire loads. MIM capacitors above 30 um are split into equal units,
since the generator stops at 30 um and LVS compares the units' w and l: XCSF (4 of 22.275 um)
and XCC (2 of 22.3 um). The cells give XCBO, XCAP and XCS in units already. Long resistors are
straight segments in series, as the cells list them: XRN and XRPF (2 each), XRR and the gain
stage's XRG and XRSG (4 each), XRSF (20), XRAP, XRAQ and XRDB (10 each), and the
pre-amplifier's XRBF, XRBN and XRG (16 each). Every res_high_po instance adds a fixed end
resistance (526 ohm at 0.69 um and 963 ohm at 0.35 um, at tt), so the segments are shorter
than an even split of the length. The cells list the same segments, so LVS compares like with
like.

The pre-amplifier cell gives XRDC1A to XRDC8B a length of 0.51 um, the shortest res_high_po
that Magic passes. Magic counts 0.08 um at each end of the body as contact head, and P+ poly.1a
asks 0.35 um of body, so the 0.5 um that the cell first gave could not be drawn.

## Results

The figures below come from `make layout`, then `signoff run signoff/duftia_core.toml
--only drc,lvs` and `signoff run signoff/duftia_core.toml -j 2` on the working tree (SIGNOFF
PASS). The box and the MIM area are read from the drawn GDS. The rf_tenth fault was applied
to a scratch copy, which was built with `make layout` and checked with `signoff run
signoff/duftia_core.toml --only lvs` and `--only spec`.

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic rules | No errors |
| LVS | Match, 211 devices and 11 ports |
| Bounding box | 530.1 x 108.9 um, 57,705 um2 |
| MIM (capm) area | 11,561 um2, 20.0% of the box (union of the capm layer) |
| Planted fault layout_mirror_finger | Caught by LVS |
| Planted fault rf_tenth | LVS reports XRF at L 0.54 um, and core_zt fails at ff_hot (65.96 dBohm) |

With the earlier decoupling units (8 fingers of 10 um by 10 um in one column) the box was
518.5 x 103.6 um (53,726 um2) and the MIM share 21.5%. The new block is 11.6 um wider and
reaches 5.2 um below the capacitor band.

The core_zt row on the extracted core, in dBohm (limit 66):

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| core_zt | 81.1 | 83.0 | 83.5 | 78.3 | 78.5 |

The row is the same as with the earlier decoupling units and the previous drawing, to
0.1 dB. The core_zt bench ties vdd_drv to vdd and vss_drv to ground, so it cannot see the
split. The front-end nets in the capacitance table of the previous drawing below changed by
0.5 fF or less. The gain stage's nets, from
`signoff extract signoff/duftia_core.toml duftia_core` on this drawing, in fF:

| Net | Total | Largest parts |
|---|---|---|
| xgain gate | 127 | tia_out 90, vss 29 (XCC bottom plates), src 2.9, sg 2.1 |
| xgain src | 128 | vss_drv 73 (XCS edge), vss 22, sg 17 (across XGK), res_drv 9.1 |
| xgain sg | 106 | vss 82 (XCSG edge), src 17 |
| res_drv | 19 | src 9.1, vss 6.8, gate 1.5 |
| vss_drv | 99 | src 73, vss 26 (XCS bottom plates) |
| vdd_drv | 5.7 | vss 5.1 |

The duftia.toml benches have not been run on this drawing.

## Results of the previous drawing

From `signoff run signoff/duftia_core.toml` on the layout of commit 9baf9e7 (SIGNOFF PASS),
and the drawn GDS for the box and the MIM area:

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic rules | No errors |
| LVS | Match |
| Bounding box | 393.8 x 103.6 um, 40,802 um2 |
| MIM (capm) area | 11,077 um2, 27% of the box (union of the capm layer) |
| Planted fault layout_mirror_finger | Caught by LVS |

The core_zt row on the extracted core, in dBohm (limit 66):

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| core_zt | 81.1 | 83.0 | 83.5 | 78.3 | 78.5 |

The duftia.toml benches at ss_hot (`signoff sim signoff/duftia.toml BENCH --corner ss_hot
--samples 0`) give the following on the extracted core. The schematic column comes from a
scratch copy of that configuration without the core's layout key, with the same cells.

| Figure at ss_hot | Extracted core | Schematic | Limit |
|---|---|---|---|
| tia bw_ghz | 1.62 | 2.21 | at least 1.2 |
| tia amp_phase_deg at 441 MHz | -18.0 | 2.7 | |
| tia peaking_db | 7.6 | 7.7 | |
| loop f_offset_ppm | -153 | 73 | within 500 |
| loop loop_gain | 9.96 | 9.92 | at least 1.5 |
| boost_loop pm_deg | 63.3 | 63.0 | at least 45 |

The layout costs about 20 deg of drive phase at 441 MHz, twice the 10 deg of the earlier
drawing, and we have not ranked the nets behind it for that drawing. Other corners were not
run.

Extracted capacitance of the nets that set the input and the loop phase, in fF:

| Net | Total | Largest parts |
|---|---|---|
| res_sns | 128 | bp 46 and bn 44 (XCBP and XCBN edges), vss 26, agc 3.5, cg 3.1 |
| xpreamp d1 | 10 | vdd 4.0, res_sns 2.6, vss 2.1 |
| xpreamp d2 | 20 | vss 7.9, vdd 4.1, e2 3.5, e1 3.2 |
| xpreamp cg | 106 | boost_gate 88 (XCBO edge), vss 7.2, agc 4.1, res_sns 3.1 |
| xpreamp bn | 63 | res_sns 44, vss 11, vcg 2.3, boost_out 2.2 |
| xpreamp bp | 70 | res_sns 46, vdd 8.6, vss 7.1, boost_out 3.1 |
| boost_out | 48 | vdd 24, vss 19, bp 3.1, bn 2.2 |
| boost_gate | 112 | cg 88, vss 22 (XCBO bottom plates) |
| tia_in | 22 | vss 7.6, sa 4.1, vdd 3.1, e2 2.7 |
| tia_fb | 91 | aq 80 (XCAQ edge), vss 6.6, agc 2.2, sf 1.4 |
| tia_out | 308 | ap 165 (XCAP edge), gate 90 (XCC edge), dg 25 (XCD edge), vss 23 |
| xgain gate | 124 | tia_out 90, vss 26 (XCC bottom plates), src 5.2 |

The parts between the plates of one capacitor only add to that capacitor. d1 fell from 45 fF
in the earlier drawing to 10 fF, and tia_in from 33 to 22 fF. The agc track crosses the
pre-amplifier on its way to XCAGC, and agc sits on 1 pF, so it adds a few fF to res_sns and cg
as a load to ground.

## Earlier drawings

The bandwidth work below was done on the earlier input stage (XCG 240 um wide, 1:1 and 1:2
mirrors) and shaped the TIA and gain regions, which the later drawings kept. The larger XCD
(400 fF) cost bandwidth on the schematic too. The extracted core started at 1.1415 GHz at
ss_hot after the detector redraw. We removed extracted capacitors from a copy of the ss_hot tia
deck one pair of nets at a time to rank them, and kept a change only if bw_ghz rose and DRC and
LVS stayed clean.

| Change | bw_ghz at ss_hot |
|---|---|
| Detector redraw (start) | 1.1415 |
| Partial drain metal on XTPA and XCG | 1.1459 |
| XCC's top plates on XCAP's bus, no tia_out track beyond XCAP | 1.1515 |
| Partial drain metal on XT and the NMOS mirror | 1.1581 |
| Same on XTPB, tia_in bars of XTPA and XTPB lowered | 1.1619 |
| PMOS mirror bars moved, partial drain metal on XMD and XMO | 1.1646 |
| XN2's tia_in bar kept off the d2 bar, e2 between them | 1.1698 |
| Gate side bars left out where both contacts exist | 1.1711 |
| aq and ap tracks swapped | 1.1887 |
| sgf moved off the tracks near tia_out, ap beside tia_out | 1.1900 |
| Gain gate taken from XCC's near end | 1.1906 |
| XCAQ before XCD, XCD on XCAP's top bus | 1.2086 |
| Partial drain metal on XG | 1.2099 |

The step with XCD gained most because it took XCD's top-plate bus (tia_out) away from the
tia_fb track. In that copied deck the bottom plates of XCAP and XCAQ were each worth about 32
MHz, tia_out to vss (mostly the m4 buses and track) 20 MHz and tia_in to d2 (1.4 fF across
XN2) 14 MHz. Most of the phase lag of that drawing came from side coupling between the
generators' full-length m1 strips (tia_in to XTPA's source 17 fF, d1 to res_sns 39 fF across
XCG), not from the routing.

## Failures met

**Bottom-plate bus too close to the plate.** The first m3 bus sat 0.8 um above the arrays,
0.55 um from the plate of a single 22 um unit, against the 1.2 um that capm.2b asks between a
bottom plate and other m3. The buses now sit 1.6 um (m3) and 2.6 um (m4) above the arrays.

**Off-grid vertices.** Pads centred on resistor terminals at 2.5 nm steps gave 500 off-grid
vertices and vias of the wrong size. Every shape is now snapped to the 5 nm grid, and a via's
centre is snapped before its size is applied.

**Lone gate contact under the m1 area rule.** A single-finger device with a top bar only left
its bottom contact pad at 0.067 um2 (m1.6 asks 0.083). The bottom bar and its strap are now
drawn on every device.

**Reference pair's ground on the gate strap.** The vss drop of XMN0 and XMN1 ran down their
shared ring side, where XMN1's gate strap is, and LVS found nbias on vss. The drop moved to
the gap left of the pair.

**Columns too close.** In the first floorplan the vdd columns of XRP0 and XRP1 overlapped the
sp0 and sa columns, which put the sources of XMP0 and XTPA on vdd. XMP0 was moved and columns
are kept at least 0.8 um apart. Later the tia_in columns of XT and of XTPA came 0.6 um apart
(m3.2), so they now share one column.

**Segments raised the resistance.** Splitting the 17.25 um of XRR into two equal halves added
one end resistance, 6% of the replica's source resistor, and the core's supply current went
from 5.79 to 5.86 mA. The segment lengths now make up for the extra ends, as described above.

**Risers too close to columns.** Widening the gap after XCN moved every later array by 1.5 um,
which put the aq riser from XCAQ 0.5 um from the agc column of XAG and the pbias riser from
XCP 0.6 um from the vcg column (m3.2). The aq riser now lines up with XAG's own aq column, and
the pbias riser went back to its old place.

**Extracted core too slow in the first floorplan.** With the mirror between the
pre-amplifier and the TIA, tia_in ran about 100 um and the PMOS row stood 36 um above the
NMOS row for 26 um tall resistors. The extracted core gave 1.16 GHz and -46 deg at ss_hot.
The TIA now sits beside the NMOS mirror, XMP0 moved to the TIA's PMOS row, the long resistors
were folded into shorter segments and the PMOS row came down to 27 um. That gave 1.21 GHz and
-42.5 deg.

**Rings of different height abutted.** XSK (9.6 um fingers) first shared a ring side with XDB
(8 um). The two generators space the tap contacts on that side differently, which gave 26
licon.2 errors. At 0.6 um apart the p+ implants broke psdm.1, so the rings now stand 1 um apart.

**Diode via beside the gate bar.** With db on XDB's right strip, the diode via landed 5 nm past
the end of the top gate bar. That broke m1.2, and LVS found db's gates on a net of their own.
XDB now has db on its left strip, under the bar, as before the resize.

**Aq riser outside XCAQ.** The larger XCD first moved XCAQ to the right of XAG's aq column,
where the riser had been lined up, so the riser left the array. XCAQ now comes before XCD, and
the riser lines up again.

**Gate side bars removed everywhere.** Some generators place gate contacts on alternate ends
of the fingers, so without the side bar their top and bottom bars were separate nets in LVS.
The side bar is now left out only where the top and bottom pads line up finger by finger.

**Aq riser on XCAP's bus.** The booster made the pre-amplifier's row about 70 um longer than its
arrays, so XAG's aq column landed over XCAP. The riser joined XCAP's bottom-plate bus, and LVS
found aq and ap as one net. XCAQ now waits in the band until the aq column falls inside it.

**Band gap under the TIA.** That wait first left 44 um of empty band and a box 436 um wide.
XCSF moved from behind the amplitude arrays into the gap, and sf moved to the track beside
sgf, away from ap and tia_out.

**tia_in column on XTPA's source column.** The smaller XTPA brought its sa column to the x of
the NMOS mirror's tia_in column, and LVS found sa on tia_in. The TIA now starts 5 um after the
mirror, 1 um further than before.

**Resistors taller than the row.** XRS1 and XRS2 at 19.9 um stand 25.4 um tall, and their top
pads reached the vdd rail. Their ring first sat 1 um low, with the bottom pads on the vss rail.
Those pads are now on vss_drv and must clear the rail, so the ring sits 0.3 um low, as described
above.

**Decoupling resistors at 0.5 um.** Drawn as the cell first gave them, XRDC1A to XRDC8B took one
Magic mark each (see the changes to the cells above).
