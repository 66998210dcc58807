# Input noise

The input stage is a boosted common-gate input. A complementary booster (XBN, XBP, 2 mA at
tt) is AC-coupled from res_sns and drives the common-gate gate through 2 pF, so the input
resistance is 1 / (gm_cg (1 + A)) with A near 16 at tt, while the common-gate branch carries
only 0.1 mA. Its voltage noise reaches the input through the admittance at res_sns, and its
current flows outside the sink and the mirrors. The PMOS mirror (1:3) and the NMOS mirror (3:4)
give a current gain of 4 by width, so the noise of each later stage is divided by the gain
before it.

On the schematic core (`signoff sim` of the noise bench on duftia.toml without the layout key,
at commit 95e1601's circuit) in_pa is 7.32 pA/rtHz at tt and 8.74 at ff_hot. The extracted
figures of the sign-off run are in the datasheet.

## Contributions

Per device at 441 MHz, referred to the input, on the schematic at tt and ff_hot. Each device's
share is its part of ngspice's noise summary at res_drv (the noise command with one point per
summary) over the total, scaled to in_pa. The table was made by hand from the noise bench's
deck and is not a bench of the project.

| Device | Role | tt (pA/rtHz) | ff_hot (pA/rtHz) |
|---|---|---|---|
| XBN | booster NMOS | 3.77 | 3.81 |
| XMD | PMOS mirror diode | 3.59 | 4.79 |
| XMO | PMOS mirror output (gain 3) | 2.57 | 3.44 |
| XRS | 4 kohm sink | 2.03 | 2.32 |
| XBP | booster PMOS | 1.99 | 2.03 |
| XN2 | NMOS mirror output | 1.52 | 1.84 |
| XCG | common-gate device | 1.49 | 1.50 |
| XRE1 | NMOS mirror diode degeneration | 1.46 | 1.68 |
| XN1 | NMOS mirror diode | 1.32 | 1.48 |
| XRTA, XTPA, XTPB, XRF | TIA source and feedback | 1.4 together | 2.0 together |
| bias resistors (XRBN, XRBF, XRG) | 160 kohm each | below 0.2 each | below 0.2 each |
| Total | | 7.32 | 8.74 |

The PMOS mirror diode is the largest term after the booster. Its noise current grows with its
gm, and its pole (d1, near 2 GHz) needs that gm, so it is kept short (L 0.15 um) at gm/ID near
4.5. ff_hot is the worst corner because the constant-gm bias raises every current by about half
there, and every mirror term grows with the square root of its current.

## Attempts on the boosted input

All on the schematic, `signoff sim` of the noise bench, with the amplitude-related changes
after the last line:

| Step | Change | in_pa tt | in_pa ff_hot |
|---|---|---|---|
| 1 | First cut: 0.2 mA in the common-gate branch (0.28 mA as built), 1:2 and 1:2 mirrors, 1.4 mA booster at L 0.15 um | 10.6 | |
| 2 | Common-gate branch at 0.15 mA | 9.3 | 11.3 |
| 3 | Common-gate branch at 0.1 mA | 8.0 | 9.8 |
| 4 | 0.075 mA, booster at 2 mA | 7.4 | 9.1 |
| 5 | Booster at L 0.2 um, PMOS mirror 1:3 and NMOS 3:4 | 6.8 | 8.0 |
| 6 | Back to 0.1 mA, so that the input device clips less at the working amplitude (design review, finding 16) | 7.3 | 8.7 |

At 0.075 mA the steady bench ran 228 ppm below series resonance at tt with the input device
cut off for part of every cycle, against 148 ppm at 0.1 mA (schematic, before the gain stage
was halved). Step 6 trades 0.7 pA/rtHz at ff_hot for that.

## The first input stage

