# Buffer notes

duftia_buffer couples res_drv through 200 fF of MIM into a self-biased first stage whose 300 kohm res_high_po feedback holds its input at the trip point. A second stage with the same fingers follows, then three inverters tapered by about 3.4 to the output. The first two stages are NAND-like, with an NMOS footer and a PMOS pull-up on en, so with en low stage1 and stage2 go high, out goes low and no branch conducts.

| Port | Use |
|---|---|
| vdd, vss | supply |
| en | static CMOS enable, high to run |
| in | res_drv, a 441 MHz sine of 0.2 to 0.4 Vpp at about 1.2 V DC |
| out | clk_out, sized for a sky130_fd_sc_hd__inv_8 input plus 50 fF |

At steady vdd the self-biased point is 0.88 V at tt, 0.76 V at ss_cold and 0.99 V at ff_hot. The first stage then runs near threshold, so its current and gain swing widely with corner: 0.12 mA of idle current at tt against 11 uA at ss_cold, for the whole cell at steady vdd with the input held at 1.2 V.

Input coupling at 441 MHz, small-signal at the operating point (gate over in, and the stage1 gain over in):

| Corner | Gate transfer | Stage1 gain | High-pass corner |
|---|---|---|---|
| tt | 0.91 | 8.9 | 26 MHz |
| ss_cold | 0.94 | 4.8 | 21 MHz |
| ff_hot | 0.90 | 7.6 | 28 MHz |

The capacitance seen at in is 27 fF at tt, 20 fF at ss_cold and 26 fF at ff_hot, including 5 fF of wire load on the bottom plate.

## Results

The figures in this note were taken before the junction areas of the multi-finger devices were
recounted (inner diffusions shared, as in the other cells). That added drain and source area
and moved the buffer's edges by up to 4 ps. The datasheet gives the figures of the present
cells.

The buffer bench (`signoff sim` at each corner, schematic, 0.2 Vpp drive):

| Corner | Duty (%) | Rise (ps) | Fall (ps) | Start (us) | Supply (mA) |
|---|---|---|---|---|---|
| tt | 50.5 | 71.1 | 64.7 | 0 | 0.180 |
| ss_cold | 51.2 | 92.3 | 74.8 | 0.10 | 0.106 |
| ss_hot | 51.6 | 92.0 | 85.5 | 0.05 | 0.128 |
| ff_cold | 49.9 | 59.5 | 52.5 | 0 | 0.288 |
| ff_hot | 50.8 | 63.5 | 59.7 | 0 | 0.348 |

A start of 0 means the duty was already within 45 to 55% when vdd passed 90%. The clock settles during the ramp because the bias node settles with the feedback resistor times the coupling capacitance over one plus the stage gain, about 6 ns.

With the drive halved to 0.1 Vpp, the duty was 51.3% at ss_cold and 51.6% at ss_hot.

## Crossings

We ran the same bench once outside CI at crossings that the specification's ranges allow. Every case held 47 to 53% duty and edges under 100 ps.

| Case | Duty (%) | Rise (ps) | Fall (ps) | Start (us) |
|---|---|---|---|---|
| ff, 1.62 V, 70 C, res and cap low | 51.3 | 77.2 | 70.6 | 0 |
| ss, 1.62 V, -10 C, res and cap low | 51.2 | 92.3 | 74.8 | 0.06 |
| ff, 1.98 V, 70 C, res and cap high | 50.8 | 63.5 | 59.7 | 0 |
| sf, 1.62 V, -10 C | 50.7 | 89.7 | 67.1 | 0.04 |
| fs, 1.62 V, -10 C | 51.5 | 76.9 | 70.8 | 0.02 |
| sf, 1.98 V, 70 C | 50.2 | 69.4 | 63.2 | 0 |
| fs, 1.98 V, 70 C | 51.8 | 65.2 | 66.4 | 0 |

With en held low through the ramp, the supply current was 9 nA at tt, 13 nA at ss_cold and 0.46 uA at ff_hot, and out stayed below 0.2 mV. Stage1, stage2 and the gate node sat at vdd. The clock reached full swing within 0.2 us of en rising.

## Attempts

- **Slow output rise.** The first cut's output stage (4 um nfet, 11 um pfet) gave a 125 ps rise at ss_cold against our target of 100 ps. The delay table's ss_cold fixed-load row gives 123 ps at W 4, so the stage was simply too small. We moved to 5.5 um and 16.5 um (ratio 3) with a 1.75/5 um driver, and the rise came to 92 ps.
- **Low drive at ss_cold.** With the drive halved to 0.1 Vpp, the first cut gave 43.9% duty at ss_cold, because its first stage (1.5 um nfet) had a gain of only 3.4 at 441 MHz and the second stage no longer reached the rails. At ss_cold the self-bias point sits near gm/ID 17, where gain per width is capped by the stage's own capacitance, so we doubled the first stage to 3 um and 6 um. The gain rose to 5.8 and the duty at 0.1 Vpp to 48.5%.
- **Trip-point offset between stages.** Drawn with 3 um fingers in the first stage and 1 um in the second, the second stage's output sat at 1.23 V with its input at the 0.85 V bias point (tt), about 50 mV of trip offset from the narrow-width threshold shift. We now build both stages from the same 1 um and 2 um fingers, and at tt both sit at 0.879 V.
- **Coupling loss.** With 100 fF and 200 kohm the gate transfer was 0.85 at tt and the high-pass corner 68 MHz, because the first stage's Miller capacitance takes a large share. 200 fF and 300 kohm give 0.91 and 26 MHz.
- **Chatter with no signal.** In the bias_start bench, which has no resonator, the self-biased chain chattered near 1 GHz once the core had settled. Through the bench's 1 ohm supply resistance that moved ibias by 6% in one of 30 mismatch samples at tt (t_start 3.05 us). A 4 pF MIM from vdd to vss inside the cell keeps the chatter off the shared supply, and all 30 samples then gave 0. The chatter itself is still there when the drive port is quiet.

## Open points

- Duty under mismatch has not been run. Near threshold, a 10 mV trip offset between the first two stages moves the duty by about 0.6% at 0.2 Vpp drive, so a sampled run at ss_cold is worth doing.
- The supply current is 0.35 mA at ff_hot against the 0.3 mA budget at typical. The budget is stated at typical only.
