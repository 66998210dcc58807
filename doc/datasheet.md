# Duftia datasheet

Duftia sustains a 441 MHz MEMS resonator connected between res_drv and res_sns, and squares
the drive-port sine into clk_out. The amplifier from the current into res_sns to the voltage
at res_drv is non-inverting, so the loop has positive feedback at series resonance. Every
figure here comes from the schematic (the core is not drawn yet), from `signoff sim` runs of
the named bench on signoff/duftia.toml.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| en | input | CMOS level. Low turns every branch off and holds clk_out low |
| trim1, trim0 | input | CMOS levels. Raise ibias by 50% and 25% for resonators of higher Rm. Figures are at 00 |
| res_sns | analog | Sense port, about 80 ohm at 441 MHz, sits at 0.27 V |
| res_drv | analog | Drive port, 120 ohm load, sits at 1.5 V |
| clk_out | output | Clock into a sky130_fd_sc_hd__inv_8 plus 50 fF |

## How it works

- duftia_bias is a constant-gm beta-multiplier with a res_high_po resistor and a start-up
  device. It sources 50 uA from ibias into the core's NMOS diode at typical.
- duftia_mirror turns ibias into nbias and pbias (each with a 16 MHz RC filter) and into vcg
  from a one-twentieth replica of the input device over a twenty-times sink.
- duftia_preamp: the common-gate input carries 0.63 mA over a 430 ohm sink. A 1:1 PMOS
  mirror and a 1:2 NMOS mirror pass twice the signal current into the TIA input. The NMOS
  mirror's output degeneration is bypassed by 6.5 pF, which doubles its gain above 300 MHz and
  gives up to 19 degrees of lead at 441 MHz.
- duftia_tia: a common-source device with a 1 kohm load and 3.3 kohm of Rf. Its PMOS source
  supplies the mirror's 1.26 mA at the TIA input and is set by a 200 kHz servo that holds
  tia_out near 1 V.
- duftia_gain: a common-source stage at 2.3 mA, set by a replica from nbias and AC coupled
  from tia_out, into 120 ohm. Its 180 ohm degeneration is bypassed by 6.7 pF, an RC lead.
- duftia_buffer: a 200 fF coupling capacitor into a self-biased first stage with a 300 kohm
  feedback resistor, then a tapered chain. The first two stages are gated by en.

## What changed for 1.8 V SKY130

The current pre-amplifier of the dissertation (Design and Phase-Noise Modeling of
Temperature-Compensated High Frequency MEMS-CMOS Reference Oscillators, section 3.6.5) uses a
current-mirror input with a local feedback loop in 0.18 um. With SKY130's thresholds at 1.62 V
that stack does not fit, so:

- the input is a plain common-gate device over a resistor, with its gate bypassed;
- a second mirror (NMOS) follows the PMOS mirror, which also sets the loop's sign;
- the plan's bleed was dropped, because it put the PMOS mirror's pole near 300 MHz;
- the NMOS mirror's degeneration is bypassed to buy back phase and bandwidth at the slow
  corners;
- the TIA's input source is servoed, because a fixed source left a corner-dependent part of
  the 1.26 mA mirror current in Rf;
- the gain stage runs at 2.3 mA into 120 ohm rather than 3.6 mA into 80 ohm, which keeps
  typical power near 11 mW.

## Results over corners

Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -10 C), ss_hot (1.62 V, 70 C), ff_cold (1.98 V,
-10 C), ff_hot (1.98 V, 70 C), with the kit's resistor and capacitor corners.

| Figure (bench) | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| loop_gain (loop) | 5.32 | 5.88 | 5.98 | 4.33 | 3.39 | at least 1.5 |
| f_offset_ppm (loop) | -123 | -359 | -381 | 87 | 3 | within 500 |
| zt_dbohm (tia) | 70.1 | 71.7 | 71.7 | 68.3 | 66.9 | at least 66 |
| bw_ghz (tia) | 1.47 | 1.25 | 1.20 | 1.96 | 1.71 | at least 1.2 |
| amp_phase_deg (tia) | -16.5 | -34.7 | -36.2 | 4.7 | -3.9 | near 0 |
| gain_ma (tia) | 2.31 | 1.55 | 1.96 | 2.78 | 3.56 | |
| pm_deg (tia_loop) | 96.7 | 87.4 | 96.8 | 95.7 | 116.5 | at least 45 |
| in_pa (noise) | 29.6 | 26.8 | 29.4 | 30.0 | 35.5 | at most 10 |
| iref_ua (bias_start) | 50.4 | 35.6 | 45.4 | 58.6 | 77.4 | |
| t_start_us (bias_start) | 0 | 0 | 0 | 0 | 0 | at most 2 |
| duty_pct (buffer) | 50.5 | 51.2 | 51.6 | 49.9 | 50.8 | 45 to 55 |
| rise_ps / fall_ps (buffer) | 71 / 65 | 92 / 75 | 92 / 85 | 59 / 52 | 64 / 60 | at most 150 |
| t_start_us (buffer) | 0 | 0.10 | 0.05 | 0 | 0 | at most 2 |
| headroom_min_mv (headroom) | 327 | 183 | 169 | 477 | 350 | at least 50 |
| pbias_v (headroom) | 0.50 | 0.31 | 0.36 | 0.63 | 0.64 | |
| loop_gain at trim 11, 800 ohm (loop_trim11) | | 5.40 | 4.53 | | | at least 1.5 |
| duty_pct (steady, working amplitude) | 53.8 | 51.6 | | | | 45 to 55 |

At typical, the oscillator bench grows by 64.3 times from cycle 30 to cycle 300 after a kick
of about 1 mV, and takes 11.0 mW. Over 30 mismatch samples at typical the loop gain spans 5.16
to 5.49 and the phase-zero offset -143 to -109 ppm, and ibias has a spread (sigma over mean) of
1.7%.

The buffer bench drives the buffer alone with a clean 0.2 Vpp sine. The steady bench runs the
whole oscillator at its working amplitude, where the amplifier limits the drive-port
waveform, and measures the clock there.

## Missed and open

- Input noise is about three times the limit at every corner. The noise note gives the three
  attempts and the floor analysis.
- The Verilog-A model, its agreement row, the phase-noise estimate and the drawn core do not
  exist yet. signoff/pending lists them.

## Plots

Made by `make plots` from runs at tt on the schematic.

![Transimpedance to tia_out and to res_drv](plots/transimpedance.png)

![Loop transmission near series resonance](plots/loop.png)

![Start-up from a 1 mV kick](plots/startup.png)
