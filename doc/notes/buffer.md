# Buffer notes

duftia_buffer couples res_drv through 200 fF of MIM into a self-biased first stage whose 300 kohm res_high_po feedback holds its input at the trip point. A second stage with the same fingers follows, then three inverters tapered by about 3.4 to the output. The first two stages are NAND-like, with an NMOS footer and a PMOS pull-up on en, so with en low stage1 and stage2 go high, out goes low and no branch conducts.

A hold copy of the second stage (XM15 to XM18) gives the chain hysteresis. Its pull-down conducts only while stage3 is high, that is while stage2 is low, and its pull-up only while stage2 is high, so with no signal the chain latches and clk_out rests at a rail. Its pull-down returns through the second stage's footer, so en low still releases stage2. The first two stages, which stay linear at rest, take their supply (vddf) through 600 ohm of res_high_po and 2 pF. The 4 pF decoupling capacitor has 25 ohm in series to damp the bond-wire resonance. The chatter that this cures is described in its own note.

A duty servo holds the duty near 50% when res_drv is not a clean sine. Two 300 kohm and 0.5 pF filters average out and its complement stage4, and a pair of 4 um by 1 um NMOS (XM19, XM20) with a PMOS mirror steers the difference of its halves into or out of the gate node. That current crosses XR1, so it offsets stage1 from the gate and moves the slicing point. The pair's tail has no bias of its own. An 18 fF capacitor (XCP) driven by stage4 is reset to vdd while stage3 is low and joined to the tail while stage3 is high, so the tail current is drawn only while the chain toggles. With no signal the tail charges up to the pair's cut-off and the servo loses its hold on the latch.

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

The buffer bench (`signoff sim` one corner at a time at 42ce3df, the buffer is a schematic cell in every case, 0.2 Vpp drive), with the duty servo and its regular-threshold pair:

| Corner | Duty (%) | Rise (ps) | Fall (ps) | Start (us) | Supply (mA) |
|---|---|---|---|---|---|
| tt | 50.2 | 81.6 | 74.5 | 0 | 0.192 |
| ss_cold | 50.0 | 107.6 | 88.1 | 0.22 | 0.126 |
| ss_hot | 50.5 | 107.4 | 100.6 | 0.01 | 0.147 |
| ff_cold | 50.0 | 66.9 | 59.2 | 0 | 0.277 |
| ff_hot | 50.3 | 71.4 | 67.5 | 0 | 0.327 |

Before the servo the same bench gave 50.3 to 52.2% (51.0% at tt, 52.2% at ss_hot) with rises of 62 to 96 ps. The pump capacitor and the averaging resistor load stage4, which slows the rise by 5 to 12 ps. At ss_cold the duty dips to about 35% for 0.1 us after the ramp, which we read as the averages catching up with vdd, and that is the later start. The enable bench (42ce3df) gave clk_out below 0.06 mV with en low and an off current of 0.17 to 11.0 uA (ff_hot), as before, and the bias_start bench at tt (42ce3df) gave a start of 0 and iref 50.4 uA.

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

The quiet bench runs the whole circuit without the motional branch, both 1 pF ports to the chip's ground, en high and trim 00, with 1 nH and 0.5 ohm in each supply rail and no decoupling beyond the cells' own. After the 1 us ramp it keeps the window from 1.7 to 2.9 us, where the core has settled, and prints the figures below. The window spans eight time constants of the duty servo's averaging, so a slow relaxation through the servo would show in it. The row buffer_quiet holds clk_quiet_pct to 10% at every corner. It is the largest distance of clk_out from the rail it rests at, in percent of vdd, so a clock, a partial swing and a mid-supply rest all fail it.

| Figure | Meaning |
|---|---|
| clk_quiet_pct | largest distance of clk_out from its resting rail (the rail nearer its mean), % of vdd |
| clk_pp_v | peak-to-peak of clk_out |
| clk_mean_v | mean of clk_out |
| clk_crossings | crossings of vdd/2 by clk_out |
| vdd_pp_mv | peak-to-peak of the chip's supply, vdd minus vss |

Every level is taken between the chip's own rails. With the 1.2 us window a corner takes about 3 minutes on the extracted core.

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

With the duty servo and the 1.2 us window (extracted core, 42ce3df, regular-threshold pair):

| Corner | Distance from rail (%) | Crossings | Supply p-p (mV) |
|---|---|---|---|
| tt | 0.0003 | 0 | 0.29 |
| ss_cold | 0.0021 | 0 | 0.006 |
| ss_hot | 0.0018 | 0 | 0.09 |
| ff_cold | 0.0001 | 0 | 0.45 |
| ff_hot | 0.0028 | 0 | 0.35 |

The low-threshold pair before it (b3ed87f) gave the same figures to within 0.0001%.

The servo's own current with no signal is given in the next section.

## Duty at working amplitude

