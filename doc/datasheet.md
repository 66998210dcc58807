# Duftia datasheet

Duftia is the sustaining circuit of a 441 MHz MEMS reference oscillator on SKY130 at 1.8 V.
It holds a series-resonant resonator, connected between res_drv and res_sns, in oscillation
and squares the drive-port sine into clk_out for a radio synthesizer. The amplifier from the
current into res_sns to the voltage at res_drv is a current pre-amplified feedback TIA
followed by a gain stage. It is non-inverting, so the loop has positive feedback at series
resonance. The pre-amplifier, TIA, gain stage and their bias mirror form duftia_core, which is
drawn and extracted. The bias (duftia_bias) and the clock buffer (duftia_buffer) are
schematics with estimated wire loads.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| en | input | CMOS level. Low turns every branch off and holds clk_out low |
| trim1, trim0 | input | CMOS levels. Raise ibias by 50% and 25% for resonators of higher Rm |
| res_sns | analog | Sense port, about 63 to 94 ohm and 0.30 to 0.33 pF at 441 MHz, sits at 0.28 V |
| res_drv | analog | Drive port, about 99 to 137 ohm and 0.35 to 0.46 pF at 441 MHz, sits at 1.52 V, 0.23 to 0.30 Vpp when running |
| clk_out | output | Clock into a sky130_fd_sc_hd__inv_8 plus 50 fF |

The port impedances are the model bench's fit to the extracted core over the five corners, the
DC levels the oscillator bench's operating point at tt, and the swing the steady bench's, all
from the run that the results below come from.

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.62 to 1.98 V, 1.8 V typical |
| Temperature | -10 to 70 C |
| Resonator | series Rm 530 ohm, unloaded Q 1,100 at 441 MHz, 1 pF from each port to ground |
| Clock load | sky130_fd_sc_hd__inv_8 input plus 50 fF |
| Supply power | at most 14 mW at typical (1.8 V, 27 C) |

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -10 C), ss_hot (1.62 V, 70 C), ff_cold
(1.98 V, -10 C) and ff_hot (1.98 V, 70 C), each with the kit's matching resistor and capacitor
corner.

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
  which raises its gain near 441 MHz and gives lead there.
- duftia_tia: a common-source device with a 1 kohm load and 3.1 kohm of Rf. Its PMOS sources
  supply the NMOS mirror's current at the TIA input. Three quarters come from pbias, and a
  200 kHz servo that senses tia_out sets the rest. An amplitude control shunts Rf once the
  swing at tia_out passes its threshold, so that the loop gain settles at one with every
  stage near its small-signal phase.
- duftia_gain: a common-source stage at 1.1 mA, set by a one-tenth replica from nbias
  and AC coupled from tia_out, into 120 ohm. Its 600 ohm degeneration is bypassed by 1.6 pF
  from 166 MHz, an RC lead that peaks near 441 MHz. Its gain (load over degeneration) sets
  the drive-port amplitude for a given swing at tia_out, where the amplitude control acts.
- duftia_buffer: a 200 fF coupling capacitor into a self-biased first stage with a 300 kohm
  feedback resistor, then a tapered chain of inverters. A hold copy of the second stage gives
  the chain hysteresis, so that with no signal clk_out rests at a rail. The first two stages
  take a filtered supply and are gated by en, and the cell's 4 pF decoupling capacitor is
  damped by 25 ohm in series. A duty servo compares the averages of clk_out and its
  complement and steers up to its tail current (0.6 to 1.5 uA over the corners, buffer
  note) into or out of the gate node, which moves the slicing point. Its tail current is
  drawn only by a small switched capacitor clocked by the chain, so with no signal the servo
  has no authority and cannot flip the hold copy.

## Power-down and trim

With en low every branch is off and clk_out is held low. Enable bench, in the run that the
results below come from:

