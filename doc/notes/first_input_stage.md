# The first input stage

Duftia's first circuit had a plain common-gate input with its gate bypassed, and missed the
noise row by a factor of three. The boosted input replaced it. The figures below are that
circuit's, from `signoff run signoff/duftia.toml` at commit 9c07e7f (2026-12-22, ngspice 45,
extracted core with capacitance only, bias and buffer from their schematics), moved here from
the datasheet unchanged as the record of that circuit. The plots that the datasheet showed then
are not kept.

## Results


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

## TIA response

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

## Start from a supply ramp

From the supply ramp alone, with no kick, the whole oscillator reaches a steady clock (45 to
55% duty, period within 1% of series resonance, for every later cycle) at these times after vdd
passes 90% (records/start.toml at commit 9c07e7f, extracted core; start note):

| Corner | Clock from vdd at 90% (us) | Duty, last 50 cycles (%) | res_drv at the end (Vpp) |
|---|---|---|---|
| tt | 1.79 | 49.7 | 0.256 |
| ss_cold | 1.77 | 50.1 | 0.240 |
| ff_hot | 3.28 | 50.0 | 0.292 |
