# Harmonics at the drive port

The harmonics_oscillating row holds the 2nd to 5th harmonics at res_drv below -25 dBc with the
oscillator running in the package. It is missed by about 20 dB, and it stays in
signoff/pending.

## What is seen

The steady bench in the package at tt (schematic core, branch package after 274540e, last 1 us,
`python3 -m duftia.spectrum`) gives:

| Line | Level |
|---|---|
| carrier | -25.6 dBV (0.124 Vpp at res_drv) |
| h2 | -5.1 dBc |
| h3 | -14.9 dBc |
| h4 | -21.8 dBc |
| h5 | -26.4 dBc |
| largest other line, 0.6 to 3 GHz | -103 dBc |

The package start at tt from the supply ramp gives -5.7 dBc for h2 (schematic core, last 1 us
of 4 us), and the phase-noise bench's ideal-supply run -5.9 dBc, so the package does not cause
it. res_drv sits near 1.688 V for about 60% of each period and dips to 1.563 V for the rest.
The gain stage carries 0.93 mA at the flat part and 1.98 mA at the bottom, so it is not cut
off. The flat part comes from upstream: the motional current reaches 87 uA peak (phase-noise
bench), close to the common-gate branch's 0.1 mA, so the input stops passing current for part
of each cycle and the mirrors and the TIA see a one-sided current. This is the carrier limit
of the plan's section on the package and the carrier, and findings 29 and 39 of the design
review.

## Attempts

Each on a copy of the tt steady deck (schematic core), one change at a time:

| Attempt | res_drv (Vpp) | h2 | h3 | h4 | h5 |
|---|---|---|---|---|---|
| None | 0.124 | -5.1 | -14.9 | -21.8 | -26.4 |
| Amplitude control's threshold lowered (XSK 9.2 to 8.4 um, 1.05 times XDB) | 0.078 | -8.4 | -21.3 | -27.5 | -32.6 |
| Common-gate current doubled (XRS 2 kohm, its replica 8 kohm, XTPA 84 um) | 0.122 | -5.8 | -16.0 | -24.1 | -29.2 |
| 1 pF more at res_drv | 0.099 | -7.6 | -20.8 | -27.0 | -31.4 |

A lower amplitude helps a little and leaves res_drv below the 0.09 Vpp at which the buffer is
judged. Twice the common-gate current does not help, so the input's cut-off is not the only
source, and the class-A mirrors' square law adds to it at this swing. Extra capacitance at
res_drv filters the harmonics by its own impedance only. None comes within 15 dB of the row.

## What it needs

A second harmonic below -25 dBc needs the signal path linear to a few percent at the working
amplitude, that is an input and mirrors that carry the motional current in both half-cycles
(class AB) or a rest current several times the peak motional current. The first costs a second
path's noise (the plan estimates about 11 pA/rtHz at ff_hot against the specification's 10),
the second the noise of the larger current. This is the carrier step that the plan puts after
the package fix. Until then the row is printed with its figure and the clock rows show that the
buffer gives one edge per period on this waveform.