| Figure (enable bench, E) | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| Supply current, en high, code 00 (mA) | 6.00 | 3.98 | 4.96 | 7.59 | 9.40 |  |
| Supply current, en low (uA) | 0.94 | 0.17 | 0.39 | 5.05 | 10.96 | at most 20 (own row) |
| clk_out, en low (mV) | 0.0004 | 0.000001 | 0.0005 | 0.0008 | 0.055 | at most 100 (own row) |

The off current flows mostly through the TIA's header at the ff corners (core note).

The trim pins raise ibias, and with it every stage's current, for resonators of higher Rm:

| trim1 trim0 | ibias step | Measured step, tt to ff_hot (enable bench, E) |
|---|---|---|
| 0 0 | none | |
| 0 1 | +25% | 24.8 to 24.9% (own row, 22.5 to 27.5%) |
| 1 0 | +50% | 49.7 to 49.9% (own row, 45 to 55%) |
| 1 1 | +75% | 74.6 to 74.8% |

At code 11 with an 800 ohm resonator the loop gain is 6.51 at ss_cold and 5.57 at ss_hot
(loop bench, E, own row loop_gain_trim11, at least 1.5).

Trim does not raise the loop gain. On transistors with the boosted input it lowers it by 5 to
14% from code 00 to code 11 (loop bench by hand, schematic core, trim note), because every
gain of the amplifier is set by a ratio and a larger ibias only loads the stages harder. This
is open (signoff/pending, record_trim_ff). Code 00 is the setting for the specified 530 ohm
resonator.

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
- that control's switch works near ground through coupling capacitors. At 1.62 V a MOS
  resistor across Rf at the TIA's 0.8 V gets too little gate drive, which is the reference's
  way of tuning a feedback TIA's gain (the dissertation cited above, section 2.5).

## Results

From `signoff run signoff/duftia.toml` at commit fe2e3d1, 2026-12-22, with the boosted input
(ngspice 45, extracted core with capacitance only, bias and buffer from their schematics; M is
the Verilog-A model, E the extracted core):

| Row (source) | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| loop_gain (E) | 6.73 | 9.17 | 9.96 | 4.00 | 3.79 | at least 1.5 |
| phase_zero_ppm (E) | +43 | -151 | -153 | +218 | +145 | within 500 |
| running_ppm (E, steady, 5 ps) | -121 | -348 | -423 | +92 | +49 | within 500 (own row) |
| res_drv amplitude (E, steady, Vpp) | 0.115 | 0.116 | 0.146 | 0.092 | 0.125 | none |
| tia_zt (E, dBohm) | 81.1 | 83.1 | 83.6 | 78.0 | 77.6 | at least 66 |
| tia_bandwidth (E, GHz, against 10 MHz) | 1.94 | 1.64 | 1.62 | 2.48 | 2.21 | at least 1.2 |
| tia_phase_margin (E, deg) | 74.7 | 70.7 | 72.1 | 77.9 | 83.3 | at least 45 |
| boost_loop_margin (E, deg) | 63.3 | 63.7 | 63.3 | 63.1 | 63.8 | at least 45 (own row) |
| input_noise (E, pA/rtHz) | 7.46 | 6.81 | 7.80 | 7.53 | 8.85 | at most 10 |
| model_agreement (M against E, dB) | 0.013 | 0.039 | 0.041 | 0.027 | 0.014 | at most 1 |
| phase_noise_1khz (estimate from E, dBc/Hz) | -67.6 | -68.1 | -69.9 | -64.0 | -66.6 | at most -85 (stretch) |
| phase_noise_floor (estimate from E, dBc/Hz) | -141.4 | -142.2 | -143.0 | -139.6 | -140.9 | at most -150 (stretch) |
| buffer_quiet (E, % of vdd) | 102 | 0.02 | 102 | 101 | 101 | at most 10 (own row), missed |

startup_growth is 10.5 and supply_power 10.26 mW at tt (oscillator bench), and the steady
bench's power is 10.31 mW there. The README lists every other row of the same run. The
sections below still give the first input stage's detailed figures from the run at commit
9c07e7f where they name it; they are kept as the record of that circuit.

