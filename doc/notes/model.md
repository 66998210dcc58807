# Amplifier model

model/duftia_amp.va describes the sustaining amplifier from the current into res_sns to the voltage at res_drv, with a third pin at the TIA output (tia) so that its transimpedance can be read where the transistors' is. OpenVAF compiles it in `make model` to build/model/duftia_amp.osdi, and ngspice loads it with `pre_osdi`.

| Part | Equation | Parameters |
|---|---|---|
| Input | i(sns) = v(sns)/rin + cin dv(sns)/dt | rin, cin |
| Transimpedance | v(lin) = zt0 (1 + s/wzero) i_rin, then a real pole, a complex pair and a second real pole | zt0, fzero, fpole, fpair, qpair, fhigh |
| Limit | v(tia) = vlim tanh(v(real2)/vlim) | vlim |
| Gain stage | e = gain0 (1 + s/wzero_gain)/(1 + s/wpole_gain) v(tia) | gain0, fzero_gain, fpole_gain |
| Output | e behind rout, with cout at res_drv | rout, cout |

Each pole and the complex pair is an internal node with a ddt() term, so the model is continuous-time only.

## Fit

The model bench (`python3 -m duftia.model`, a command bench in signoff/duftia.toml) fits the model at each corner to the extracted core in the tia bench's circuit (bias cell, extracted core, buffer, 1 pF at both ports, no motional branch):

- AC with 1 A into res_sns gives rin and cin from the input admittance at 441 MHz, and the transimpedance v(tia_out) over the current in rin from 30 MHz to 3 GHz. AC with 1 A into res_drv gives rout and cout at 441 MHz once the 1 pF port is taken off.
- The transimpedance and the gain stage's gain are fitted by least squares on the log of the complex response (magnitude and phase together), with ten times the weight from 300 to 600 MHz. The sign of zt0 and gain0 comes from the measured low-frequency phase and is never a free parameter, so a fit can't flip the loop's sign.
- A transient drives res_sns with a 441 MHz sine stepped through 5, 30, 60, 120, 200 and 300 uA, 200 ns each. The fundamental of res_drv over the last 40 cycles of each step, over the small-signal gain, is the compression, and vlim is chosen so that the tanh's describing function matches it in the least-squares sense.

The bench then simulates the fitted model in the tia bench's circuit and in the loop bench's circuit (the same Tian break), runs the transistors' loop bench deck beside it, and prints both. zt_error_db is the untrimmed difference at 441 MHz. Nothing is stored between benches, so the fit runs again in every bench that needs it. One corner takes about 3 minutes on one thread, most of it the transient.

## Results