On the steady bench (whole oscillator, extracted core) res_drv is not a clean sine. At ff_cold it runs at 0.231 Vpp with a second harmonic of 28% of the fundamental (0.030 V against 0.110 V, from the last 200 ns of drive.dat), and it is above its mean for 55.3% of the period. The self-bias slices at the mean and the buffer inverts, so without correction the duty was 44.5% at ff_cold and 47.6% at tt, below the 45% of buffer_duty_oscillating at ff_cold.

With the duty servo and its regular-threshold pair, `signoff sim` one corner at a time at 42ce3df, extracted core:

| Corner | Duty (%) | Without the servo (%) | Rise / fall (ps) | Power (mW) | run_ppm |
|---|---|---|---|---|---|
| tt | 49.7 | 47.6 | 80.8 / 73.8 | 11.06 | -144 |
| ss_cold | 50.1 | 50.0 | 107.0 / 87.4 | 6.70 | -376 |
| ss_hot | 50.3 | 50.0 | 106.8 / 100.1 | 8.30 | -393 |
| ff_cold | 49.1 | 44.5 | 65.9 / 58.1 | 15.24 | 62 |
| ff_hot | 50.0 | 49.0 | 70.3 / 66.4 | 18.84 | 15 |

The rows that hold the servo, one `signoff sim` run per bench and corner at 42ce3df, extracted core:

