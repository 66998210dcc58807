# Buffer notes

duftia_buffer couples res_drv through 200 fF of MIM into a self-biased first stage whose 300 kohm res_high_po feedback holds its input at the trip point. A second stage with the same fingers follows, then three inverters tapered by about 3.4 to the output. The first two stages are NAND-like, with an NMOS footer and a PMOS pull-up on en, so with en low stage1 and stage2 go high, out goes low and no branch conducts.

A hold copy of the second stage (XM15 to XM18) gives the chain hysteresis. Its pull-down conducts only while stage3 is high, that is while stage2 is low, and its pull-up only while stage2 is high, so with no signal the chain latches and clk_out rests at a rail. Its pull-down returns through the second stage's footer, so en low still releases stage2. The first two stages, which stay linear at rest, take their supply (vddf) through 600 ohm of res_high_po and 2 pF. The 4 pF decoupling capacitor has 25 ohm in series to damp the bond-wire resonance. The chatter that this cures is described in its own note.

| Port | Use |
|---|---|
| vdd, vss | supply |
| en | static CMOS enable, high to run |
| in | res_drv, a 441 MHz sine of 0.2 to 0.4 Vpp at about 1.2 V DC |
| out | clk_out, sized for a sky130_fd_sc_hd__inv_8 input plus 50 fF |

At steady vdd the self-biased point is 0.88 V at tt, 0.76 V at ss_cold and 0.99 V at ff_hot. The first stage then runs near threshold, so its current and gain swing widely with corner: 0.12 mA of idle current at tt against 11 uA at ss_cold, for the whole cell without the hold copy at steady vdd with the input held at 1.2 V.

Input coupling at 441 MHz, small-signal at the operating point (gate over in, and the stage1 gain over in):

| Corner | Gate transfer | Stage1 gain | High-pass corner |
|---|---|---|---|
| tt | 0.91 | 8.9 | 26 MHz |
| ss_cold | 0.94 | 4.8 | 21 MHz |
| ff_hot | 0.90 | 7.6 | 28 MHz |

The capacitance seen at in is 27 fF at tt, 20 fF at ss_cold and 26 fF at ff_hot, including 5 fF of wire load on the bottom plate.

## Results

The buffer bench (`signoff sim` one corner at a time, the buffer is a schematic cell in every case, 0.2 Vpp drive), with the hold copy, the filtered supply and the damped decoupling:

| Corner | Duty (%) | Rise (ps) | Fall (ps) | Start (us) | Supply (mA) |
|---|---|---|---|---|---|
| tt | 51.0 | 74.0 | 67.8 | 0 | 0.178 |
| ss_cold | 51.0 | 96.2 | 78.3 | 0.10 | 0.112 |
| ss_hot | 52.2 | 96.0 | 89.9 | 0.10 | 0.133 |
| ff_cold | 50.3 | 61.8 | 54.8 | 0 | 0.263 |
| ff_hot | 51.3 | 66.2 | 62.6 | 0 | 0.312 |

Against the cell without them (datasheet figures), the duty moved by -0.2 to +0.6% and no edge by more than 2 ps. The enable bench gave clk_out below 0.1 mV with en low and an off current of 0.17 to 11.0 uA (ff_hot), as before.

A start of 0 means the duty was already within 45 to 55% when vdd passed 90%. The clock settles during the ramp because the bias node settles with the feedback resistor times the coupling capacitance over one plus the stage gain, about 6 ns.

With the drive halved to 0.1 Vpp, the cell without the hold copy gave 51.3% at ss_cold and 51.6% at ss_hot.

## Crossings

We ran the same bench once outside CI, on the cell without the hold copy, at crossings that the specification's ranges allow. Every case held 47 to 53% duty and edges under 100 ps.

