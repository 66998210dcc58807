# Duftia datasheet

Duftia is the sustaining circuit of a 441 MHz MEMS reference oscillator on SKY130 at 1.8 V.
It holds a series-resonant resonator, connected between res_drv and res_sns, in oscillation
and squares the drive-port sine into clk_out for a radio synthesizer. The amplifier from the
current into res_sns to the voltage at res_drv is a current pre-amplified feedback TIA
followed by a gain stage. It is non-inverting, so the loop has positive feedback at series
resonance. The pre-amplifier, TIA, gain stage and their bias mirror form duftia_core, which is
drawn and extracted. The bias (duftia_bias) and the clock buffer (duftia_buffer) are
schematics with estimated wire loads.

The gain stage and the clock buffer have their own supply and ground pins (vdd_drv, vss_drv).
In a package the drive stage's current then returns through its own bonds instead of bouncing
the front end's rails, which closed a loop through the bonds that rang at 1.3 to 2.4 GHz in the
previous circuit.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | Front end: bias, pre-amplifier, TIA and mirror. 1.62 to 1.98 V. vss is the substrate |
| vdd_drv, vss_drv | supply | Drive stage: the gain stage's load and degeneration, and the clock buffer. Same voltage as vdd and vss, bonded separately |
| en | input | CMOS level. Low stops the bias and holds clk_out low (Power-down and trim) |
| trim1, trim0 | input | CMOS levels. Raise ibias by 50% and 25% for resonators of higher Rm |
| res_sns | analog | Sense port |
| res_drv | analog | Drive port |
| clk_out | output | Clock into a sky130_fd_sc_hd__inv_8 plus 50 fF, referred to vss_drv |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.62 to 1.98 V, 1.8 V typical, on both pin pairs |
| Temperature | -10 to 70 C |
| Resonator | series Rm 530 ohm, unloaded Q 1,100 at 441 MHz, 1 pF from each port to the board's ground |
| Package | each supply and ground pin bonded through 1 nH and 0.5 ohm, the four bonds uncoupled |
| Clock load | sky130_fd_sc_hd__inv_8 input plus 50 fF |
| Supply power | at most 14 mW at typical (1.8 V, 27 C) |

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -10 C), ss_hot (1.62 V, 70 C), ff_cold
(1.98 V, -10 C) and ff_hot (1.98 V, 70 C), each with the kit's matching resistor and capacitor
corner.

The part was judged in that package only, with no mutual inductance between bonds and nothing
between vss and vss_drv on chip but the substrate. Bonding rules, from the package note:

- vdd_drv and vss_drv go on another side of the die from vdd, vss and res_sns, so that their
  bonds do not run beside the front end's. Coupling of 0.05 to 0.1 between the drive and front
  end bonds brought the booster loop to 0.95 to 1.44 at ff_cold on the schematic core, against
  0.5 allowed.
- Cross-domain ESD between vss and vss_drv must add little capacitance: 1 pF with 2 ohm took
  the same loop to 3.9 at ff_cold on the schematic core. The margin against either has not
  been shown (signoff/pending, record_bond_coupling).
- vss_drv must be bonded. With it open, the drive current returns through the substrate to the
  front end's ground, which is the configuration that rang.

## How it works

- duftia_bias is a constant-gm beta-multiplier with a res_high_po resistor and a start-up
  device. It sources 50 uA from ibias into the core's NMOS diode at typical, and trim0 and
  trim1 add switched branches to it.
- duftia_mirror turns ibias into nbias and pbias (each with a 16 MHz RC filter) and into vcg
  from a quarter-size replica of the input device over a four-times sink. Its NMOS diode and
  copy are 20 x 2 um, so that their flicker noise stays out of the loop.
- duftia_preamp: the common-gate input carries 0.1 mA over a 4 kohm sink. A complementary
  booster (2 mA at tt), AC-coupled from res_sns and biased from a replica fed by pbias, drives
  the common-gate gate through 2 pF, so the input resistance is about 45 ohm at this small
  current. A 1:3 PMOS mirror and a 3:4 NMOS mirror pass four times the signal current into
  the TIA input. The NMOS mirror's output degeneration is bypassed by 1.1 pF from 240 MHz,
  which raises its gain near 441 MHz and gives lead there. Eight MOS capacitors (53 pF in all,
  L 2 um) behind 6.3 ohm of res_high_po decouple the front end's rails and damp their
  resonance with the bonds.