The plain common-gate input that came before missed the input_noise row (10 pA/rtHz at 441 MHz with the 530 ohm source). On that
circuit with the drawn core extracted, the noise bench gives 25.8 pA/rtHz at tt, 23.2 at ss_cold
(the best) and 31.4 at ff_hot. The larger NMOS-mirror degeneration that the running frequency
needed lowered it from 28.6 at tt. Three attempts on the first circuit's schematic are
recorded here.

| Attempt | Change | in_pa at tt | Other rows |
|---|---|---|---|
| 1 | No bleed, mirrors at 0.63 mA and 1.26 mA, L 0.15 um | 39.4 | bandwidth 0.93 GHz |
| 2 | 0.27 mA bleed and 0.9 mA input, so the mirrors carry 0.45 mA | 31.1 | bandwidth 0.84 GHz, offset -334 ppm |
| 3 | Degenerated NMOS mirror at L 0.25 um, TIA source split between pbias and a servo with a 30 MHz filter on its gate | 28.6 | every other row met |

The contributions at tt in attempt 3 (with a 6.5 pF bypass, before it became 8.7 pF), referred to the input: the PMOS mirror (14.7 and 11.6
pA/rtHz for its two devices), the NMOS mirror (12.1 and 10.5), the TIA source (8.9), the
input device (6.8) and the resistors (about 9 together).

The kit's channel noise is not 2.5 times the long-channel value for every device. We took each device's drain-noise term from the noise bench's circuit
at tt (ngspice's per-device noise summary at 441 MHz, divided by the squared transfer from a unit
current injected across that device) and divided it by 4kT gm at its operating point, on the
schematic of the first circuit:

| Device | gm (mS) | gamma_eff, channel | With the flicker part at 441 MHz |
|---|---|---|---|
| xmd, xmo (PMOS mirror) | 3.6, 3.3 | 1.23 | 1.24 |
| xn1, xn2 (NMOS mirror, L 0.25 um) | 4.4, 8.6 | 1.76 | 2.25 |
| xcg (input device) | 11.1 | 1.17 | 1.36 |

That is about 1.8 times the long-channel 2/3 for the PMOS mirror and the input device, and about
2.6 times for the NMOS mirror. The nfet's flicker noise is still 14 to 21% of its drain noise at
441 MHz.

Two terms set a floor for any common-gate input here. The input device's voltage noise times
the admittance at res_sns (1/530 ohm, 1 pF and the device capacitance, about 4.3 mS at 441
MHz) is 6 to 7 pA/rtHz at 11 mS. A sink that drops 0.3 V at 0.63 mA adds about 6 pA/rtHz.
That leaves about 5 pA/rtHz for both mirrors and the TIA. A mirror whose diode carries the
full input current cannot get there: its noise current grows with its gm, and its pole needs
that gm. The plan's bleed lowers the diode current but puts the pole near 300 MHz (see the
core note). A gm-boosted input does not remove the first term, because the boost amplifier's
own voltage noise takes its place, but it takes the common-gate current out of the sink and the
mirrors, which is what the present stage gains (3.8 and 2.0 pA/rtHz for the booster's two halves
at tt, against 5.9 for the old input device and sink together).

## Boost loop

The first booster fed its output back to XBP's gate through 160 kohm, with the common-gate gate
coupled at 8 MHz. That feedback acts as a Miller path, so the PMOS half loses its gain below
about A times its own corner (16 MHz), and the loop's low unity crossing near 1.6 to 2.9 MHz
gathered lead from three close corners: 35 to 39 degrees of margin at tt, ss_cold and ff_hot
(boost_loop bench, schematic, by hand, on the booster of commit 8dcd1cc). Biasing XBP from a replica instead gave 68 to 100
degrees, but then both halves were current sources, and at ss_cold the output fell to 0.11 V
with XBN in triode and the noise rose to 8.7 pA/rtHz. The fix kept the self-bias and moved the
common-gate gate's corner to 0.5 MHz (160 kohm, 2 pF), which gives 63 to 64 degrees at every
corner on the extracted core.