### First input stage (commit 9c07e7f)


From `signoff run signoff/duftia.toml` at commit 9c07e7f, 2026-12-22 (ngspice 45, Magic
extraction with capacitance only). Each figure is the one that run printed, rounded.

Source: E is the extracted core with the bias and the buffer from their schematics, M is the
Verilog-A model fitted at the same corner, and B is the buffer bench, which holds the buffer
alone on its schematic. The worst corner is the one nearest the limit.

| Row (bench) | Source | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit | Status |
|---|---|---|---|---|---|---|---|---|
| loop_gain (loop) | E | 5.56 | 7.01 | 7.27 | 3.72 | 3.06 | at least 1.5 | met |
| phase_zero_ppm (loop) | E | -69 | -303 | -332 | 140 | 45 | within ±500 | met |
| tia_zt, 441 MHz (tia, dBohm) | E | 71.9 | 74.3 | 74.4 | 69.0 | 67.6 | at least 66 | met |
| tia_bandwidth, against 10 MHz (tia, GHz) | E | 1.51 | 1.30 | 1.25 | 2.01 | 1.74 | at least 1.2 | met |
| tia_phase_margin (tia_loop, deg) | E | 77.7 | 71.3 | 75.9 | 79.2 | 94.2 | at least 45 | met |
| input_noise, 441 MHz (noise, pA/rtHz) | E | 25.8 | 23.2 | 25.8 | 26.3 | 31.4 | at most 10 | missed |
| startup_growth, cycle 30 to 300 (oscillator) | E | 33.3 | | | | | at least 1.1, tt | met |
| supply_power (oscillator, mW) | E | 10.96 | | | | | at most 14, tt | met |
| bias_start (bias_start, us) | E | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | at most 2 | met |
| buffer_duty (buffer, %) | B | 50.2 | 50.0 | 50.5 | 50.0 | 50.3 | 45 to 55 | met |
| buffer_rise / buffer_fall (buffer, ps) | B | 82 / 75 | 108 / 88 | 107 / 101 | 67 / 59 | 71 / 68 | at most 150 | met |
| buffer_start (buffer, us) | B | 0.00 | 0.22 | 0.01 | 0.00 | 0.00 | at most 2 | met |
| loop_gain_mismatch, 30 samples (loop) | E | 5.34 to 5.71 | | | | | at least 1.5, tt | met |
| bias_mismatch, 30 samples (bias_start, sigma over mean) | E | 1.7% | | | | | at most 5%, tt | met |
| model_agreement, 441 MHz (model, dB) | M against E | 0.014 | 0.025 | 0.024 | 0.001 | 0.005 | at most 1 | met |
| phase_noise_1khz (phase_noise, dBc/Hz) | estimate, E | -56.4 | -54.7 | -58.1 | -53.9 | -57.4 | at most -85, stretch | missed, printed only |
| phase_noise_floor (phase_noise, dBc/Hz) | estimate, E | -139.1 | -139.4 | -140.7 | -138.2 | -139.0 | at most -150, stretch | missed, printed only |

Rows of our own configuration, same run:

| Row (bench) | Source | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit | Status |
|---|---|---|---|---|---|---|---|---|
| buffer_duty_oscillating (steady, %) | E | 49.7 | 50.1 | 50.3 | 49.1 | 50.0 | 45 to 55 | met |
| running_ppm (steady) | E | -144 | -376 | -393 | 62 | 15 | within ±500 | met |
| supply_power_oscillating (steady, mW) | E | 11.06 | | | | | at most 14, tt | met |
| loop_gain_trim11, 800 ohm (loop) | E | | 6.51 | 5.57 | | | at least 1.5 | met |
| tia_servo_overshoot (tia_servo, %) | E | 0 | 0 | 0 | 0.00003 | 0.002 | at most 20 | met |
| trim0_step / trim1_step (enable, %) | E | 24.9 / 49.9 | 24.9 / 49.9 | 24.9 / 49.8 | 24.8 / 49.7 | 24.9 / 49.8 | 22.5 to 27.5 / 45 to 55 | met |
| enable_off_current (enable, uA) | E | 0.94 | 0.17 | 0.39 | 5.05 | 10.96 | at most 20 | met |
| enable_clock_low (enable, mV) | E | 0.0004 | 0.000001 | 0.0005 | 0.0008 | 0.055 | at most 100 | met |
| model_zt, 441 MHz (model, dBohm) | M | 71.9 | 74.3 | 74.4 | 69.0 | 67.6 | at least 66 | met |
| buffer_quiet (quiet, % of vdd) | E | 0.0003 | 0.002 | 0.002 | 0.0001 | 0.003 | at most 10 | met |

