# Duftia datasheet

Duftia sustains a 441 MHz MEMS resonator connected between res_drv and res_sns, and squares
the drive-port sine into clk_out. The amplifier from the current into res_sns to the voltage
at res_drv is non-inverting, so the loop has positive feedback at series resonance. Every
figure here comes from the schematic (the core is drawn, but signoff/duftia.toml still
simulates its schematic), from `signoff sim` runs of the named bench on signoff/duftia.toml.
They were taken while the core's cells still carried their wire loads.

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
  mirror's output degeneration is bypassed by 8.7 pF, which doubles its gain above 220 MHz and
  gives up to 19 degrees of lead at 441 MHz.
- duftia_tia: a common-source device with a 1 kohm load and 3.3 kohm of Rf. Its PMOS sources
  supply the mirror's 1.26 mA at the TIA input. Three quarters come from pbias, and a 200 kHz
  servo that senses tia_out sets the rest, which holds tia_out between 0.8 and 1.05 V.
- duftia_gain: a common-source stage at 2.3 mA, set by a replica from nbias and AC coupled
  from tia_out, into 120 ohm. Its 180 ohm degeneration is bypassed by 6.7 pF, an RC lead.
- duftia_buffer: a 200 fF coupling capacitor into a self-biased first stage with a 300 kohm
  feedback resistor, then a tapered chain. The first two stages are gated by en.

## Netlist conventions

Every MOS device carries its junction areas, from 0.29 um of diffusion beside each finger with
the inner diffusions shared: ad = as = 0.29 (w/nf) (floor(nf/2) + 1) and pd = ps = 2
(floor(nf/2) + 1) (w/nf + 0.29). Every net inside the bias and buffer cells has an estimated
wire load, a capacitor marked "wire load". The core's cells have none, since their wiring
comes from the extracted layout. res_high_po values follow (320 (l + 0.25) + 333)/w ohm with w
and l in um, which the kit's model gives within a few percent. In the core, long resistors
are written as the straight segments in series that the layout draws, and MIM capacitors
above 30 um as equal units.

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
- part of the TIA's input source is servoed, because a fixed source left a corner-dependent
  part of the 1.26 mA mirror current in Rf;
- the gain stage runs at 2.3 mA into 120 ohm rather than 3.6 mA into 80 ohm, which keeps
  typical power near 11 mW.

## Results over corners

Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -10 C), ss_hot (1.62 V, 70 C), ff_cold (1.98 V,
-10 C), ff_hot (1.98 V, 70 C), with the kit's resistor and capacitor corners.

| Figure (bench) | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| loop_gain (loop) | 6.16 | 6.64 | 6.87 | 5.08 | 4.02 | at least 1.5 |
| f_offset_ppm (loop) | -149 | -390 | -415 | 76 | -13 | within 500 |
| zt_dbohm (tia) | 71.5 | 73.0 | 73.2 | 69.7 | 68.4 | at least 66 |
| bw_ghz (tia) | 1.52 | 1.31 | 1.26 | 2.00 | 1.74 | at least 1.2 |
| amp_phase_deg (tia) | -18.8 | -36.6 | -38.2 | 3.6 | -5.4 | near 0 |
| gain_ma (tia) | 2.31 | 1.55 | 1.96 | 2.78 | 3.56 | |
| pm_deg (tia_loop) | 89.3 | 80.8 | 87.5 | 89.2 | 105.8 | at least 45 |
| in_pa (noise) | 28.6 | 26.1 | 28.6 | 28.7 | 33.8 | at most 10 |
| iref_ua (bias_start) | 50.4 | 35.6 | 45.4 | 58.6 | 77.4 | |
| t_start_us (bias_start) | 0 | 0 | 0 | 0 | 0 | at most 2 |
| duty_pct (buffer) | 50.5 | 51.2 | 51.6 | 50.0 | 50.8 | 45 to 55 |
| rise_ps / fall_ps (buffer) | 73 / 67 | 96 / 78 | 95 / 89 | 61 / 54 | 65 / 61 | at most 150 |
| t_start_us (buffer) | 0 | 0.10 | 0.05 | 0 | 0 | at most 2 |
| buffer_ma (buffer) | 0.18 | 0.11 | 0.13 | 0.29 | 0.35 | |
| on_ma (enable) | 6.05 | 3.96 | 4.99 | 7.63 | 9.56 | |
| off_ua (enable) | 0.9 | 0.2 | 0.4 | 5.0 | 10.9 | at most 20 |
| trim0_pct / trim1_pct (enable) | 24.9 / 49.9 | 24.9 / 49.9 | 24.9 / 49.8 | 25.0 / 49.9 | 24.9 / 49.8 | 22.5 to 27.5 / 45 to 55 |
| headroom_min_mv (headroom) | 327 | 183 | 169 | 476 | 357 | at least 50 |
| pbias_v (headroom) | 0.50 | 0.31 | 0.36 | 0.63 | 0.64 | |
| loop_gain at trim 11, 800 ohm (loop_trim11) | | 6.68 | 5.99 | | | at least 1.5 |
| duty_pct (steady, working amplitude) | 51.5 | 50.8 | 52.7 | 51.0 | 52.8 | 45 to 55 |
| rise_ps / fall_ps (steady) | 72 / 66 | 95 / 77 | 94 / 88 | 60 / 53 | 64 / 60 | |
| amp_vpp at res_drv (steady) | 0.94 | 0.82 | 0.81 | 1.10 | 1.06 | |
| power_mw (steady) | 12.9 | 8.2 | 9.4 | 17.8 | 20.4 | at most 14 at tt |

At typical, the oscillator bench grows by 72.8 times from cycle 30 to cycle 300 after a kick
of about 1 mV, and takes 11.8 mW. Over 30 mismatch samples at typical the loop gain spans 5.98
to 6.41 and the phase-zero offset -176 to -126 ppm, and ibias has a spread (sigma over mean) of
1.7%.

bw_ghz is the frequency where the transimpedance falls 3 dB below its value at 10 MHz. The
bypassed mirror makes the response peak by about 3.1 dB near 550 MHz at tt, so measured from
the peak the -3 dB point would be 1.17 GHz there (tia bench, tt, schematic).

The buffer bench drives the buffer alone with a clean 0.2 Vpp sine. The steady bench runs the
whole oscillator at its working amplitude, where the gain stage clips the top of the
drive-port waveform at vdd, and measures the clock there. The working amplitude is 0.81 to
1.10 Vpp, twice the plan's 0.4 Vpp, so the supply power at working amplitude (12.9 mW at tt)
is higher than in the oscillator bench's small-signal start (11.8 mW). At the fast corners
it reaches 20.4 mW, where the specification sets no limit.

## Missed and open

- Input noise is about three times the limit at every corner. The noise note gives the three
  attempts and the floor analysis.
- The Verilog-A model, its agreement row, the phase-noise estimate and the drawn core do not
  exist yet. signoff/pending lists them.
- With en low, 0.9 uA flows at tt and 10.9 uA at ff_hot, mostly through the TIA's header
  (core note).
- With no signal on res_drv the clock buffer chatters near 1 GHz (buffer note).
- The TIA response peaks by about 3 dB before it falls (see above).

## Plots

Made by `make plots` from runs at tt on the schematic.

![Transimpedance to tia_out and to res_drv](plots/transimpedance.png)

![Loop transmission near series resonance](plots/loop.png)

![Start-up from a 1 mV kick](plots/startup.png)