- duftia_tia: a common-source device with a 1 kohm load and 3.1 kohm of Rf. Its PMOS sources
  supply the NMOS mirror's current at the TIA input. Three quarters come from pbias, and a
  200 kHz servo that senses tia_out sets the rest. An amplitude control shunts Rf once the
  swing at tia_out passes its threshold.
- duftia_gain: a common-source stage at 1.2 mA, set by a one-tenth replica from nbias and AC
  coupled from tia_out, into 120 ohm from vdd_drv. Its 600 ohm degeneration to vss_drv is
  bypassed by 1.6 pF from 166 MHz, an RC lead that peaks near 441 MHz. A 200 x 2 um sink on
  nbias (XGK) takes 0.5 mA of the stage's current past the degeneration, and a replica sink
  does the same in the bias replica, so that the replica's gate sits 0.3 V lower and its PMOS
  source keeps its headroom at 1.62 V.
- duftia_buffer: a 200 fF coupling capacitor into a self-biased first stage with a 300 kohm
  feedback resistor, then a tapered chain of inverters, on vdd_drv and vss_drv with its NMOS
  and resistor bodies in the substrate (vss). A hold copy of the second stage gives the chain
  hysteresis, so that with no signal clk_out rests at a rail. The first two stages take a
  filtered supply and are gated by en, and the cell's 4 pF decoupling capacitor is damped by
  25 ohm in series. A duty servo compares the averages of clk_out and its complement and steers
  a small tail current into or out of the gate node, which moves the slicing point. Its tail
  current is drawn only by a small switched capacitor clocked by the chain, so with no signal
  the servo has no authority and cannot flip the hold copy.

## Power-down and trim

With en low the bias stops and clk_out is held low. The core has no enable of its own, so its
branches turn off only as their mirror gates decay. Enable bench, extracted core, in the run
that the results below come from:

| Figure (enable bench) | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| Supply current, en high, code 00 (mA) | 5.73 | 3.85 | 4.79 | 7.23 | 8.73 |  |
| Supply current, en low (uA) | 1.03 | 0.19 | 0.56 | 5.42 | 14.25 | at most 20 (own row) |
| clk_out, en low (mV) | 0.0004 | 0.000001 | 0.0005 | 0.0008 | 0.055 | at most 100 (own row) |

These currents are for en held low from power-up. After en falls from running, the supply
current stays far above them for a long time, because the core's mirror gates decay only
through their own devices.

The trim pins raise ibias, and with it every stage's current, for resonators of higher Rm:

| trim1 trim0 | ibias step | Measured step, every corner (enable bench) |
|---|---|---|
| 0 0 | none | |
| 0 1 | +25% | 24.90 to 24.98% (own row, 22.5 to 27.5%) |
| 1 0 | +50% | 49.80 to 49.91% (own row, 45 to 55%) |

At code 11 with an 800 ohm resonator the loop gain is 7.53 at ss_cold and 7.95 at ss_hot (loop
bench, own row loop_gain_trim11, at least 1.5). Trim does not raise the loop gain at 530 ohm: on
transistors it lowers it by 5 to 14% from code 00 to code 11 (trim note), because every gain of
the amplifier is set by a ratio. This is open (signoff/pending, record_trim_ff), and so is the
headroom at code 11 and 1.62 V, where the common-gate replica's PMOS source leaves saturation by
up to 209 mV (record_trim_headroom). Code 00 is the setting for the specified 530 ohm resonator.

## What changed for 1.8 V SKY130

The current pre-amplifier of the dissertation (Design and Phase-Noise Modeling of
Temperature-Compensated High Frequency MEMS-CMOS Reference Oscillators, section 3.6.5) uses a
current-mirror input with a local feedback loop in 0.18 um. With SKY130's thresholds at 1.62 V
that stack does not fit, so:

- the input is a common-gate device over a resistor, whose gate a complementary booster drives
  through a coupling capacitor (the reference's local feedback loop, carried by AC coupling
  because the DC stack does not fit). The first circuit's plain common-gate input, with its
  gate bypassed, missed the noise row by a factor of three (noise note);
- a second mirror (NMOS) follows the PMOS mirror, which also sets the loop's sign;
- the plan's bleed was dropped, because it put the PMOS mirror's pole near 300 MHz;
- the NMOS mirror's degeneration is bypassed to buy back phase and bandwidth at the slow
  corners;
- part of the TIA's input source is servoed, because a fixed source left a corner-dependent
  part of the mirror current in Rf (1.26 mA in the first circuit, 0.4 mA now);
- the gain stage runs at 1.1 mA into 120 ohm rather than 3.6 mA into 80 ohm. An amplitude
  control holds the swing where the stages stay near linear, because a clipped stage ran the
  oscillator 300 to 1,300 ppm below its phase zero (schematic of the first circuit,
  running-frequency note). With the boosted input the drive port runs near 0.1 to 0.15 Vpp,
  because the motional current at that swing is already comparable with the 0.1 mA
  common-gate current, which sets the input noise (design review, finding 16);
- the drive stage (the gain stage's load and degeneration, and the clock buffer) has its own
  supply and ground pins, and the front end has 53 pF of damped decoupling. The dissertation's
  oscillators are not judged with bond wires, and on one pair of bonds the gain stage's current
  bounced the boosted input's reference into a loop that rang at 1.3 to 2.4 GHz (package note);
- that control's switch works near ground through coupling capacitors. At 1.62 V a MOS
  resistor across Rf at the TIA's 0.8 V gets too little gate drive, which is the reference's
  way of tuning a feedback TIA's gain (the dissertation cited above, section 2.5).

## Results

From `signoff run signoff/duftia.toml` at commit 4baabb4, 2026-12-23 (ngspice 45, SIGNOFF
OPEN with only the pending harmonics_oscillating failing, faults 4 of 4 caught). E is the
extracted core (Magic, capacitance only) with the bias and the buffer from their schematics,
M the Verilog-A model fitted at the same corner, B the buffer bench, which holds the buffer
alone on its schematic, and P the package_start bench, which starts the whole circuit (E) in
the package from its supply ramp with no kick and reads its last 1 us.

| Row (source) | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| loop_gain (E) | 7.27 | 9.89 | 10.80 | 4.37 | 4.16 | at least 1.5 |
| phase_zero_ppm (E) | +41 | -157 | -150 | +218 | +147 | within 500 |
| tia_zt (E, dBohm) | 81.1 | 83.1 | 83.6 | 78.0 | 77.6 | at least 66 |
| tia_bandwidth (E, GHz, against 10 MHz) | 1.93 | 1.63 | 1.61 | 2.48 | 2.21 | at least 1.2 |
| tia_phase_margin (E, deg) | 74.5 | 70.6 | 72.0 | 77.7 | 83.1 | at least 45 |
| input_noise (E, pA/rtHz) | 7.47 | 6.81 | 7.80 | 7.54 | 8.86 | at most 10 |
| bias_start (E, us) | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | at most 2 |
| buffer_duty (B, %) | 50.2 | 50.0 | 50.4 | 50.1 | 50.3 | 45 to 55 |
| buffer_rise / buffer_fall (B, ps) | 82 / 75 | 108 / 89 | 108 / 101 | 67 / 59 | 72 / 68 | at most 150 |
| buffer_start (B, us) | 0.00 | 0.23 | 0.18 | 0.00 | 0.00 | at most 2 |
| model_agreement (M against E, dB) | 0.013 | 0.039 | 0.041 | 0.027 | 0.014 | at most 1 |
| phase_noise_1khz (estimate from E, dBc/Hz) | -65.6 | -63.1 | -65.0 | -63.4 | -66.0 | at most -85 (stretch) |
| phase_noise_floor (estimate from E, dBc/Hz) | -139.7 | -138.4 | -139.7 | -138.5 | -140.1 | at most -150 (stretch) |

input_noise is the amplifier's own noise referred to res_sns, with the 530 ohm source
noiseless.

At tt alone: startup_growth 9.76 (oscillator bench, E, at least 1.1) and supply_power 10.50 mW
(oscillator bench, E, at most 14). Over 30 mismatch samples at tt the loop gain spans 7.01 to
7.51 (loop_gain_mismatch, at least 1.5) and ibias has a sigma over mean of 1.7% (bias_mismatch,
at most 5%).

Rows of our own configuration, same run:

| Row (source) | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| package_loop_gain (E in the package) | 0.27 | 0.21 | 0.22 | 0.23 | 0.37 | at most 0.5 |
| package_start_spur (P, dBc) | -84.2 | -97.2 | -103.0 | -69.4 | -79.2 | at most -30 |
| running_ppm (P, step error taken off) | -134 | -392 | -466 | +93 | +53 | within 500 |
| running offset as simulated (P, 20 ps step, printed) | -389 | -648 | -722 | -162 | -203 | |
| buffer_duty_oscillating (P, %) | 49.1 | 50.4 | 49.6 | 49.1 | 49.3 | 45 to 55 |
| clock_interval_min / max (P, carrier periods) | 1.0003 / 1.0005 | 1.0005 / 1.0015 | 1.0006 / 1.0011 | 1.0000 / 1.0003 | 1.0001 / 1.0004 | at least 0.9 / at most 1.1 |
| harmonics_oscillating (P, dBc) | -4.6 | -4.5 | -7.2 | -7.0 | -8.8 | at most -25, missed |
| res_drv swing (P, Vpp) | 0.131 | 0.131 | 0.172 | 0.126 | 0.155 | |
| supply power (P, mW) | 10.55 | 6.36 | 7.90 | 14.55 | 17.52 | at most 14 at tt (own row) |
| buffer_quiet (E in the package, % of vdd) | 0.00007 | 0.0032 | 0.0003 | 0.00004 | 0.0028 | at most 10 |
| boost_loop_margin (E, deg) | 63.1 | 63.5 | 63.2 | 62.9 | 63.7 | at least 45 |
| tia_servo_overshoot (E, %) | 0 | 0 | 0.002 | 0.000003 | 0.00000003 | at most 20 |
| model_zt (M, dBohm) | 81.1 | 83.1 | 83.6 | 78.1 | 77.7 | at least 66 |
| bias_start_enable (E, us) | 0.42 | 0.79 | 0.79 | 0.25 | 0.27 | at most 2 |
| bias_start_slow_ramp (E, us) | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | at most 2 |

package_loop_gain_trim11 is 0.29 at ff_hot, and loop_gain_trim11 is above. The saturation
headroom on the schematic is at least 53 mV (xmp1 at ss_hot, signoff/duftia_schematic.toml,
at least 50). Supply power is specified at tt only, and at the ff corners it reaches 14.6 to
17.5 mW.

### TIA response

tia_bandwidth takes its -3 dB point against the transimpedance at 10 MHz, the textbook
reference, and that is the figure the row judges. The response peaks before it falls, so
against the peak the -3 dB point is lower, and the plain figure is printed beside it. tia bench,
extracted core, at commit fbf9e43 (the same circuit, and the same tia_zt and bandwidth as the
run above):

| Figure (tia, E) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| zt_dbohm, 441 MHz (dBohm) | 81.1 | 83.1 | 83.6 | 78.0 | 77.6 |
| bw_ghz against the 10 MHz value (the row's figure) | 1.93 | 1.63 | 1.61 | 2.48 | 2.21 |
| peaking_db above the 10 MHz value | 7.3 | 7.4 | 7.6 | 7.0 | 6.5 |
| bw_peak_ghz, -3 dB against the peak (plain figure) | 1.37 | 1.17 | 1.14 | 1.75 | 1.58 |
| preamp_gain_10m, current gain at 10 MHz | 2.40 | 2.45 | 2.47 | 2.28 | 2.23 |
| preamp_gain_441m, current gain at 441 MHz | 4.43 | 4.85 | 5.05 | 3.67 | 3.64 |
| amp_phase_deg, res_drv over the input at 441 MHz | +0.7 | -18.1 | -17.7 | +18.7 | +11.7 |

Against its peak the bandwidth is below 1.2 GHz at the ss corners. The peak lies at 0.81 GHz
at tt (peak_ghz, printed by the same bench since this run). The pre-amplifier passes about 2.4
of the input current at 10 MHz against its width ratio of 4, because the PMOS mirror's copy
runs at a lower Vds than its diode, and 3.6 to 5.1 at 441 MHz, where the NMOS mirror's bypass
lifts it.

![Transimpedance against frequency at three corners, extracted core and model](plots/transimpedance.png)

### Loop

The loop bench breaks the loop at res_drv with Tian's method and keeps both ports loaded with
the resonator model on an ideal supply. The loop gain is taken at the phase zero.

![Loop gain and phase around series resonance, tt, extracted core](plots/loop.png)

### In the package

The package_loop bench opens the loops through the bonds at res_drv, at the booster and at
every bond node, with no motional branch. The largest |L| at a phase zero above 0.6 GHz is 0.21
to 0.37 over the corners and 0.29 at code 11 at ff_hot, and a 1 mA step between vdd and vss
rings down from 0.12 to 0.23 mV to below 0.0002 mV in 70 ns. The package note gives the budget
from 0.44 to 2.5 GHz before and after, and the package_start figures above show a start from
the supply ramp at the carrier at every corner.

### Start-up and clock

At typical the oscillator bench grows from a 1 mV kick over 300 cycles on an ideal supply. The
package_start bench starts the oscillator in the package from its supply ramp and en with no
kick, and the oscillation appears about 1 us (tt) to 2.5 us (ss_cold) after the ramp ends. The clock
rows read its last 1 us. The clock plot is from that bench.

![Start-up envelope from a kick, tt, extracted core](plots/startup.png)

![Clock and drive port at the end of a start in the package, tt, extracted core](plots/clock.png)

### No signal

With en high and no motional branch, in the package, clk_out rests at a rail at every corner
(quiet bench, row buffer_quiet): its largest distance from the rail was 0.0032% of vdd_drv
(ss_cold), with no crossing of half the supply in the 1.2 us window.

## Model

model/duftia_amp.va is the sustaining amplifier from res_sns current to res_drv voltage: the
input resistance in series with an inductance at res_sns (the boosted input is inductive), the
transimpedance with a zero, a real pole, a complex pair and a second real pole, tanh limiting
fitted to a stepped large-signal sweep, the gain stage with its lead, and the output resistance
and capacitance at res_drv. The model bench fits it to the extracted core at each corner and
compares it in the tia bench's circuit and in the loop bench's. Same run:

| Figure (model bench) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Zt at 441 MHz, transistors (E, dBohm) | 81.10 | 83.14 | 83.62 | 78.02 | 77.64 |
| Zt at 441 MHz, model (M, dBohm) | 81.09 | 83.10 | 83.58 | 78.05 | 77.65 |
| zt_error_db, untrimmed | 0.013 | 0.039 | 0.041 | 0.027 | 0.014 |
| Loop gain, transistors / model | 7.27 / 7.27 | 9.89 / 9.87 | 10.80 / 10.78 | 4.37 / 4.38 | 4.16 / 4.17 |
| Phase-zero offset, transistors / model (ppm) | +41 / +42 | -157 / -154 | -150 / -147 | +218 / +218 | +147 / +147 |
| Input resistance, series inductance (ohm, nH) | 46.4, 2.54 | 53.7, 4.20 | 52.5, 3.96 | 39.3, 1.35 | 43.0, 1.21 |
| Output resistance (ohm) | 119 | 134 | 138 | 102 | 104 |
| Fit residual of Zt, 30 MHz to 3 GHz (dB rms) | 1.05 | 1.29 | 1.30 | 0.74 | 0.89 |
| Fit residual of the tanh against the compression (dB rms) | 0.43 | 1.21 | 0.74 | 0.68 | 0.66 |

With Rf drawn at a tenth of its length (planted fault rf_tenth_model), the same run's fault
check fitted the model to the faulty core and model_zt failed, as did the transistors' tia_zt
in the twin fault rf_tenth. The model leaves out the amplitude control's own time constant, the
phase that moves with amplitude, the one-sided clipping and the second harmonic at res_drv, the
reverse transfer, noise, the package and supply dependence.

## Phase-noise estimate

ngspice has no periodic noise analysis, so the phase noise is an estimate: a Leeson-type LTI
model of the series-resonant loop (the dissertation cited above, sections 6.4.1 to 6.4.3) from
the .noise result at 441 MHz and its flicker corner, the port resistances and capacitances at
the running frequency, and the motional current of a running oscillator (its own steady run on
an ideal supply). Same run:

| Figure (phase_noise, estimate from E) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| l_1khz_dbc (dBc/Hz) | -65.6 | -63.1 | -65.0 | -63.4 | -66.0 |
| floor_dbc (dBc/Hz) | -139.7 | -138.4 | -139.7 | -138.5 | -140.1 |
| Motional current, peak (uA) | 89.7 | 71.2 | 94.4 | 77.6 | 108.2 |
| Flicker corner (kHz) | 354 | 327 | 251 | 511 | 401 |
| Loaded Q | 795 | 569 | 500 | 871 | 874 |

Both stretch rows are missed. The floor is set by the input noise against a carrier current of
71 to 108 uA, which the common-gate input's cut-off limits (harmonics note). The estimate used
before, from the drive swing and the small-signal phase zero, gave figures 1.2 to 6 dB better,
printed beside these by the bench (phase-noise note).

![Phase-noise estimate at tt](plots/phase_noise.png)

## Layout

duftia_core is drawn by a gdstk script from devices that the kit's Magic generators draw. It
is DRC clean and matches its schematic in LVS, and the planted layout fault is caught
(`signoff run signoff/duftia_core.toml` on the circuit of commit fbf9e43, SIGNOFF PASS). It
occupies 530.1 x 108.9 um (57,705 um2), of which the MIM capacitors take 20% (core layout
note). vdd_drv and vss_drv have their own straps and pins at the gain stage's end, and the
decoupling block sits at the other end. The core alone gives 81.1 dBohm at tt and 78.3 at
ff_cold on its own extracted bench (core_zt, at least 66).

![Layout of duftia_core](plots/layout.png)

## Missed and open

- harmonics_oscillating: the 2nd harmonic at res_drv is -4.5 to -8.8 dBc against at most
  -25. The common-gate input is cut off for part of every cycle. Three recorded attempts reach
  -8.4 dBc at best, and a class-AB input is the next step (harmonics note). It stands in
  signoff/pending.
- The drive pins' margin against coupling between bonds and against capacitance between vss
  and vss_drv is not shown (package note, record_bond_coupling).
- The phase-noise stretch rows are missed at every corner (best -66.0 dBc/Hz at 1 kHz and
  -140.1 dBc/Hz floor, ff_hot). They are an estimate and gate nothing.
- Trim codes lower the loop gain, the phase zero leaves 500 ppm for resonators of high Rm, and
  several devices leave saturation at code 11 and 1.62 V. Only the 530 ohm resonator at code 00
  is specified. These stand in signoff/pending.
- Against its peak the TIA's -3 dB bandwidth is 1.14 to 1.75 GHz, and the peaking is 6.5 to
  7.6 dB against an aim of 3 dB. The row takes the 10 MHz reference.
- The running frequency misses our 220 ppm target at the ss corners (-392 and -466 ppm). It
  holds the 500 ppm row with 34 ppm to spare at ss_hot.
- The extraction is capacitance only. Wiring resistance, and the resistance of the MOS
  decoupling's channels and of drain fingers that carry metal at one end only, is not simulated.
  The kit's MOS models are quasi-static. The bias and the buffer have no layout.
- The crossings record and the package margin against bond inductance and port capacitance are
  not run on this circuit.

## Plots

The plots are generated by `make plots`, which reruns the tia and model benches at tt, ss_hot
and ff_hot and the loop, oscillator, package_start and phase_noise benches at tt on the
extracted core, then draws them with duftia.plots. The plots here come from one `make plots`
on the circuit of commit 4ef7dc1, except the clock plot, whose package_start run at tt was
copied from the sign-off run at 4baabb4 (the same circuit) after the target stopped on that
bench's missed harmonics row (the Makefile no longer stops there). The layout plot is generated
by `make layout-plot`.