Over the 30 mismatch samples at tt the phase zero spans -94 to -49 ppm and ibias 48.8 to
51.8 uA, and every sample's bias started at once.

The buffer bench drives the buffer alone with a clean 0.2 Vpp sine. The steady bench runs the
whole oscillator at its working amplitude and measures the clock there, which is what a user
gets:

| Figure (steady, E) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| res_drv swing (Vpp) | 0.251 | 0.235 | 0.303 | 0.230 | 0.302 |
| Duty (%) | 49.7 | 50.1 | 50.3 | 49.1 | 50.0 |
| Rise / fall (ps) | 81 / 74 | 107 / 87 | 107 / 100 | 66 / 58 | 70 / 66 |
| Supply power (mW) | 11.06 | 6.70 | 8.30 | 15.24 | 18.84 |

The running frequency is measured over the last 100 cycles of the run against series
resonance, uncorrected for the trapezoidal step error of 16 ppm. The run of 9c07e7f lasted 2.4 us
from a fixed kick. The bench now sizes its kick and runs 1.6 us, which moved running_ppm by 1 to 4
ppm towards its settled value (running note). Supply power is
specified at tt only, and at the ff corners it reaches 15 to 19 mW.

input_noise is missed and stands in signoff/pending. The phase-noise rows are stretch rows,
printed only.

### TIA response

tia_bandwidth takes its -3 dB point against the transimpedance at 10 MHz, the textbook
reference, and that is the figure the row judges. The bypassed NMOS mirror makes the response
peak before it falls, so against the peak the -3 dB point is lower, and the plain figure is
printed beside it. Same run:

