# Input noise

The input_noise row (10 pA/rtHz at 441 MHz with the 530 ohm source) is missed. On the present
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
core note). A gm-boosted input does not lower the first term, because the boost amplifier's
own voltage noise takes its place.