| Corner | Steady duty (%) | Buffer duty (%) | Buffer start (us) | Buffer rise / fall (ps) | Quiet (%) | Quiet crossings | clk_out with en low (mV) | Off current (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 49.7 | 50.2 | 0 | 81.6 / 74.5 | 0.0003 | 0 | 0.0004 | 0.94 |
| ss_cold | 50.1 | 50.0 | 0.22 | 107.6 / 88.1 | 0.0021 | 0 | 0.000001 | 0.17 |
| ss_hot | 50.3 | 50.5 | 0.01 | 107.4 / 100.6 | 0.0018 | 0 | 0.0005 | 0.39 |
| ff_cold | 49.1 | 50.0 | 0 | 66.9 / 59.2 | 0.0001 | 0 | 0.0008 | 5.05 |
| ff_hot | 50.0 | 50.3 | 0 | 71.4 / 67.5 | 0.0028 | 0 | 0.055 | 10.96 |

The bias_start bench at tt gave a start of 0 at the same commit. With the low-threshold pair (21d95ce to 767f02c) the steady bench gave 49.7, 50.1, 50.3, 49.2 and 50.0% in the order of the table, so the change of pair costs less than 0.1% at any corner. The column without the servo is the cell with the hold copy for ff_cold (rerun at 5a9afc7) and tt (as this note gave it before the servo), and the cell without the hold copy (datasheet) at the other corners. The duty stays within 0.9% of 50% at every corner. What is left at ff_cold is the loop's finite gain against the 5.5% error there. The power rises by about 0.02 mW, the servo's share of the buffer current.

In 50 ns windows of the same runs, the duty comes within 0.5% of its final value 0.15 us (ff_cold, ff_hot), 0.2 us (tt), 0.25 us (ss_cold) and 0.3 us (ss_hot) into the run. In 10 ns windows it undershoots once at ff_cold, to 48.6% at 0.16 us, and is back at 49.3% by 0.20 us, and it overshoots once at ff_hot, to 50.6% at 0.18 us, and is at 50.0% by 0.22 us. From 0.4 us to the end it follows the oscillator's amplitude by at most 0.15% (49.28 to 49.13% at ff_cold, where the cell without the servo drifts from 46.4 to 44.6% over the same time). Neither window shows ringing.

The servo's figures at balance, from scratch runs of the buffer alone with a 0.2 Vpp sine (present cell, and the low-threshold pair before it):

| Corner | Tail (V) | Current in each half (uA) | Low-threshold tail (V) | Low-threshold current (uA) |
|---|---|---|---|---|
| tt | 0.28 | 0.59 | 0.31 | 0.70 |
| ss_cold | 0.19 | 0.28 | 0.21 | 0.37 |
| ss_hot | 0.23 | 0.49 | 0.25 | 0.55 |
| ff_cold | 0.35 | 0.60 | 0.39 | 0.76 |
| ff_hot | 0.39 | 0.77 | 0.43 | 0.90 |

The pump takes about XCP times the tail voltage each cycle, less the charge that its own node's parasitics hand back as it falls from vdd, so the tail settles where the pump and the pair agree. The pair is wide for its current, so its Vgs at a fraction of a microampere stays low and the tail sits 0.19 V above vss even at ss_cold, where the threshold is highest and the supply lowest. In the ff_cold replay (described at the end of this section), the servo brings an error of 5.5% down to 0.9%, a static loop gain of about 5. The averaging filters give the dominant pole near 1 MHz, and the settling above shows one small undershoot and no ringing.

The servo has to live with the hysteresis. With no signal it sees clk_out at a rail and pushes toward a flip, so whatever current it keeps at rest must stay below what flips the latch. Scratch runs with an ideal current source on the gate node, buffer alone, give the numbers:

| Case | Current out of the gate node | Result |
|---|---|---|
| No signal, slow current ramp | 0.076 uA (ss_cold), 0.094 uA (tt), 0.097 uA (ff_cold) | the latch flips (about 28 mV at stage1 at tt) |
| ff_cold PWL replay | 0.3 uA | duty 47.6% |
| ff_cold PWL replay | 0.6 uA | duty 50.8% |

A linear servo with a fixed tail would push ten times harder at a rail than at a 5% error, and a clamp near 0.5 uA would need about five times the present hysteresis. The switched-capacitor tail avoids that trade. Once the chain stops, the tail charges up through the pair itself, and the leftover current falls with the tail capacitance over time. With the input held at 1.2 V through 80 ohm after a 1 us ramp (buffer alone), the pair carried 1.6 nA at tt and 1.3 nA at ff_hot at 3 us (1.4 and 1.0 nA with the low-threshold pair). With a 0.2 Vpp sine cut off at 1.5 us, the chain toggled a few times over 0.3 us at ss_cold and then rested low, and at tt and ff_hot it stopped at once. In every case the pair carried below 0.4 nA at 3 us. With en low through a running sine (buffer alone, ff_hot, scratch) out stayed at 0.06 mV and the cell drew 0.5 uA, and after en rose at 1.5 us the duty was 50.2% within 0.2 us.

We also tried a linear filter ahead of the slicer, which leaves a pure sine's duty alone. Applied to the ff_cold waveform in Python, a single pole anywhere from 150 MHz to 1.5 GHz left the fraction above the mean at 54.5 to 55.3%, two poles at 150 MHz brought it to 50.5% at a tenth of the fundamental, and a single zero (high-pass) at 441 MHz to 1.5 GHz moved it to 46 to 36%. The result rests on the phase of the core's second harmonic, which we have at one corner only, so no filter was built.

The scratch replays drive the buffer alone from a sum of sines fitted to the last 200 ns of the steady bench's drive.dat at ff_cold (DC and four harmonics, 5a9afc7, extracted core), so a run can last as long as the servo needs. With the cell before the servo the replay gives 44.5%, as the steady bench does.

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

The attempts below on the duty servo ran in scratch decks on the buffer alone (schematic), with the ff_cold replay described above, the buffer bench's 0.2 Vpp sine, or no signal (input held at 1.2 V through 80 ohm after a 1 us ramp).

- **Tail on 200 fF.** The first servo had an 18 fF pump, 200 fF on the tail and a regular-threshold pair. With no signal at tt it became a relaxation oscillator, with 34 edges by 3 us spaced 50 to 130 ns apart. We read it as the 200 fF tail recharging only through the pair's own falling current, so that a current near the 0.094 uA that flips the latch was still flowing when the averages crossed some 100 ns after each flip. With 18 fF on the tail the same circuit was quiet.
- **8 fF pump, 18 fF tail.** Quiet with no signal at tt, but the pair carried only about 0.1 uA there and the sine gave 50.7% at tt (51.0% before). The pump node's own parasitics (about 1.6 fF, estimated from the tail's level) hand back charge as it falls from vdd, so the tail settled at 0.32 V, where a regular-threshold pair at 0.9 V common mode barely conducts. With low-threshold devices in the pair the ff_cold replay gave 47.3%.
- **18 fF pump, regular-threshold pair.** The ff_cold replay gave 48.7% and the sine 50.3% at tt, quiet at tt.
- **18 fF pump, low-threshold pair.** The ff_cold replay gave 49.2%, the same as the steady bench later gave at 21d95ce to 767f02c. A 32 fF pump gave 49.5%, which is not worth the larger packet on the tail when stage3 rests high and XCP joins it. The pair used sky130_fd_pr__nfet_01v8_lvt, which is outside the specification's device list (nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1), so this cell was replaced.
- **32 fF pump, 1 um regular-threshold pair.** The ff_cold replay gave 49.2%, which restores the authority through a larger packet instead.
- **4 um regular-threshold pair.** Four times the width at L 1 um lowers the pair's Vgs at its sub-microampere current, so the tail settles higher than with the 1 um pair and the pump, whose packet follows the tail voltage, draws more. With the 18 fF pump the ff_cold replay gave 49.1% and with 32 fF 49.5%. We kept 18 fF, which is the present cell, because it keeps the packet on the tail as small as before.

## Open points

- The quiet bench has not been run with mismatch samples, nor with the resonator present and its start delayed.
- Duty under mismatch has not been run. Near threshold, a 10 mV trip offset between the first two stages moves the duty by about 0.6% at 0.2 Vpp drive, so a sampled run at ss_cold is worth doing.
- The supply current is 0.33 mA at ff_hot with the servo against the 0.3 mA budget at typical. The budget is stated at typical only.
- The servo's pair and mirror have not been run with mismatch samples. Each 1 mV of offset between the averages moves the duty by about 0.03%, so the 4 um by 1 um pair and 1 um by 1 um mirror should leave it well inside the row, but this is an estimate.
