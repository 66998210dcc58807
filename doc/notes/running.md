# Running frequency

The loop bench finds where the small-signal loop phase is zero. The oscillator itself runs where
the phase of its large-signal loop is zero, once the amplitude has settled and the loop gain has
compressed to one. The steady bench measures that running frequency from the rising zero
crossings of res_drv over the last 100 cycles of a 1.6 us run at a 5 ps largest step
(duftia.running), and our own row running_ppm holds it within 500 ppm of series resonance at every
corner. Our target is 220 ppm. The figure is printed uncorrected. Trapezoidal integration lowers
the frequency by (w h)^2/12 for a step h, 16 ppm at 5 ps. duftia.running averages that over the
window's own steps by their length and prints it as run_step_ppm, which has been -16.0 ppm at every
corner run. Rising against falling crossings differ by 3 to 6 ppm.

## Kick and run length

The amplitude control settles slowly. Its detector charges the 1 pF on agc, and once the swing is
near its working level that integrator and the AC coupling of XAG (ap, aq) creep towards their
final levels with a time constant of 0.5 to 0.8 us. The running frequency follows them by up to
200 ppm, so the run must last until they have settled, not merely until the swing looks steady.

The earlier kick (25 fC, 100 uA for 250 ps) left the resonator at about a quarter of its working
charge. The first cycles at small-signal gain still swung res_drv to about twice its working level,
but the control's integrator came only part of the way and crept for the rest of the 2.4 us run.
How fast the control settles depends on where the resonator starts. We kicked a scratch copy of
the steady deck (10 ps largest step, so 48 ppm lower throughout) with other pulses. The run_ppm at
1.6 us and at the end of the 2.4 us run, in ppm:

| Kick | tt, 1.6 us | tt, 2.4 us | ss_hot, 1.6 us | ss_hot, 2.4 us |
|---|---|---|---|---|
| 10 fC (ss_hot), 12.5 fC (tt) | -196.4 | -192.4 | -460.1 | -441.8 |
| 62.5 fC, 0.6 to 0.7 of the working charge | -191.7 | -190.9 | -442.2 | -438.5 |
| 150 fC, 1.5 to 1.8 times the working charge | -181.1 | -188.7 | -422.5 | -434.7 |

Fitted to their last points, the runs tend to about -190.7 at tt and -437.5 at ss_hot. A kick
below the working charge leaves the integrator short of its level, and one above it overshoots the
integrator and lets the resonator shed energy at its own rate. Both take microseconds. A fixed
kick would therefore have to follow the working amplitude, which a redesign of the input stage can
move.

The deck therefore sizes the kick from the circuit. In its control section a coarse run (20 ps
largest step, 0.5 us) from the 25 fC kick reads the swing between 0.4 and 0.5 us (sizing_vpp),
which comes out 5 to 9% above the working swing. The pulse is then set to leave three quarters of
the motional charge at that swing, Vpp / (2 Rm w) with Rm = 530 ohm (kick_fc, 63 to 84 fC at the
corners below), and the measured run starts again from zero. The coarse run costs a few percent
of the bench's time. If it had no swing, the kick would be tiny and duftia.running would refuse the
unsettled window, so the bench fails rather than report a wrong figure.

With the sized kick the frequency moves by at most 0.7 ppm over the last 0.2 us at every corner
run, and extrapolating that tail puts the 1.6 us figure within about 2 ppm of its settled value
(0.4 ppm at tt, 1.0 ppm at ss_hot, 1.6 ppm at ss_cold). The 2.4 us run with the old kick was 1.1 to 3.5 ppm from its
settled value, always on the side it came from. The drift and swing tests of duftia.running pass
with at least 40 times margin at 1.6 us.

The steady bench before and after (`signoff sim signoff/duftia.toml steady --corner C --samples
0`, one corner at a time, two runs at once on the shared machine, extracted core, bias and buffer
on the schematic; before at b03a328 with the 2.4 us run, after at ad16372):

| Figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|---|---|
| run_ppm | -144.00 | -142.97 | -392.72 | -388.57 | 62.39 | 59.39 | 14.78 | 13.77 |
| run_step_ppm | | -16.0 | | -16.0 | | -16.0 | | -16.0 |
| run_vpp (V) | 0.2514 | 0.2509 | 0.3030 | 0.3024 | 0.2304 | 0.2295 | 0.3024 | 0.3015 |
| duty_pct | 49.696 | 49.697 | 50.261 | 50.262 | 49.131 | 49.125 | 49.962 | 49.960 |
| power_mw | 11.059 | 11.065 | 8.296 | 8.300 | 15.239 | 15.234 | 18.835 | 18.831 |
| sizing_vpp (V) | | 0.2695 | | 0.3278 | | 0.2451 | | 0.3174 |
| kick_fc | | 68.8 | | 83.7 | | 62.6 | | 81.1 |
| Run time (s) | 685 | 468 | 624 | 481 | 609 | 475 | 647 | 476 |

Both runs use the same 5 ps step, so the step error is the same. The run_ppm changes of 1.0 to
4.2 ppm are the old run's unfinished settling, and in each case the new figure lies nearer the
settled value that both runs' tails point to. The swing is 0.2 to 0.4% lower for the same reason,
duty moves by at most 0.006 points, and power by at most 0.06%. At ss_cold, run after ad16372
only, the bench gave run_ppm -371.99 (run_step_ppm -16.0), run_vpp 0.2347 V, duty 50.108% and
6.700 mW with a 62.0 fC kick in 454 s, against -376, 0.235 V, 50.1% and 6.70 mW in the signoff run
of 9c07e7f that the datasheet reports.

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

## A start from the supply ramp

The first package_start run at ss_cold (extracted core, 10 ps step, commit fbf9e43) gave no
running frequency: duftia.running found 1 rising crossing where it needs 102. It took its first
crossing level from the mean of the whole record, and a start from the supply ramp spends its
first microseconds far below the running waveform, so that mean lay under the oscillation's
lowest point. The level now comes from the last quarter of the record, and a pytest case holds
a record that starts with a ramp. Read again, the same run gave -455.8 ppm raw and -391.9 ppm
with the step error taken off. The running frequency of the package start is judged with that
error taken off (run_corrected_ppm), which the package note checks against 10 ps and 5 ps runs.
