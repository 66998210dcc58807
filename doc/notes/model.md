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

`signoff sim signoff/duftia.toml model`, all five corners, extracted core, trim code 00:

| Corner | Zt transistors (dBohm) | Zt model (dBohm) | zt_error_db | Loop gain transistors / model | Phase zero transistors / model (ppm) |
|---|---|---|---|---|---|
| tt | 71.922 | 71.909 | 0.013 | 5.597 / 5.602 | -64 / -62 |
| ss_cold | 74.334 | 74.309 | 0.024 | 7.081 / 7.102 | -298 / -294 |
| ss_hot | 74.422 | 74.399 | 0.024 | 7.274 / 7.303 | -332 / -326 |
| ff_cold | 68.971 | 68.969 | 0.001 | 3.725 / 3.724 | 145 / 147 |
| ff_hot | 67.643 | 67.638 | 0.005 | 3.061 / 3.060 | 45 / 47 |

Fitted parameters in the same run:

| Corner | rin (ohm) | cin (pF) | zt0 (ohm) | fzero (MHz) | fpole = fhigh (MHz) | fpair (MHz), qpair | vlim (V) | gain0 | fzero_gain, fpole_gain (MHz) | rout (ohm) | cout (pF) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 78.1 | 0.315 | -2187 | 212 | 778 | 1101, 0.99 | 0.119 | -0.410 | 163, 1192 | 116.8 | 0.374 |
| ss_cold | 93.8 | 0.321 | -2619 | 166 | 615 | 928, 1.06 | 0.096 | -0.404 | 130, 858 | 132.5 | 0.319 |
| ss_hot | 86.3 | 0.328 | -2591 | 162 | 620 | 865, 0.98 | 0.128 | -0.408 | 126, 910 | 137.0 | 0.357 |
| ff_cold | 62.5 | 0.298 | -1801 | 292 | 1035 | 1492, 1.01 | 0.115 | -0.434 | 212, 1892 | 98.9 | 0.365 |
| ff_hot | 64.3 | 0.325 | -1573 | 280 | 936 | 1406, 0.88 | 0.163 | -0.411 | 209, 1733 | 100.5 | 0.459 |

At every corner the fit settles on a double real pole (fpole equal to fhigh). The transimpedance fit leaves 0.5 to 1.1 dB and 2 to 8 degrees rms over 30 MHz to 3 GHz, worst at the ss corners above 2 GHz. The tanh leaves 0.65 to 0.85 dB rms against the measured compression, because the amplitude control limits with a sharper knee than a tanh (at tt the gain is 0.99 of its small-signal value at 29 uA and 0.58 at 58 uA).

With the Rf fault (tests/faults/rf_quarter.patch, Rf drawn at a quarter of its length), one `signoff sim` run at ff_hot gave 59.63 dBohm for the model and 59.63 for the transistors (error 0.0014 dB), loop gain 1.18, so the model_zt row of our own fails as it must.

## What the model leaves out

- The amplitude control is a loop with its own time constant of about 100 ns. The model limits at once, with one symmetric tanh, so its start-up ends more abruptly than the transistors'.
- The tanh squares the wave at tia, and the gain stage's lead then lifts the harmonics at res_drv. The running swing is compared through its fundamental (see the sweep below), because the raw peak-to-peak of the model is larger than the transistors'.
- The phase that moves with amplitude (about -6 degrees at 220 uA and -19 degrees at 320 uA at tt, from the same stepped transient) is left out, so the model runs at its small-signal phase zero.
- The gain stage's one-sided clipping, the second harmonic at res_drv, and the reverse transfer from res_drv to the TIA (below 0.2% of the forward transimpedance).
- Noise and supply dependence. The model has no temperature of its own; each corner has its own fit.
