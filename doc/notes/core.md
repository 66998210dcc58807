# Core design notes

The input stage is now a boosted common-gate input (0.1 mA over a 4 kohm sink, a
complementary booster on its gate, a 1:3 PMOS and a 3:4 NMOS mirror), and the gain stage runs
at half its former current with 600 ohm of degeneration. The noise note gives its design and
the datasheet its figures. The notes below describe the first core, which they name.

The first core was a common-gate input over a 430 ohm sink, a 1:1 PMOS mirror, a 1:2 NMOS mirror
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
0.25 um, and Rf came down to 3.3 kohm. The loop now crosses unity between 0.64 and 1.06 GHz
with 81 to 106 degrees of margin.

**Phase at the slow corners.** Before the NMOS mirror's degeneration was bypassed, the
phase-zero offset was -596 ppm at ss_cold and -579 ppm at ss_hot. The bypass (now 8.7 pF
across 83 ohm, see the crossings note) gives up to 19 degrees of lead at 441 MHz. The offsets
are now -392 and -416 ppm.

**A resistor in the mirror gates for peaking.** Series resistors between each diode and its
mirror gates raised the TIA bandwidth from 0.99 to 1.09 GHz, but the added delay moved the
phase-zero offset from -347 to -418 ppm. We took them out.

**Slow servo start-up.** With the whole TIA source on the servo, its 200 kHz filter lagged
the supply ramp in the bias_start bench. The mirror sink turned on before the source, tia_in
fell to 0.07 V, and the core settled about 1.9 us after the ramp started. The supply step of
that settling moved ibias through the bench's 1 ohm supply resistance, by up to 17% in one of
30 mismatch samples at tt, whose t_start was 3.0 us (only nominal corners are judged by the
bias_start row). Clamp devices from tia_out to the filter node did not help, because they
only conduct 0.7 V apart, and a degenerated sense device with a faster filter cost the ss_hot
bandwidth (1.16 GHz). The fix splits the source: three quarters come from pbias and follow
the bias at once, and the servo trims only the rest. In the same 30 samples ibias then stays
within 3% of its reference after 1 us.

## Enable low

With en low the bias gives no current and the core's mirrors and gain stage stop. What is
left is leakage, 0.9 uA at tt and 10.9 uA at ff_hot in the enable bench. At ff_hot most of
it is the TIA: pbias settles 0.19 V under vdd because its diode carries no current, so the
100 um header and the TIA device carry about 8.6 uA, and the PMOS sources about 1 uA.
Pulling pbias and the servo fully off needs a level that is high when the bias is off, which
the core's pins do not carry.

## Amplitude control

Without a level control the loop gain of 5 to 8 is spent in compression. The class-A gain stage
cuts off for part of each cycle, the TIA is overdriven, and the oscillator runs 300 to 1,300 ppm
below its phase zero (running-frequency note). The TIA now carries an amplitude control that
keeps every stage near its small-signal phase.

- XDET, a copy of the diode XDB, sees tia_out through 130 fF. Its mean current grows with the
  swing, and XPM1 and XPM2 mirror it onto agc against the sink XSK, which is 1.15 times the
  diode XDB and so sets the threshold. At rest agc sits at ground.
- Once the swing wins, agc rises and the switch XAG shunts Rf through 3.6 pF on the tia_out
  side and 1.8 pF on the input side, until the loop gain is one.
- The switch works near ground, where it has gate drive at 1.62 V. A PMOS or NMOS across Rf at
  the TIA's 0.8 V had too little, and a device wide enough to work cost 7 degrees of phase
  through its own capacitance across Rf.
- The bottom plates of the coupling capacitors face the switch. The input side has a single
  unit, because a bottom plate still loads the TIA when the switch is off. A single unit on the
  tia_out side as well gave 55 MHz more bandwidth at ss_hot, but the shunt then turned
  capacitive and the oscillator ran at -472 ppm at ss_hot (extracted), so that side keeps two. On the first drawing 60 fF
  cost about 55 ppm of phase zero on the input side and 22 ppm on tia_out, and the two plates'
  37 fF and 20 fF to the substrate cost 65 MHz of TIA bandwidth at ss_hot.
- agc has 1 pF to ground, which with the resonator's envelope makes a loop that settles within
  about 1.5 us. The steady bench's measure refuses a window whose swing or frequency still moves.