| Case | Duty (%) | Rise (ps) | Fall (ps) | Start (us) |
|---|---|---|---|---|
| ff, 1.62 V, 70 C, res and cap low | 51.3 | 77.2 | 70.6 | 0 |
| ss, 1.62 V, -10 C, res and cap low | 51.2 | 92.3 | 74.8 | 0.06 |
| ff, 1.98 V, 70 C, res and cap high | 50.8 | 63.5 | 59.7 | 0 |
| sf, 1.62 V, -10 C | 50.7 | 89.7 | 67.1 | 0.04 |
| fs, 1.62 V, -10 C | 51.5 | 76.9 | 70.8 | 0.02 |
| sf, 1.98 V, 70 C | 50.2 | 69.4 | 63.2 | 0 |
| fs, 1.98 V, 70 C | 51.8 | 65.2 | 66.4 | 0 |

On the cell without the hold copy, with en held low through the ramp, the supply current was 9 nA at tt, 13 nA at ss_cold and 0.46 uA at ff_hot, and out stayed below 0.2 mV. Stage1, stage2 and the gate node sat at vdd. The clock reached full swing within 0.2 us of en rising.

## No signal

The quiet bench runs the whole circuit without the motional branch, both 1 pF ports to the chip's ground, en high and trim 00, with 1 nH and 0.5 ohm in each supply rail and no decoupling beyond the cells' own. After the 1 us ramp it keeps the window from 1.7 to 2.0 us, where the core has settled, and prints the figures below. The row buffer_quiet holds clk_quiet_pct to 10% at every corner. It is the largest distance of clk_out from the rail it rests at, in percent of vdd, so a clock, a partial swing and a mid-supply rest all fail it.

| Figure | Meaning |
|---|---|
| clk_quiet_pct | largest distance of clk_out from its resting rail (the rail nearer its mean), % of vdd |
| clk_pp_v | peak-to-peak of clk_out |
| clk_mean_v | mean of clk_out |
| clk_crossings | crossings of vdd/2 by clk_out |
| vdd_pp_mv | peak-to-peak of the chip's supply, vdd minus vss |

Every level is taken between the chip's own rails. Each corner takes about a minute on the schematic core.

Results on the extracted core, `signoff sim` one corner at a time:

The cell as it was, with the undamped 4 pF and no hold copy (scratch configuration with that cell):

| Corner | Distance from rail (%) | clk_out p-p (V) | clk_out mean (V) | Crossings | Supply p-p (mV) |
|---|---|---|---|---|---|
| tt | 101.2 | 1.93 | 0.90 | 1037 | 117 |
| ss_cold | 0.10 | 0.003 | 0.00 | 0 | 95 |
| ss_hot | 101.3 | 1.67 | 0.86 | 936 | 115 |
| ff_cold | 105.2 | 2.10 | 0.95 | 1253 | 160 |
| ff_hot | 101.0 | 2.13 | 1.00 | 1160 | 224 |

The crossings in 300 ns put the chatter at 1.6 to 2.1 GHz. At ss_cold the old chain happened to rest low in the window, with the supply still ringing by 95 mV.

The present cell:

| Corner | Distance from rail (%) | clk_out p-p (V) | clk_out mean (V) | Crossings | Supply p-p (mV) |
|---|---|---|---|---|---|
| tt | 0.00 | 0.000 | 0.00 | 0 | 0.06 |
| ss_cold | 0.00 | 0.000 | 0.00 | 0 | 0.00 |
| ss_hot | 0.00 | 0.000 | 0.00 | 0 | 0.00 |
| ff_cold | 0.01 | 0.000 | 0.00 | 0 | 6.5 |
| ff_hot | 0.00 | 0.000 | 1.97 | 0 | 0.20 |

clk_out rests low at some corners and high at others, whichever state the chain latched in during the ramp. Both are rails.

The quiet bench now returns the two 1 pF port capacitances to the board's ground, below the package, since they belong to the resonator's die. The table above has them on the chip's ground. With the board return, one `signoff sim` run a corner of the same deck (extracted core, present cell, main after ed04dae) gave:

| Corner | Distance from rail (%) | Crossings | Supply p-p (mV) | res_drv p-p (mV) |
|---|---|---|---|---|
| tt | 0.00002 | 0 | 0.06 | 6.0 |
| ss_cold | 0.00000 | 0 | 0.00 | 0.2 |
| ss_hot | 0.00003 | 0 | 0.00 | 0.1 |
| ff_cold | 0.00004 | 0 | 0.28 | 10.3 |
| ff_hot | 0.0047 | 0 | 0.20 | 3.2 |

