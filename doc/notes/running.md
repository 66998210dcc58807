# Running frequency

The loop bench finds where the small-signal loop phase is zero. The oscillator itself runs where
the phase of its large-signal loop is zero, once the amplitude has settled and the loop gain has
compressed to one. The steady bench measures that running frequency from the rising zero
crossings of res_drv over the last 100 cycles of a 2.4 us run (duftia.running), and our own row
running_ppm holds it within 500 ppm of series resonance at every corner. Our target is 220 ppm.
The figure is printed uncorrected. Trapezoidal integration at the deck's 5 ps largest step lowers
it by at most about 16 ppm, and rising against falling crossings differ by 3 to 6 ppm.

## The fault

The first circuit ran far below its phase zero. Steady bench on the schematic of the first
circuit (wire loads, before the amplitude control), `signoff sim` at each corner:

| Corner | Phase zero (ppm) | Running (ppm) | Swing at res_drv (Vpp) |
|---|---|---|---|
| tt | -149 | -669 | 0.94 |
| ss_cold | -390 | -1287 | 0.82 |
| ss_hot | -415 | -1295 | 0.81 |
| ff_cold | 76 | -306 | 1.10 |
| ff_hot | -13 | -333 | 1.06 |

## The run that separated the cause

We drove the amplifier open-loop at tt with a 441 MHz sine current into res_sns (1 pF there) and
loaded res_drv with 1 pF and 600 ohm, the motional branch at resonance plus the input. The phase
of each node's fundamental against the input current, from the last 60 cycles of a 1.2 us run on
the first circuit's schematic (scratch deck, not committed):

| Input (uA peak) | res_drv (V peak) | res_drv (deg) | tia_out (deg) | Gain stage, res_drv over tia_out (deg) |
|---|---|---|---|---|
| 20 | 0.078 | -15.4 | 140.8 | -156.2 |
| 200 | 0.416 | -31.2 | 136.8 | -168.0 |
| 500 | 0.421 | -48.8 | 123.4 | -172.2 |
| 800 | 0.442 | -58.1 | 116.8 | -174.9 |

The drive port stops growing near 0.42 V peak, where the class-A gain stage is cut off for part
of each cycle and its 120 ohm pull-up and RC lead no longer act as in small signal. With a
small-signal loop gain of 6, the loop settles near 700 uA of motional current, so the excess gain
overdrives the TIA as well. About 40 degrees of extra lag result, 24 in the pre-amplifier and TIA
and 19 in the gain stage, which at a loaded Q near 860 is the 500 ppm seen at tt.

## Attempts

1. A capacitive divider at the gain stage's gate (2 pF more to ground), to spend less of the
   excess gain in clipping. The TIA output drives that load through its own output impedance, so
   the small-signal phase fell and the oscillator ran at -1283 ppm (tt, schematic). Dropped.
2. Amplitude control through a PMOS across Rf, AC-coupled, W 10 to 40 um. At the TIA's 0.8 to
   0.9 V the device gets too little gate drive: the control saturated with its gate at 0.13 to
   0.17 V and the swing stayed at 0.8 to 0.9 Vpp (-375 and -300 ppm at tt). A device wide enough
   to work cost 7 degrees of small-signal phase through its capacitance across Rf.
3. Amplitude control through an NMOS across Rf, DC-coupled. At 1.5 V on its gate the
   transimpedance moved by 1 dB, and at 1.62 V supply the device would not turn on. The control
   saturated and the run gave -275 ppm at tt.
4. Amplitude control through an NMOS switch near ground, AC-coupled to tia_out and the TIA input
   (adopted). On the first circuit's schematic it ran at -160 ppm and 0.40 Vpp at tt. The new
   MIM bottom plates and the switch cost 90 to 180 ppm of small-signal phase zero on the first
   drawing's extracted core, so we added lead where it does not depend on the swing: the NMOS
   mirror's degeneration went from 83 to 330 ohm with its bypass zero at 216 MHz, and the gain
   stage got a wider device (150 um, higher gm/ID) with 200 ohm and a zero at 167 MHz. The
   threshold was set at 1.3 times the detector's reference; 1.5 left ss_hot at -533 ppm because
   the gain stage still clipped at 0.44 Vpp.
5. Mismatch. With the detector's devices at 1 um by 0.5 um and its threshold taken from nbias,
   4 of 30 mismatch samples at tt had a rest current above the threshold, so the control was on
   with no swing and the loop gain fell to 0.34. The detector, its mirror and its sink are now
   ratioed to one diode and sized 8 by 1 um and 16 by 1 um (loop gain 5.4 to 5.7 over the same
   30 samples, extracted), with the threshold at 1.15 times the reference.
6. One coupling unit on the tia_out side of the switch (1.8 pF) gave 55 MHz more TIA bandwidth
   at ss_hot, but the shunt turned capacitive and the oscillator ran at -472 ppm at ss_hot on
   the extracted core. That side keeps two units.

The figures of the present circuit are in the README and the datasheet, each with its run.
