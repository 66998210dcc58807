# Bias notes

duftia_bias is an NMOS beta-multiplier (K = 8, 3 kohm of res_high_po) with 50 uA in each branch and a PMOS output leg that sources 50 uA out of ibias into the mirror's NMOS diode. The trim legs (25 uA on trim1, 12.5 uA on trim0) are switched at their gates. The start-up device pulls the PMOS gate (pgate) to vss while its gate node (sx) is high. A 130 fF MIM capacitor from vdd lifts sx during a supply ramp, and a pull-up of 0.2 to 0.6 uA lifts it when vdd is already steady. Once ngate rises, XMsense holds sx near vss and the start-up device is off. With en low, pgate and the trim gates go to vdd and ngate and sx to vss.

## Operating point

The figures in this note were taken before the junction areas of the multi-finger devices were
recounted (inner diffusions shared, as in the other cells). That added drain and source area
and moved the buffer's edges by up to 4 ps. The datasheet gives the figures of the present
cells.

Operating points of the bias alone at steady vdd, loaded by the mirror's diode (w=5 l=0.5), trim 00. The bias_dev and bias_start decks print iref_ua within 0.5% of these.

| Corner | ibias (uA) | Block supply (uA) | XM2 VDS / vdsat (V) | XMout VSD / vdsat (V) |
|---|---|---|---|---|
| tt | 50.3 | 151.5 | 0.44 / 0.10 | 0.99 / 0.18 |
| ss_cold | 35.7 | 107.4 | 0.26 / 0.08 | 0.81 / 0.14 |
| ss_hot | 45.5 | 136.9 | 0.31 / 0.12 | 0.81 / 0.18 |
| ff_cold | 58.3 | 175.5 | 0.57 / 0.10 | 1.16 / 0.17 |
| ff_hot | 77.1 | 231.7 | 0.59 / 0.14 | 1.14 / 0.23 |

The spread over corners (-29% to +53%) is what a constant-gm bias does with process and resistor corners. At ss_cold with trim 11 (62.4 uA) XMout still has 0.75 V against a vdsat of 0.14 V.

Trim at tt: 01 gives 62.9 uA (+25.0%), 10 gives 75.5 uA (+49.9%) and 11 gives 88.0 uA (+74.8%).

Mismatch over 30 samples at tt in the bias_start bench: sigma over mean 1.7% (the limit is 5%, our target 3%).

## Outside-CI cases

Bias alone in a copy of bias_dev, run once through `signoff sim` with gear integration, at tt and ss_cold.

| Case | tt | ss_cold |
|---|---|---|
| Steady vdd, zero state forced (.ic with pgate at vdd, ngate, sx and ibias at 0, uic) | within 5% after 0.35 us | within 5% after 0.70 us |
| 100 us ramp: vdd at 10% and 95% of ibias | 1.06 V, 1.49 V | 1.11 V, 1.45 V |
| 100 us ramp: t_start_us, peak start-up current | 0, 0.18 uA | 0, 0.21 uA |
| en low: ibias below 1% of its value | 19 ns | 24 ns |
| en low: ibias and block supply 1.9 us later | 0.63 nA, 0.65 nA | 0.61 nA, 0.62 nA |
| en high again: ibias within 5% | 0.43 us | 0.80 us |

The zero-state and en cases start from sx at vss, so they wait for the weak pull-up and are slower than a supply ramp. Both stay well inside 2 us.

In the 1 us ramp of the bias_start bench, ibias is within 5% before vdd reaches 90% at every corner, so t_start_us is 0. ibias first reaches 95% at 0.83 us (tt, vdd 1.47 V) and 0.90 us (ss_cold, vdd 1.44 V), with no overshoot. The start-up current peaks at 16 to 19 uA and is below 10 pA at the end of the window.

## Start-up rows

The bias_start row reads 0 because the bias settles during its 1 us ramp. Two more benches in signoff/duftia.toml time starts that can take longer, on the same 2 us limit at every corner. They are wired as the bias_start bench (no motional branch, 1 pF on both ports), take the reference from the same operating point with .nodeset at the running state, and use the same post step, so a bias that does not start prints no figure and the row fails.

- bias_enable holds vdd at the corner value. en is low for 0.5 us and then rises in 100 ps through 1 kohm. The row (bias_start_enable) is the time from en at half of vdd to ibias staying within 5% of the reference.
- bias_slow_ramp ramps vdd and en over 100 us. The row (bias_start_slow_ramp) is timed from vdd at 90%, as bias_start is. The largest step is 20 ns, about 5,000 points and 8 s a corner. A 5 ns step gave the same figures at tt.