The res_drv swing in the window is 10 mV at most and leaves clk_out at its rail. Its spectrum was not looked at, so a small ring is not ruled out.

On the schematic core at ff_cold, the core alone rings at 2.5 to 4 GHz on this supply, with the buffer replaced by a 27 fF load (res_drv 0.23 to 0.32 Vpp, with or without a 4 pF capacitor on the rails). The buffer then passes that ring as a clock, which it must. With the extracted core the whole circuit is quiet at ff_cold (table above). The extracted core alone was not run on this supply.

## Duty at working amplitude

The steady bench (whole oscillator, extracted core) gives 44.7% at ff_cold and 47.3% at tt for the cell without the hold copy, below the 45% of buffer_duty_oscillating at ff_cold. At ff_cold res_drv runs at 0.231 Vpp with a second harmonic of 28% of the fundamental (0.030 V against 0.110 V, from the last 200 ns of drive.dat), and res_drv is above its mean for 55.3% of the period. The self-bias slices at the mean, and the buffer inverts, which is the 44.7%. Replayed as a PWL source into the buffer alone (scratch deck, ff_cold, the last 400 ns of drive.dat), the present cell gives 44.6%, so the hold copy neither causes nor cures it.

A linear filter ahead of the slicer leaves a pure sine's duty alone, so we checked whether one could remove the error. Applied to the ff_cold waveform in Python, a single pole anywhere from 150 MHz to 1.5 GHz left the fraction above the mean at 54.5 to 55.3%, two poles at 150 MHz brought it to 50.5% at a tenth of the fundamental, and a single zero (high-pass) at 441 MHz to 1.5 GHz moved it to 46 to 36%. The result rests on the phase of the core's second harmonic, which we have at one corner only, so no filter was built.

The cure is a duty servo, and it has to live with the hysteresis. With no signal a servo sees clk_out at a rail and pushes its correction to the limit, so its authority, referred to the slicing point, must stay below the hysteresis or it restarts the chain as a relaxation oscillator. A linear servo pushes ten times harder at a rail than at a 5% error, so if its push at a rail stays inside the hysteresis, its correction at 5% is a tenth of the hysteresis. What can work is a servo with high gain and a clamped output, such as a small differential pair comparing the averaged clk_out with its complement and steering a fraction of a microampere into the gate node (0.17 uA moves stage1 by 50 mV through the 300 kohm), with the hysteresis made wider than that clamp. It is not built, because the present hysteresis is far narrower than the correction needed. Scratch runs with an ideal current source on the gate node, buffer alone, give the numbers:

| Case | Current out of the gate node | Result |
|---|---|---|
| No signal, slow current ramp | 0.076 uA (ss_cold), 0.094 uA (tt), 0.097 uA (ff_cold) | the latch flips (about 28 mV at stage1 at tt) |
| ff_cold PWL replay | 0.3 uA | duty 47.6% |
| ff_cold PWL replay | 0.6 uA | duty 50.8% |

A servo clamped below 0.094 uA would lift ff_cold by about 1%. A clamp near 0.5 uA needs about five times the hysteresis, about 150 mV at stage1, and at ss_cold the 0.2 Vpp drive swings stage1 by only about 0.43 V peak, so the buffer bench would lose most of its margin there. A fixed offset is no way out either. It shifts the duty most where the swing is smallest, which is the buffer bench at ss_hot, already at 52.2%.

With the present cell the steady bench gives 44.5% at ff_cold and 47.6% at tt (extracted core, `signoff sim` one corner at a time). The other three corners were not rerun, and gave 50.0% (ss_cold), 50.0% (ss_hot) and 49.0% (ff_hot) for the cell without the hold copy.

## Attempts

