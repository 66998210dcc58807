# Start from a supply ramp

The whole oscillator is started from rest by its supply ramp alone, with no kick, and we record
when clk_out becomes a steady clock. The deck (benches/start_ramp.spice) wires duftia_bias, the
extracted duftia_core and duftia_buffer as in duftia_top, with the top level's wire loads, and
adds the resonator model of benches/resonator.spice with its motional branch and the clock load
of the steady bench (sky130_fd_sc_hd__inv_8 and 50 fF). vdd and en ramp from 0 V at 10 ns to
vdd at 1.01 us, through 1 ohm and 1 kohm as in the bias_start bench, and the trim pins are tied
low through 1 kohm. The operating point at t = 0 has every source at 0 V, so the resonator is
seeded only by what the ramp does to the circuit. The run lasts 8 us with a largest step of
5 ps.

The record is too long for CI. `make start-record` runs it at tt, ss_cold and ff_hot, two
corners at a time, through records/start.toml (the corners of the locked limits, the same
library and drawn core as signoff/duftia.toml), and writes build/start/table.md. Each run
folder under build/start/spec/start_ramp/ also holds cycles.txt, the duty and period of every
clock cycle. Only `signoff sim` is meant for that configuration, since the locked rows that it
includes have no bench there.

## Figures

duftia.start reads the clock and res_drv from each run.

| Figure | Meaning |
|---|---|
| t_clock_us | From vdd passing 90% of its final value (at 0.91 us, 0.90 us after the ramp starts) to the rising edge of the first clock cycle after which every cycle to the end of the run has 45 to 55% duty and a period within 1% of series resonance. At least 50 such cycles must follow, and the clock must still run at the end |
| duty_end_pct | Mean duty of the last 50 cycles |
| good_cycles, clock_cycles | Cycles that pass both tests, and all cycles found |
| drive_vpp_end | Twice the peak of the 441 MHz tone in res_drv over the last 20 cycles |
| drive_growth | That tone over the last 20 cycles, over the same 20 cycles after the ramp |
| growth_per_us | Exponential growth rate of the tone, fitted between 1% and 30% of its final value |

The period test keeps the self-biased buffer's chatter out of the figure (review finding 11),
because the buffer toggles on its own while res_drv is still small. A run with no t_clock_us
has no clock by this definition.

## Run length

The envelope grows at about pi f0 (G - 1) / QL, with QL near 860. The loop bench (extracted
core, code 00, `signoff sim signoff/duftia.toml loop`) gives G of 5.60 at tt, 7.08 at ss_cold
and 3.06 at ff_hot:

| Corner | G | Expected rate (1/us) | 12 e-folds (us) |
|---|---|---|---|
| tt | 5.60 | 7.4 | 1.6 |
| ss_cold | 7.08 | 9.8 | 1.2 |
| ff_hot | 3.06 | 3.3 | 3.6 |

We expected a seed near 1 uV at res_drv from the ramp's corner and the bias settling, and a
working amplitude near 0.2 V peak, which is about 12 e-folds. An 8 us run then leaves about
3 us of margin at ff_hot, or a seed some 10^4 times smaller.

## Results

`make start-record`, run once at commit 6edd485 on the extracted core (Magic, capacitance
only), with duftia_bias, duftia_buffer and the clock load on the schematic. Every corner started
from the ramp alone.

| Corner | t_clock_us (from vdd at 90%) | From the ramp's start (us) | Duty, last 50 cycles (%) | res_drv at end (Vpp) | Growth rate (1/us) |
|---|---|---|---|---|---|
| tt | 1.60 | 2.50 | 47.4 | 0.256 | 7.13 |
| ss_cold | 1.45 | 2.35 | 50.1 | 0.240 | 9.64 |
| ff_hot | 2.57 | 3.46 | 49.0 | 0.292 | 3.17 |

The measured growth rates are 2 to 5% below the estimate above. The tone in res_drv grew by 2.5e5
(ss_cold) to 9.0e5 (ff_hot) from the first window after the ramp to the end of the run.