| Figure (tia, E) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| zt_dbohm, 441 MHz (dBohm) | 71.9 | 74.3 | 74.4 | 69.0 | 67.6 |
| bw_ghz against the 10 MHz value (the row's figure) | 1.51 | 1.30 | 1.25 | 2.01 | 1.74 |
| peaking_db above the 10 MHz value | 6.1 | 6.5 | 6.5 | 5.9 | 4.9 |
| bw_peak_ghz, -3 dB against the peak (plain figure) | 1.08 | 0.92 | 0.88 | 1.44 | 1.28 |
| preamp_gain_10m, current gain at 10 MHz | 0.92 | 0.96 | 0.95 | 0.87 | 0.83 |
| preamp_gain_441m, current gain at 441 MHz | 1.69 | 1.92 | 1.97 | 1.39 | 1.34 |
| amp_phase_deg, res_drv over the input at 441 MHz | -11.7 | -31.1 | -33.4 | 9.8 | 0.3 |

Against its peak the bandwidth is below 1.2 GHz at tt and at the ss corners. The
pre-amplifier passes about 0.9 of the input current at low frequency, not the nominal 2, and
1.3 to 2.0 of it at 441 MHz, where the mirror's bypass lifts it.

![Transimpedance against frequency at three corners, extracted core and model](plots/transimpedance.png)

### Loop

The loop bench breaks the loop at res_drv with Tian's method and keeps both ports loaded with
the resonator model. The loop gain is taken at the phase zero, which lies within ±500 ppm of
series resonance.

![Loop gain and phase around series resonance, tt, extracted core](plots/loop.png)

### Start-up and clock

At typical the oscillator bench grows from a 1 mV kick over 300 cycles. The steady bench sizes
its kick from a short coarse run, then runs the whole oscillator for 1.6 us and measures the clock
and the running frequency over its last 100 cycles, where the amplitude control has settled. The
clock plot below is from the earlier 2.4 us run.

![Start-up envelope from a kick, tt, extracted core](plots/startup.png)

![Clock and drive port at working amplitude, tt, extracted core](plots/clock.png)

From the supply ramp alone, with no kick, the whole oscillator reaches a steady clock (45 to
55% duty, period within 1% of series resonance, for every later cycle) at these times after vdd
passes 90% (records/start.toml at commit 9c07e7f, extracted core; start note):

| Corner | Clock from vdd at 90% (us) | Duty, last 50 cycles (%) | res_drv at the end (Vpp) |
|---|---|---|---|
| tt | 1.79 | 49.7 | 0.256 |
| ss_cold | 1.77 | 50.1 | 0.240 |
| ff_hot | 3.28 | 50.0 | 0.292 |

### No signal

With en high and no motional branch, on a supply fed through 1 nH and 0.5 ohm in each rail,
clk_out rests at a rail at every corner (quiet bench, row buffer_quiet, clk_quiet_pct at most
10% of vdd). In the run above the largest distance of clk_out from its rail was 0.003% of vdd
(ff_hot), with no crossing of vdd/2 in the 1.2 us window.

## Model

model/duftia_amp.va is the sustaining amplifier from res_sns current to res_drv voltage: the
input resistance and capacitance at res_sns, the transimpedance with a zero, a real pole, a
complex pair and a second real pole, tanh limiting fitted to a stepped large-signal sweep, the
gain stage with its lead, and the output resistance and capacitance at res_drv. The model bench
fits it to the extracted core at each corner and compares it in the tia bench's circuit, and
in the loop bench's. Same run:

| Figure (model bench) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Zt at 441 MHz, transistors (E, dBohm) | 71.92 | 74.33 | 74.42 | 68.97 | 67.64 |
| Zt at 441 MHz, model (M, dBohm) | 71.91 | 74.31 | 74.40 | 68.97 | 67.64 |
| zt_error_db, untrimmed | 0.014 | 0.025 | 0.024 | 0.001 | 0.005 |
| Loop gain, transistors / model | 5.56 / 5.57 | 7.01 / 7.03 | 7.27 / 7.30 | 3.72 / 3.72 | 3.06 / 3.06 |
| Phase-zero offset, transistors / model (ppm) | -69 / -66 | -303 / -298 | -332 / -327 | 140 / 142 | 45 / 47 |
| Fit residual of Zt, 30 MHz to 3 GHz (dB rms) | 0.85 | 1.13 | 1.12 | 0.53 | 0.57 |
| Fit residual of the tanh against the compression (dB rms) | 0.74 | 0.67 | 0.85 | 0.67 | 0.65 |

The error at 441 MHz is small because the fit weights 300 to 600 MHz ten times. Over the
whole 30 MHz to 3 GHz the residual is about 1 dB at the ss corners, worst above 2 GHz, which
the transimpedance plot shows. The fitted parameters are in the model note. With Rf drawn at a
quarter of its length (planted fault rf_quarter_model) the same run's fault check fitted the
model to the faulty core, and its transimpedance fell to 59.6 to 65.7 dBohm over the corners,
so model_zt failed. The transistors' tia_zt fell to 59.6 to 65.7 dBohm in the twin fault
rf_quarter.

The model leaves out the amplitude control's own time constant (about 100 ns; the model limits
at once with a symmetric tanh), the phase that moves with amplitude, the gain stage's one-sided
clipping and the second harmonic at res_drv, the reverse transfer from res_drv to the TIA,
noise and supply dependence. Each corner has its own fit, and the model has no temperature of
its own.

## Phase-noise estimate

