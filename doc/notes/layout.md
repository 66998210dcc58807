# Core layout

The core (duftia_core and its four children) is drawn by layout/duftia_core.py with gdstk.
Every device comes from the kit's Magic generators (sky130A.tcl), which layout/devices.tcl
runs in batch into build/gds/duftia_devices.gds. The script places those cells by hand-chosen
offsets, joins fingers and segments, and wires the nets with straight or L-shaped runs.
`make layout` writes build/gds/duftia_core.gds in about 2 s, and `signoff extract
signoff/duftia_core.toml duftia_core` takes about 3 s.

## Floorplan

The devices sit in two rows above one band of MIM arrays.

- The NMOS and resistor row stands on the vss rail, and every guard ring in it is tied to
  that rail. It is the only row that taps the substrate.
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
  the generator puts metal on only the end of each drain finger where its bar lands (viasrc in
  devices.tcl). The rest of the finger is li, which cuts the side coupling to the source strips.
  The li adds some series resistance in the drains. It is not in the extraction (capacitance
  only) and has not been simulated.
- The side bar that joins a device's top and bottom gate bars runs along its guard ring. It is
  left out where every finger has both contacts, and kept where the generator alternates them.

From left to right the regions follow the signal: mirror, pre-amplifier, TIA, gain stage.
Each has its own function in the script. The amplitude control and detector have their own
function too, which the TIA calls to place them between its load (XRD) and XRSF, close to
tia_out. Below them the band holds XCAQ, XCD and the two XCAP units in that order. XCAQ's
bottom-plate riser lines up with XAG's own aq column, and tia_fb reaches XCAQ's near end. The
coupling capacitor (XCC) follows. XCD, XCAP and XCC join their top plates on one m4 bus, so
tia_out needs a channel track only as far as XCD and never runs beside tia_fb's track. The gain
device's gate is taken from XCC's near end.

## Matching

| Devices | Arrangement |
|---|---|
| XMD, XMO (1:1 PMOS mirror) | Units of two fingers, dummy A B B A dummy, shared guard-ring sides |
| XN1, XN2 (1:2 NMOS mirror) | Units of two fingers, dummy B A B B A B dummy |
| XRE1, XRE2A, XRE2B | One three-segment generator cell, XRE1 in the middle |
| XCG and XMR, XG and XGR | Same orientation, 3 um and 2 um apart |
| XTPA and XMP0 | Same orientation, 3 um apart in the PMOS row |
| XMN0, XMN1 | Abutted, sources in the middle |
| XDB, XDET | Abutted, sources in the middle |
| XSK and XDB | Same orientation, rings 1 um apart, bottom gate bars joined |
| XPM1, XPM2 | One four-finger cell, vdd dd vdd agc vdd |

Dummies have gate, drain and source on one m1 plate tied to their rail, so LVS drops them.

## Changes to the cells

The drawn cells carry no wire loads. Two kinds of device were rewritten for LVS, each with
the same total value at tt.

- MIM capacitors above 30 um are split into equal units, since the generator stops at 30 um
  and LVS compares the units' w and l. The unit sides keep the total area with the model's
  0.15 um edge growth: XCB in 4 of 22.425 um, XCSF in 4 of 22.275 um and XCC in 2 of 22.3 um.
  The later cells give XCE (9 of 11.1 um), XCS (4 of 24.4 um) and XCAP (2 of 30 um) in units
  already.
- XRN, XRPF, XRR, XRG and XRSF are drawn as 2, 2, 2, 4 and 20 straight segments in series.
  XRAP, XRAQ and XRDB came from the cells as 10 segments each.
  Every res_high_po instance adds a fixed end resistance (526 ohm at 0.69 um and 963 ohm at 0.35
  um, at tt), so the segments are shorter than an even split of the old length. The cells now
  list the same segments, so LVS compares like with like.

An ngspice run of the kit's models puts the segmented XRR and XRSF within 0.2% of the single
resistors at the low and high resistor corners. By the model's area formula, the split
capacitors stay within 0.6% of the old ones at the low and high capacitor corners. The redraw
for the amplitude control changed no cell.

## Results

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic rules | No errors |
| LVS | Match |
| Bounding box | 418.5 x 108.4 um, 45,346 um2 |
| MIM (capm) area | 13,612 um2, 30% of the box (union of the capm layer, from the GDS) |
| Planted fault layout_mirror_finger | Caught by LVS |

The core_zt row of signoff/duftia_core.toml, on the extracted core:

| Corner | core_zt (dBohm) |
|---|---|
| tt | 71.9 |
| ss_cold | 74.6 |
| ss_hot | 74.4 |
| ff_cold | 69.1 |
| ff_hot | 68.5 |