Times in the list below are simulation times, with the ramp starting at 10 ns.

- Just after the ramp the tone in res_drv was 0.16 to 0.48 uV. Steps to 3 to 32 uV came with
  the buffer's first edges and its chatter bursts, for example at 1.27 to 1.30 us at tt, where
  the tone went from 0.3 to 10 uV and grew from there. The larger seed thus seems to come from
  the buffer's edges rather than from the ramp's corner. We have not separated the two.
- Before the resonator took over, the buffer chattered with periods of 0.35 to 0.53 times the
  resonator's (ff_hot near 1.49 us, tt near 1.96 us), and the period test rejected those cycles.
- The clock then ran at the resonator's period with its duty outside 45 to 55% for a while: at
  tt from 2.13 us (87% at first) to 2.51 us, and at ff_hot from 2.97 us (76% at first) to
  3.47 us. The amplitude reached 90% of its final value later, at 2.88 us (tt), 2.57 us
  (ss_cold) and 4.38 us (ff_hot).
- At ff_hot, the slowest corner, 4.5 us of the 8 us run remained after the clock settled.

Each corner took about 35 minutes of one core. build/start/table.md also gives the number of
cycles found and passed, and the growth ratio.

### With the hold copy in the buffer

`make start-record` at commit 5a9afc7, with the buffer's hold copy, damping and filtered supply
(buffer chatter note) and no duty servo. The post step failed at tt with an index error: the
ramp's first steps left vdd at about -1e-17 V, where a sample of clk_out can lie below 0.4 vdd
and above 0.5 vdd at once, and the edge finder then found no crossing between two armed states.
The edge finder now arms no level while vdd is at or below zero (a pytest case holds that
sample), and the fixed post step was rerun by hand on the same tt waveforms, with SIGNOFF_DIR
set to the run's folder. ss_cold and ff_hot are as the record's own post step printed them.

| Corner | t_clock_us (from vdd at 90%) | Duty, last 50 cycles (%) | res_drv at end (Vpp) | Growth rate (1/us) |
|---|---|---|---|---|
| tt | 1.79 | 47.6 | 0.256 | 7.05 |
| ss_cold | 1.46 | 51.3 | 0.240 | 9.54 |
| ff_hot | 3.22 | 48.9 | 0.292 | 3.25 |

Against the first run the clock came 0.19 us later at tt and 0.65 us later at ff_hot. With the
hold copy the buffer no longer chatters before res_drv is large, which may remove part of the
seed that the list above puts on its early edges. We have not checked that reading.

### With the duty servo

The record at commit 9c07e7f, with the buffer's duty servo, ran as `make start-record` does
but with all three corners at once (`signoff sim records/start.toml start_ramp -j 3 --out
build/start --corner tt,ss_cold,ff_hot`, then `python -m duftia.start table` on the three
folders). Extracted core, bias, buffer and clock load on the schematic, about 35 minutes a corner.

| Corner | t_clock_us (from vdd at 90%) | Duty, last 50 cycles (%) | res_drv at end (Vpp) | Growth rate (1/us) |
|---|---|---|---|---|
| tt | 1.79 | 49.7 | 0.256 | 7.16 |
| ss_cold | 1.77 | 50.1 | 0.240 | 9.41 |
| ff_hot | 3.28 | 50.0 | 0.292 | 3.22 |

Every corner started from the ramp alone, and the duty at the end sits within 0.3% of 50%.
Against the run with the hold copy alone, tt is unchanged, ff_hot is 0.06 us later and ss_cold
0.30 us later. In cycles.txt the clock first runs within 1% of the resonator's period at 2.50 us
(ss_cold), 2.60 us (tt) and 3.95 us (ff_hot) of simulation time, with 61 to 62% duty, and the
servo then brings the duty within 45 to 55% in 0.1 to 0.25 us. At ss_cold the first clock
cycles come later than in the run before the servo, and we have not found why.