ngspice has no periodic noise analysis, so the phase noise is an estimate: a Leeson-type LTI
model of the series-resonant loop (the dissertation cited above, sections 6.4.1 to 6.4.3) from
the .noise result at 441 MHz and its flicker corner, the port resistances and capacitances, the
loaded Q and the running amplitude from the steady bench's circuit. Same run:

| Figure (phase_noise, estimate from E) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| l_1khz_dbc (dBc/Hz) | -56.4 | -54.7 | -58.1 | -53.9 | -57.4 |
| floor_dbc (dBc/Hz) | -139.1 | -139.4 | -140.7 | -138.2 | -139.0 |
| First-order figure at 1 kHz (dBc/Hz) | -56.2 | -55.6 | -59.2 | -53.9 | -57.2 |
| Flicker corner (MHz) | 2.55 | 2.90 | 1.74 | 3.95 | 2.20 |
| Loaded Q, with C0 / first order | 800 / 805 | 594 / 772 | 570 / 774 | 838 / 843 | 861 / 839 |
| Noise factor (dB) | 13.5 | 13.1 | 12.9 | 14.2 | 14.6 |
| Carrier power (dBm) | -24.3 | -24.9 | -22.7 | -25.0 | -22.7 |

Both stretch rows are missed. The floor is set by the noise (the input-noise row is missed by
2.5 to 3 times) against the small carrier that the amplitude control holds, and the close-in
figure by a flicker corner of 1.7 to 4.0 MHz that comes mostly through the bias mirror.

![Phase-noise estimate at tt](plots/phase_noise.png)

## Layout

duftia_core is drawn by a gdstk script from devices that the kit's Magic generators draw. It
is DRC clean and matches its schematic in LVS, and the planted layout fault is caught
(`signoff run signoff/duftia_core.toml` at the circuit of commit 9c07e7f, SIGNOFF PASS). It
occupies 418.5 x 108.4 um (45,346 um2), of which the MIM capacitors take 30% (core layout
note). The core alone gives 71.9 dBohm at tt and 68.5 at ff_hot on its own extracted bench
(core_zt, at least 66).

![Layout of duftia_core](plots/layout.png)

## Missed and open

- input_noise: 25.8 pA/rtHz at tt and 23.2 at best (ss_cold) against at most 10, extracted
  core. The pre-amplifier's mirrors carry the whole input current to hold the bandwidth, and
  their noise sets the figure. Three recorded attempts are in the noise note, and the input
  stage is to be redesigned. It stands in signoff/pending.
- The phase-noise stretch rows are missed at every corner (best -58.1 dBc/Hz at 1 kHz and
  -140.7 dBc/Hz floor, ss_hot). They are an estimate and gate nothing.
- The model sweep record (model, d47815a) finds that trim codes lower the loop gain at the ff
  corners (0.91 at ff_hot with a 1,500 ohm resonator at code 11), and that at code 00 the
  phase zero leaves 500 ppm at the ss corners for Rm above about 900 ohm. Only the 530 ohm resonator is
  specified. Both findings stand in signoff/pending.
- Against its peak the TIA's -3 dB bandwidth is 0.88 to 1.44 GHz (see above). The row takes
  the 10 MHz reference.
- The running frequency misses our 220 ppm target at the ss corners (-376 and -393 ppm). It
  holds the 500 ppm row.
- The extraction is capacitance only. Wiring resistance, and the resistance of drain fingers
  that carry metal at one end only, is not simulated. The bias and the buffer have no layout.
- Duty under mismatch, with the servo's pair and mirror offsets, has not been run.

## Plots

The plots are generated by `make plots`, which reruns the tia and model benches at tt, ss_hot
and ff_hot and the loop, oscillator, steady and phase_noise benches at tt on the extracted core,
then draws them with duftia.plots. These were made by one `make plots` on the circuit of commit
7008023, with the boosted input (later commits change documents and plots only). The
transimpedance plot's model curves are the fitted model's AC response in the model bench. The
layout plot is generated by `make layout-plot`.
