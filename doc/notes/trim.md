# Trim code 11

Trim code 11 raises ibias by 75% at every stage. With an 800 ohm resonator the loop bench at
trim code 11 on the schematic gave a loop gain of 1.22 at tt, 0.41 at ss_cold and 0.34 at ss_hot
(first-cut core, before the TIA servo and the degenerated NMOS mirror). The loop gain fell
when trim should raise it, which is the second review's case. The review's reading is that
the sink's drop grows from 0.3 to 0.52 V and squeezes the common-gate device at 1.62 V.

With the TIA servo and the NMOS mirror at L 0.25 um the same bench gave 6.68 at ss_cold and
5.99 at ss_hot on the schematic, and on the present drawn core (extracted) it gives 6.57 and
5.57, so the case no longer holds for this core. We have not separated the two
causes (the input stack, or the TIA input imbalance that the servo removed, which also grew
with current), and the headroom table was not run at trim code 11. The row stays in our
configuration (loop_gain_trim11, at ss_cold and ss_hot) so that a later change that brings
the collapse back fails CI.

The loop bench takes the resonator's Rm and each trim pin's level as parameters (rm_ohm,
trim0_level and trim1_level, default 530 ohm and code 00), and the row sets them with
`at = {rm_ohm = 800, trim0_level = 1, trim1_level = 1}`. To rerun one corner:

```
signoff sim signoff/duftia.toml loop --corner ss_cold --at rm_ohm=800 --at trim0_level=1 --at trim1_level=1
```

Note that `--at` takes one parameter each time, since a comma makes a sweep of one parameter.
signoff keeps the runs of each row apart. In a `signoff sim` of the whole loop bench (extracted
core, all rows) the trim runs gave 6.57 at ss_cold and 5.57 at ss_hot, equal to the copied deck
that the row used before. The other loop rows took their own runs at code 00 only:

| Row | Runs judged | Worst |
|---|---|---|
| loop_gain | five corners, code 00 | 3.06 (ff_hot) |
| phase_zero_ppm | five corners, code 00 | -332 ppm (ss_hot) |
| loop_gain_mismatch | 30 samples at tt, code 00 | 5.38 (sample 9) |
| loop_gain_trim11 | ss_cold and ss_hot, code 11, 800 ohm | 5.57 (ss_hot) |

The loop gain at tt is 5.60, unchanged by the parameters. The phase-zero offset at code 11 is
-126 ppm at ss_cold and -215 ppm at ss_hot, and no row judges it.

## Trim and the loop gain on the boosted input

The model sweep record found that the trim codes lower the loop gain at the ff corners (model
note). We ran the loop bench on transistors with the boosted input (schematic core of commit
95e1601, trim codes set through the bench's trim parameters, by hand outside CI):

| Corner | Rm (ohm) | 00 | 01 | 10 | 11 |
|---|---|---|---|---|---|
| tt | 800 | 6.09 | 5.90 | 5.72 | 5.62 |
| tt | 1,500 | 3.50 | 3.39 | 3.28 | 3.22 |
| ff_hot | 800 | 3.44 | 3.20 | 3.05 | 2.95 |
| ff_hot | 1,500 | 1.97 | 1.83 | 1.74 | 1.69 |

The phase zero moves up with the code as well (tt, 1,500 ohm: +340 ppm at 00, +592 at 11).
The tia bench at tt with code 11 (ibias 88 uA against 50) gives the cause. Every gain in the
amplifier is set by a ratio: the transimpedance by Rf, the mirrors by their widths, the gain
stage by its load over its degeneration. A larger ibias therefore raises no gain. What it does
is load the stages harder: tia_out falls from 0.76 to 0.60 V, the pre-amplifier's current gain
at 10 MHz from 2.40 to 2.19 through channel-length modulation in the mirrors, the transimpedance
by 0.7 dB, and the drive-port phase at 441 MHz moves by 9 degrees. So a trim that raises only
ibias cannot serve a resonator of higher Rm in this architecture. A trim that does would switch
a gain-setting resistor (Rf or the gain stage's degeneration). That is an architecture change
and is not made here. record_trim_ff stays in signoff/pending with this cause.