The limit is 66 dBohm. The first drawing gave 71.7 dBohm at tt and 69.1 dBohm at ff_hot,
before the cells gained the amplitude control.

Extracted capacitance of the nets that set the loop phase, in fF:

| Net | Total | Largest parts |
|---|---|---|
| tia_in | 33 | XTPA source 10, vss 7.5, e2 5.5, vdd 3.5, pbias 2.7 |
| tia_fb | 92 | aq 80 (XCAQ edge), vss 6.5, agc 2.3, tia_out 0.3 |
| tia_out | 308 | ap 165 (XCAP edge), gate 90 (XCC edge), dg 25 (XCD edge), vss 22 |
| aq | 106 | tia_fb 80, vss 21 (XCAQ bottom plate) |
| ap | 207 | tia_out 165, vss 38 (XCAP bottom plates) |
| xpreamp d1 | 45 | res_sns 26, vdd 11 |
| xpreamp d2 | 24 | vss 8.3, vdd 5.5, e2 3.9, e1 3.8, tia_in 1.4 |
| xgain gate | 128 | tia_out 90, vss 27 (XCC bottom plates), src 5 |
| dg | 43 | tia_out 25, vss 11 (XCD bottom plate), sgf 3.4 |

The parts between the plates of one capacitor only add to that capacitor. For the same reason
aq runs on the track beside tia_fb and ap on the one beside tia_out, while sgf and agc keep off
the tracks next to tia_out. The bottom plates of XCAQ and XCAP (20 and 37 fF to the substrate)
load tia_fb and tia_out in series with 1.8 and 3.6 pF.

After these tables were taken, the NMOS mirror's bypass units grew from 11.1 to 12.5 um, Rf
went to 3.1 kohm and XSK to 9.2 um. The capacitance
table above is from the drawing just before that change. The core_zt table is from the present
drawing (`signoff run signoff/duftia_core.toml`).

## TIA bandwidth on the extracted core

The larger XCD (400 fF) costs bandwidth on the schematic too, which gives 1.51 GHz at ss_hot.
The extracted core started at 1.1415 GHz after the detector redraw. We then removed extracted
capacitors from a copy of the ss_hot tia deck one pair of nets at a time to rank them, and
changed the layout where it allowed. Each change was kept only if bw_ghz rose and DRC and LVS
stayed clean.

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

The last step gained most because it took XCD's top-plate bus (tia_out) away from the tia_fb
track. Before it, about 1 fF from tia_fb to tia_out and 1 fF from tia_out to aq cost some 14
MHz between them in the copied deck. The last layout gives 67.17 dBohm for zt_dbohm at ff_hot
(limit 66) and -323 ppm for f_offset_ppm in the loop bench at ss_hot (limit 500 ppm either
way). The margin on the tia_bandwidth row (1.2 GHz) at ss_hot is only 10 MHz. Most of what
remains is fixed by the devices and the capacitors. In the copied deck the bottom plates of
XCAP and XCAQ are each worth about 32 MHz, tia_out to vss (mostly the m4 buses and track) 20
MHz and tia_in to d2 (1.4 fF across XN2) 14 MHz.

## Extracted core in the oscillator benches

These runs are from the first drawing and were not repeated for the redraw. We ran the tia
and loop benches with the extracted core through a scratch configuration that adds the layout
key to duftia_core. The decks were copied without their device-current probes (see below).

| Corner | tia bandwidth (GHz) | drive phase at 441 MHz (deg) | loop_gain | f_offset_ppm |
|---|---|---|---|---|
| tt | 1.46 | -22.2 | 6.29 | -192 |
| ss_cold | 1.26 | -40.7 | 6.44 | -464 |
| ss_hot | 1.21 | -42.5 | 6.64 | -496 |
| ff_cold | 1.92 | 1.3 | 5.40 | 52 |
| ff_hot | 1.68 | -8.2 | 4.20 | -42 |

The schematic without wire loads gives 1.38 GHz and -32.0 deg at ss_hot, so the layout costs
about 0.17 GHz and 10 deg there. The tia_bandwidth (1.2 GHz) and phase_zero_ppm (500 ppm)
rows hold at ss_hot with little margin. Rerunning the ss_hot tia deck in ngspice with one
net's extracted capacitance removed at a time shows where the lag comes from: tia_in 4.3 deg, the NMOS mirror gate (d2) 2.5 deg, tia_out
1.9 deg, the gain device's gate 1.8 deg and the PMOS mirror gate (d1) 1.4 deg. Most of it is
the side coupling between the generators' full-length m1 strips (tia_in to XTPA's source 17
fF, d1 to res_sns 39 fF across XCG), not the routing.

Since then the tia and loop benches of signoff/duftia.toml run on the extracted core directly
(`signoff sim signoff/duftia.toml tia --corner ss_hot --samples 0`), as in the section above.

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