Both benches were run with `signoff sim signoff/duftia.toml BENCH --corner C --samples 0`, one corner at a time, at commit c9e18a9. The core is the extracted one (the core of that configuration), and duftia_bias and duftia_buffer are schematics.

| Corner | bias_start_enable (us) | Start-up current peak, en case (uA) | ibias peak over reference, en case | 100 us ramp: vdd at 95% of ibias (V) | bias_start_slow_ramp (us) |
|---|---|---|---|---|---|
| tt | 0.42 | 53 | 1.009 | 1.49 | 0 |
| ss_cold | 0.79 | 33 | 1.007 | 1.45 | 0 |
| ss_hot | 0.79 | 27 | 1.004 | 1.43 | 0 |
| ff_cold | 0.25 | 93 | 1.29 | 1.58 | 0 |
| ff_hot | 0.27 | 75 | 1.003 | 1.58 | 0 |

After en rises the start waits for the weak pull-up to charge sx, so the en case is the slow one, as on the bias alone. At ff_cold ibias overshoots by 29% for about 20 ns as the start-up device lets go, and the figure is the return into the band. In the 100 us ramp the bias tracks the supply and is within 5% before vdd reaches 90% at every corner, so that row reads 0 as bias_start does. The closest corner is ss_cold, where ibias reaches 95% 0.46 us before vdd reaches 90%. What the slow ramp adds is a start with no help from the kick capacitor.

The planted start-up fault (XMstart's gate on en_b) was applied with `patch -p1` to a copy of the worktree (cells and benches as at c9e18a9), and both benches were run there at tt and ss_cold.

| Bench | tt | ss_cold |
|---|---|---|
| bias_slow_ramp | no figure, ibias at most 1.1 nA | no figure, ibias at most 1.0 nA |
| bias_enable | 0.048 us | 0.044 us |

The slow-ramp row catches the fault, and it has its own fault entry. The en row does not. With the fault, XMstart is on while en is low and pulls pgate down against the power-down switch (ibias 215 uA at ss_cold with en low), so the loop is already running when en rises. The same patched copy gave an off current of 12.3 mA at tt in the enable bench, against the 20 uA limit of enable_off_current.

## Attempts that failed

**PMOS mirror at L 1 um.** With w=40 l=1 PMOS and a 1 um wide resistor the spread was 3.7%. The PMOS threshold mismatch carried most of it, and the 1 um resistor's heads most of the rest. We moved to w=80 l=2 PMOS and a 2 um wide resistor (1.9%, then 1.7% in the final cell).

**Long pull-up.** The pull-up at L 25 um has no model bin, and every mismatch sample failed. At L 20 um the ss models stop with a negative Pclm. We use two L 16 um devices in series.

**Floating pull-up node.** With both pull-up devices gated by en_b, their middle node floated when en fell and was coupled to 2.2 V, above vdd. The top device now has its gate at vss, so the node sits at vdd when the block is off.

**Start-up from pgate into ngate.** The first start-up device ran from pgate to ngate, so its path stacked a PMOS diode and an NMOS diode. In a 100 us ramp at ss_cold the loop did not conduct until vdd reached 1.56 V, only 60 mV under the corner's supply. Moving the device to inject from vdd into ngate let the loop conduct from 1.1 V, but as a source follower with body effect it gave only about 1 uA in a 1 us ramp, and the large pgate node took 0.4 us to come down. The device now pulls pgate to vss, with the kick capacitor on sx.

**Trapezoidal ringing.** With en low, i(vib) alternated between +27 nA and -27 nA on every time step, a numerical artifact of the trapezoidal method on the large switched-off PMOS. The en case is run with gear. The ringing is far inside the 2.5 uA band of bias_start, so the CI decks keep the default method.

## Notes for the whole circuit

In one earlier run of 30 samples of bias_start with an earlier core, three samples (tt 18, ff_cold 16, ff_hot 22) gave t_start_us of 2.0 to 2.8 us. The bias had settled by 1 us, and ibias later moved by about ±4% at nanosecond scale, which points at activity in the core or buffer that reaches ibias through the output leg's drain capacitance. The 2 ns time step aliases anything faster. With the core as it stood at the last run every sample gave 0, but the bench samples ibias instantly, so ripple from the core counts against the 5% band.

The cause was found in the core: its TIA servo settled about 1.9 us after the ramp started,
and the supply step of that settling reached ibias. The core note has the details and the
fix.