`signoff run signoff/duftia.toml` at commit 9c07e7f (with the buffer's duty servo), all five corners, extracted core, trim code 00:

| Corner | Zt transistors (dBohm) | Zt model (dBohm) | zt_error_db | Loop gain transistors / model | Phase zero transistors / model (ppm) |
|---|---|---|---|---|---|
| tt | 71.920 | 71.907 | 0.014 | 5.563 / 5.568 | -69 / -66 |
| ss_cold | 74.331 | 74.307 | 0.025 | 7.010 / 7.034 | -303 / -298 |
| ss_hot | 74.422 | 74.399 | 0.024 | 7.272 / 7.302 | -332 / -327 |
| ff_cold | 68.970 | 68.968 | 0.001 | 3.721 / 3.720 | 140 / 142 |
| ff_hot | 67.643 | 67.638 | 0.005 | 3.061 / 3.060 | 45 / 47 |

Before the duty servo (`signoff sim signoff/duftia.toml model`, one run of all five corners) the error was 0.013, 0.024, 0.024, 0.001 and 0.005 dB in the same order, and the loop gain at tt 5.597 against 5.602. The buffer is the only cell that changed between the two runs. The fitted cout rose by 28 to 37 fF at tt, ss_cold and ff_cold and by 1 to 2 fF at the hot corners, and the loop gain at tt moved by 0.6% and the phase zero by 5 ppm. We have not traced the part of the servo that does it.

Fitted parameters in the same run:

| Corner | rin (ohm) | cin (pF) | zt0 (ohm) | fzero (MHz) | fpole = fhigh (MHz) | fpair (MHz), qpair | vlim (V) | gain0 | fzero_gain, fpole_gain (MHz) | rout (ohm) | cout (pF) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 78.1 | 0.315 | -2187 | 212 | 777 | 1102, 0.99 | 0.120 | -0.412 | 164, 1204 | 116.5 | 0.408 |
| ss_cold | 93.8 | 0.321 | -2619 | 166 | 614 | 929, 1.06 | 0.097 | -0.406 | 132, 866 | 131.9 | 0.347 |
| ss_hot | 86.3 | 0.327 | -2591 | 162 | 620 | 865, 0.98 | 0.128 | -0.408 | 126, 909 | 137.1 | 0.358 |
| ff_cold | 62.5 | 0.298 | -1800 | 292 | 1033 | 1495, 1.01 | 0.115 | -0.435 | 213, 1909 | 98.9 | 0.402 |
| ff_hot | 64.3 | 0.325 | -1573 | 280 | 936 | 1406, 0.88 | 0.162 | -0.411 | 209, 1733 | 100.5 | 0.461 |

At every corner the fit settles on a double real pole (fpole equal to fhigh). The transimpedance fit leaves 0.5 to 1.1 dB and 2 to 8 degrees rms over 30 MHz to 3 GHz, worst at the ss corners above 2 GHz. The tanh leaves 0.65 to 0.85 dB rms against the measured compression, because the amplitude control limits with a sharper knee than a tanh (at tt the gain is 0.99 of its small-signal value at 29 uA and 0.58 at 58 uA).

With the Rf fault of that time (Rf drawn at a quarter of its length), one `signoff sim` run at ff_hot gave 59.63 dBohm for the model and 59.63 for the transistors (error 0.0014 dB), loop gain 1.18, so the model_zt row of our own fails as it must. That was the first input stage. With the boosted input the transimpedance is about 12 dB higher (77.6 dBohm at ff_hot), so Rf at a quarter of its length no longer falls below 66 dBohm, and the planted fault is now Rf at a tenth of its length (tests/faults/rf_tenth.patch, a slipped decimal point); one `signoff sim` of the tia bench at ff_hot with it gave 65.2 dBohm.

## What the model leaves out

- The amplitude control is a loop with its own time constant of about 100 ns. The model limits at once, with one symmetric tanh, so its start-up ends more abruptly than the transistors'.
- The tanh squares the wave at tia, and the gain stage's lead then lifts the harmonics at res_drv. The running swing is compared through its fundamental (see the sweep below), because the raw peak-to-peak of the model is larger than the transistors'.
- The phase that moves with amplitude (about -6 degrees at 220 uA and -19 degrees at 320 uA at tt, from the same stepped transient) is left out, so the model runs at its small-signal phase zero.
- The gain stage's one-sided clipping, the second harmonic at res_drv, and the reverse transfer from res_drv to the TIA (below 0.2% of the forward transimpedance).
- Noise and supply dependence. The model has no temperature of its own; each corner has its own fit.

## Sweep of Rm and trim code (long record)

`make model-record` runs `signoff sim records/model.toml model_sweep` at each corner in turn. At every trim code it fits the model to the extracted core as the model bench does, then runs the fitted model with the resonator at Rm of 300, 530, 700, 900, 1,100, 1,300 and 1,500 ohm (unloaded Q 1,100 at 530 ohm, the motional L and C unchanged): the loop bench's Tian break for the loop gain and phase zero, and a transient from a 1 mV kick, 20 ps step, for the running swing and the start-up time (from the kick to the first cycle whose swing reaches 90% of the settled swing). The run stops at 40 us. Swing is twice the fundamental over the last 50 cycles. Run on main at d47815a, 2026-12-22, about 5 minutes a corner with four runs at once; the full tables are written to build/records.

| Corner | Trim | ibias (uA) | Loop gain at 300 / 530 / 1,500 ohm | Phase zero at 530 / 1,500 ohm (ppm) | Drive port at 530 / 1,500 ohm (Vpp) | Start at 530 / 1,500 ohm (us) |
|---|---|---|---|---|---|---|
| tt | 00 | 50.4 | 8.34 / 5.60 / 2.35 | -62 / -222 | 0.262 / 0.271 | 0.85 / 1.12 |
| tt | 01 | 63.0 | 8.61 / 5.75 / 2.40 | -3 / -81 | 0.309 / 0.320 | 0.87 / 1.13 |
| tt | 10 | 75.5 | 8.61 / 5.73 / 2.37 | 40 / 24 | 0.360 / 0.371 | 0.93 / 1.19 |
| tt | 11 | 88.1 | 8.38 / 5.56 / 2.30 | 71 / 102 | 0.421 / 0.431 | 1.00 / 1.29 |
| ss_cold | 00 | 35.6 | 10.43 / 7.10 / 3.03 | -294 / -779 | 0.240 / 0.252 | 0.50 / 0.67 |
| ss_cold | 01 | 44.5 | 12.13 / 8.22 / 3.48 | -184 / -523 | 0.290 / 0.309 | 0.45 / 0.59 |
| ss_cold | 10 | 53.4 | 13.12 / 8.86 / 3.73 | -114 / -355 | 0.354 / 0.378 | 0.45 / 0.56 |
| ss_cold | 11 | 62.2 | 13.52 / 9.10 / 3.83 | -71 / -253 | 0.429 / 0.458 | 0.46 / 0.57 |
| ss_hot | 00 | 45.5 | 10.75 / 7.30 / 3.10 | -326 / -858 | 0.333 / 0.351 | 0.51 / 0.69 |
| ss_hot | 01 | 56.8 | 11.69 / 7.90 / 3.34 | -225 / -621 | 0.415 / 0.441 | 0.51 / 0.66 |
| ss_hot | 10 | 68.1 | 11.79 / 7.95 / 3.35 | -164 / -478 | 0.518 / 0.552 | 0.54 / 0.69 |
| ss_hot | 11 | 79.4 | 11.47 / 7.72 / 3.25 | -134 / -405 | 0.607 / 0.647 | 0.58 / 0.75 |
| ff_cold | 00 | 58.7 | 5.64 / 3.72 / 1.53 | 147 / 300 | 0.232 / 0.206 | 1.71 / 2.68 |
| ff_cold | 01 | 73.3 | 5.45 / 3.58 / 1.46 | 180 / 386 | 0.267 / 0.229 | 1.87 / 3.11 |
| ff_cold | 10 | 87.9 | 5.21 / 3.41 / 1.39 | 203 / 446 | 0.299 / 0.245 | 2.04 / 3.73 |
| ff_cold | 11 | 102.5 | 4.91 / 3.21 / 1.30 | 218 / 483 | 0.328 / 0.249 | 2.26 / 4.79 |
| ff_hot | 00 | 77.4 | 4.63 / 3.06 / 1.26 | 47 / 54 | 0.302 / 0.224 | 2.24 / 5.44 |
| ff_hot | 01 | 96.7 | 4.28 / 2.81 / 1.15 | 73 / 119 | 0.354 / 0.216 | 2.62 / 9.20 |
| ff_hot | 10 | 116.0 | 3.90 / 2.56 / 1.04 | 93 / 168 | 0.413 / 0.146 | 3.11 / 30.03 |
| ff_hot | 11 | 135.2 | 3.42 / 2.24 / 0.91 | 102 / 193 | none | none |

At 530 ohm and code 00 the model's swing is within 10% of the transistors' run_vpp on the steady bench (0.262 against 0.252 V at tt, 0.333 against 0.302 at ss_hot, 0.302 against 0.302 at ff_hot). Its raw peak-to-peak is 30 to 50% higher, for the reason given above.

What the record found, and which stands in signoff/pending:

- The trim codes raise the loop gain only at the ss corners. At tt they leave it within 3%, and at the ff corners they lower it: at ff_hot and 530 ohm from 3.06 at code 00 to 2.24 at code 11. At ff_hot and 1,500 ohm code 11 leaves 0.91, so that resonator does not start, while code 00 gives 1.26 and starts in 5.4 us. The fit shows the cause's place but not its mechanism: the TIA's low-frequency transimpedance falls from 1,573 to 1,198 ohm with code 11 at ff_hot, while the input and output resistances move by under 15%.
- At code 00 the phase zero leaves 500 ppm at the ss corners once Rm passes about 900 ohm (-779 ppm at ss_cold and -858 at ss_hot for 1,500 ohm), because the loaded Q falls with Rm and the same loop phase then moves the frequency further. Codes 10 and 11 bring it back within 500 ppm there. Only the 530 ohm resonator is specified.

## Inductive input

With the boosted input the model bench stopped at tt (schematic, by hand, on the circuit of commit 95e1601): the input at res_sns
read as -0.44 pF at 441 MHz, because the booster's gain falls with frequency and the input
resistance rises with it, which is an inductance. The model now reads a negative capacitance as
rin in series with lser (0.82 nH at tt, 43 ohm), and its transimpedance acts on that branch's
current. With lser = 0 it is the former model. zt_error_db is 0.013 to 0.041 dB over the
corners in the sign-off run at fe2e3d1.
