# Core design notes

The core is a common-gate input over a 430 ohm sink, a 1:1 PMOS mirror, a 1:2 NMOS mirror
with a bypassed degeneration, a resistive shunt-feedback TIA with a DC servo on its input
source, and a common-source gain stage with an RC lead. Figures below are from `signoff sim`
runs of the named bench on the schematic, at the corner given.

## Failures met on the way

**Mirror pole with a bleed.** The first cut followed the plan: 0.6 mA in the common-gate
device, 0.45 mA in a PMOS bleed and 0.15 mA in the mirror diode. The diode's 1.1 mS against
about 0.2 pF on its node (the 160 um input drain, the bleed drain, both mirror gates) put a
pole near 300 MHz. The tia bench gave 0.69 GHz at tt. We dropped the bleed so the diode
carries the whole input current, which moved that pole above 3 GHz. This costs noise (see the
noise note).

**Undecoupled common-gate gate.** The replica gives vcg a source impedance of about 2 kohm,
so the input device's gate followed its source above 50 MHz and the input resistance rose
from 78 to 150 ohm at 250 MHz. A 4 pF MIM from vcg to vss fixed it.

**Noise bench shorted the input bias.** The first noise deck put the noiseless 530 ohm source
from res_sns to ground at DC, in parallel with the 430 ohm sink. The input device then took
twice its current and the TIA saturated, so the run printed 47 and then 100 pA/rtHz from a
dead amplifier (its gain at 441 MHz was 55 ohm). The source is now DC-blocked, as the
motional branch is.

**Source and sink did not balance at the TIA input.** With the TIA's PMOS source on pbias,
a mismatch of a few percent between it and the 1.26 mA mirror sink flowed through Rf. tia_out
sat 0.3 V below tia_in at tt and 0.6 V below at ff_hot, where the TIA device was nearly in
triode and Zt fell to 63.5 dBohm. Copying the source from the PMOS diode through a low-pass
filter halved the error but left it corner-dependent. The fix is a servo: XSN senses tia_out
through a 200 kHz filter and sets the source, so tia_out stays between 0.92 and 1.06 V at
every corner.

**The TIA loop gain was below one.** With short-channel mirror outputs the impedance at the
TIA input was about 700 ohm against 4.3 kohm of Rf, so the return ratio of the shunt loop
was 0.88 at tt and 0.5 at ff_hot (tia_loop printed no crossover). The stage worked as a
resistive load and a voltage amplifier, which made Zt follow the devices' output resistance
over corners (8.8 dB of spread). The mirror output moved to L 0.25 um and the source to L
0.25 um, and Rf came down to 3.3 kohm. The loop now crosses unity between 0.58 and 1.03 GHz
with 87 to 117 degrees of margin.

**Phase at the slow corners.** Before the NMOS mirror's degeneration was bypassed, the
phase-zero offset was -596 ppm at ss_cold and -579 ppm at ss_hot. The bypass (6.5 pF across
83 ohm) gives up to 19 degrees of lead at 441 MHz. The offsets are now -359 and -381 ppm.

**A resistor in the mirror gates for peaking.** Series resistors between each diode and its
mirror gates raised the TIA bandwidth from 0.99 to 1.09 GHz, but the added delay moved the
phase-zero offset from -347 to -418 ppm. We took them out.

**Slow servo start-up.** In the bias_start bench the servo's 200 kHz filter lags the supply
ramp. The mirror sink turns on before the source, tia_in falls to 0.07 V, and the core settles
about 1.9 us after the ramp starts. The clock toggles while res_drv settles, and the supply
current step moves ibias by up to 4.7% through the bench's 1 ohm supply resistance (17% in
one of 30 mismatch samples, whose t_start was 2.9 us; that figure is not judged by a row).
Clamp devices from tia_out to the filter node did not help, because they only conduct 0.7 V
apart. A degenerated sense device with an 80 kohm filter settled by 1.4 us but moved tia_out
up by 0.13 V and cost the ss_hot bandwidth (1.16 GHz), so we kept the slow servo. A faster
start-up is open.