- **Slow output rise.** The first cut's output stage (4 um nfet, 11 um pfet) gave a 125 ps rise at ss_cold against our target of 100 ps. The delay table's ss_cold fixed-load row gives 123 ps at W 4, so the stage was simply too small. We moved to 5.5 um and 16.5 um (ratio 3) with a 1.75/5 um driver, and the rise came to 92 ps.
- **Low drive at ss_cold.** With the drive halved to 0.1 Vpp, the first cut gave 43.9% duty at ss_cold, because its first stage (1.5 um nfet) had a gain of only 3.4 at 441 MHz and the second stage no longer reached the rails. At ss_cold the self-bias point sits near gm/ID 17, where gain per width is capped by the stage's own capacitance, so we doubled the first stage to 3 um and 6 um. The gain rose to 5.8 and the duty at 0.1 Vpp to 48.5%.
- **Trip-point offset between stages.** Drawn with 3 um fingers in the first stage and 1 um in the second, the second stage's output sat at 1.23 V with its input at the 0.85 V bias point (tt), about 50 mV of trip offset from the narrow-width threshold shift. We now build both stages from the same 1 um and 2 um fingers, and at tt both sit at 0.879 V.
- **Coupling loss.** With 100 fF and 200 kohm the gate transfer was 0.85 at tt and the high-pass corner 68 MHz, because the first stage's Miller capacitance takes a large share. 200 fF and 300 kohm give 0.91 and 26 MHz.
- **Chatter with no signal.** In the bias_start bench, which has no resonator, the self-biased chain chattered near 1 GHz once the core had settled. Through the bench's 1 ohm supply resistance that moved ibias by 6% in one of 30 mismatch samples at tt (t_start 3.05 us). A 4 pF MIM from vdd to vss inside the cell kept the chatter off the shared supply, and all 30 samples then gave 0. The chatter itself stayed, and the quiet bench now holds it.

The attempts below on the chatter ran on the quiet bench at tt with the schematic core and the buffer as a scratch variant, over the whole 2 us unless a corner is named.

- **Ports to the board ground.** The first quiet deck returned the two 1 pF port capacitors to the board side of the package. The old cell then chattered at tt (865 crossings in the window, 1.88 V peak-to-peak, 188 mV on the supply), but with the buffer replaced by a 27 fF load the core alone rang near 1.9 GHz (res_drv 0.36 Vpp), because the chip's ground bounce drove res_sns through its capacitor. The deck returns the ports to the chip's ground, as the other benches do, and the core alone is then quiet at tt.
- **Keeper inverter.** A weak inverter from stage3 back to stage2 (0.42/0.5 um nfet, 0.84/0.5 um pfet) latched the chain during the ramp, but res_drv was still settling by about 40 mV in 0.1 us, which drove about 24 mV of offset across the 300 kohm and flipped the latch at 1.2 us. The flip's supply step restarted the chatter (663 crossings in the window). At L 0.15 um it still chattered.
- **Damping alone.** 20 ohm in series with the 4 pF, with the old chain, lowered the supply ring but the chain still chattered with 0.14 Vpp on res_drv.
- **Keeper with damping and the filtered supply.** Quiet at tt, ss_cold, ss_hot and ff_hot, but the keeper's strength does not follow the second stage's. At ss_cold it held stage2 against the whole 0.2 Vpp drive and the buffer bench found no clock, and at the other corners the duty rose to 54.0 to 55.2%.
- **Hold copy.** The copy of the second stage gated by stage3 (the present cell) kept the buffer bench at 50.3 to 52.2% and was quiet at every corner with the damping and the filtered supply. Without the damping it chattered at tt (888 crossings). Without the 600 ohm filter it was quiet at tt, ss_cold, ss_hot and ff_hot, but the supply still rang by 20 to 43 mV at tt and ss_cold, so the filter stays.
- **Hold path past the footer.** The first hold copy returned its pull-down straight to vss. With en low that path and stage3 formed a latch against the minimum pull-up XM8, and the enable bench's operating point found it at four corners (clk_out at vdd, 71 to 124 uA). Through the footer XM6 the path opens with en, and the enable rows hold again.

## Open points

- The quiet bench has not been run with mismatch samples, nor with the resonator present and its start delayed.
- Duty under mismatch has not been run. Near threshold, a 10 mV trip offset between the first two stages moves the duty by about 0.6% at 0.2 Vpp drive, so a sampled run at ss_cold is worth doing.
- The supply current is 0.31 mA at ff_hot against the 0.3 mA budget at typical. The budget is stated at typical only.
