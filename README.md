# Duftia

Duftia is the sustaining circuit of a 441 MHz MEMS reference oscillator on SKY130 at 1.8 V.
It holds a series-resonant resonator (Rm 530 ohm, unloaded Q 1,100) in oscillation with a
current pre-amplified feedback TIA, carried to the 1.8 V SKY130 process, and squares the
drive-port sine into a clock for a radio synthesizer. The devices are nfet_01v8, pfet_01v8,
res_high_po and cap_mim_m3_1. The core (pre-amplifier, TIA, gain stage and their bias mirror)
is drawn by a gdstk script, and every bench of signoff/duftia.toml simulates its extracted
netlist (Magic, capacitance only). The bias and the buffer are schematics with estimated wire
loads.

```
                +------------------- duftia_core (drawn, extracted) -----------------+
 res_sns ------>| duftia_preamp --(2 x i)--> duftia_tia ==tia_in/tia_fb==           |
                | CG input, PMOS then NMOS    Rf shunt feedback,  --tia_out-->     |
                | mirror (bypassed degen.)    servo on its source, duftia_gain -------+--> res_drv
                |                             amplitude control    CS, RC lead    |  |
                |                duftia_mirror: ibias -> nbias, pbias, vcg          |  |
                +---------------------------------^----------------------------------+  |
 en, trim0, trim1 --> duftia_bias (beta multiplier, start-up) --ibias                    |
                                 duftia_buffer (AC coupled, self-biased) <---------------+--> clk_out
```

## Results

Each figure is from one `signoff sim signoff/duftia.toml BENCH --corner CORNER` run: the
extracted columns simulate the drawn core, the schematic columns the same cells with
`--schematic`. The mismatch rows use `--samples 30` at tt. The worst corner is the one nearest
the limit. The buffer bench holds no part of the core, so its two columns are one run.

| Row | Limit | Schematic, tt | Schematic, worst | Extracted, tt | Extracted, worst | Status |
|---|---|---|---|---|---|---|
| loop_gain | at least 1.5 | 5.36 | 2.84 (ff_hot) | 5.60 | 3.06 (ff_hot) | met |
| phase_zero_ppm | within 500 ppm | 71 | 235 (ff_cold) | -64 | -332 (ss_hot) | met |
| tia_zt (dBohm) | at least 66 | 71.6 | 67.4 (ff_hot) | 71.9 | 67.6 (ff_hot) | met |
| tia_bandwidth (GHz, against 10 MHz) | at least 1.2 | 1.886 | 1.552 (ss_hot) | 1.513 | 1.246 (ss_hot) | met |
| tia_phase_margin (deg) | at least 45 | 80.0 | 73.5 (ss_cold) | 77.6 | 71.2 (ss_cold) | met |
| input_noise (pA/rtHz) | at most 10 | 25.8 | 31.5 (ff_hot) | 25.8 | 31.4 (ff_hot) | missed, pending |
| startup_growth (tt) | at least 1.1 | 35.0 |  | 32.9 |  | met |
| supply_power (tt, oscillator bench, mW) | at most 14 | 10.93 |  | 10.94 |  | met |
| bias_start (us) | at most 2 | 0.00 | 0.00 (tt) | 0.00 | 0.00 (tt) | met |
| buffer_duty (%) | 45 to 55 | 50.2 | 50.6 (ss_hot) | 50.2 | 50.6 (ss_hot) | met |
| buffer_rise (ps) | at most 150 | 82 | 108 (ss_cold) | 82 | 108 (ss_cold) | met |
| buffer_fall (ps) | at most 150 | 75 | 101 (ss_hot) | 75 | 101 (ss_hot) | met |
| buffer_start (us) | at most 2 | 0.00 | 0.21 (ss_cold) | 0.00 | 0.21 (ss_cold) | met |
| loop_gain_mismatch (30 samples, tt) | at least 1.5 | 5.14 to 5.51 | | 5.38 to 5.71 | | met |
| bias_mismatch (30 samples, tt, sigma over mean) | at most 5% | 1.7% | | 1.7% | | met |
| model_agreement | at most 1 dB | | | | | model not built, pending |
| phase noise, 1 kHz and floor (stretch) | -85, -150 dBc/Hz | | | | | estimate not built, pending |

Rows of our own configuration:

| Row | Limit | Schematic, tt | Schematic, worst | Extracted, tt | Extracted, worst | Status |
|---|---|---|---|---|---|---|
| running_ppm | within 500 ppm | -58 | -267 (ss_hot) | -144 | -393 (ss_hot) | met |
| buffer_duty_oscillating (%) | 45 to 55 |  |  | 49.7 | 49.2 (ff_cold) | met, schematic not rerun with the duty servo |
| supply_power_oscillating (tt, mW) | at most 14 | 11.04 |  | 11.06 |  | met |
| loop_gain_trim11 (800 ohm, ss corners) | at least 1.5 |  | 5.58 (ss_hot) |  | 5.57 (ss_hot) | met |
| tia_servo_overshoot (%) | at most 20 | 0 | 0.002 (ss_hot) | 0 | 0.00022 (ff_hot) | met |
| trim0_step (%) | 22.5 to 27.5 | 24.9 | 24.8 (ff_cold) | 24.9 | 24.8 (ff_cold) | met |
| trim1_step (%) | 45 to 55 | 49.9 | 49.7 (ff_cold) | 49.9 | 49.7 (ff_cold) | met |
| enable_off_current (uA) | at most 20 | 0.9 | 10.9 (ff_hot) | 0.9 | 11.0 (ff_hot) | met |
| enable_clock_low (mV) | at most 100 | 0.00043 | 0.055 (ff_hot) | 0.00043 | 0.055 (ff_hot) | met |

What is not met or not built stands in signoff/pending, which CI prints.

### TIA response

tia_bandwidth takes its -3 dB point against the transimpedance at 10 MHz, the textbook
reference, and that is the figure the row judges. The bypassed NMOS mirror makes the response
peak before it falls, so the tia bench also prints the peaking, the -3 dB frequency taken
against the peak, and the pre-amplifier's current gain (current into the TIA input held at AC
ground, over the current into res_sns). Extracted core, tia bench:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| zt_dbohm, 441 MHz (dBohm) | 71.9 | 74.3 | 74.4 | 69.0 | 67.6 |
| bw_ghz against the 10 MHz value (row) | 1.513 | 1.299 | 1.246 | 2.011 | 1.742 |
| peaking_db above the 10 MHz value | 6.1 | 6.5 | 6.5 | 5.9 | 4.9 |
| bw_peak_ghz, -3 dB against the peak | 1.079 | 0.924 | 0.876 | 1.443 | 1.278 |
| preamp_gain_10m | 0.92 | 0.96 | 0.95 | 0.87 | 0.83 |
| preamp_gain_441m | 1.69 | 1.92 | 1.97 | 1.39 | 1.34 |
| amp_phase_deg, res_drv over the input, 441 MHz | -11.2 | -30.8 | -33.2 | 10.3 | 0.3 |

The same figures on the schematic:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| zt_dbohm, 441 MHz (dBohm) | 71.6 | 74.0 | 74.1 | 68.6 | 67.4 |
| bw_ghz against the 10 MHz value (row) | 1.886 | 1.603 | 1.552 | 2.497 | 2.178 |
| peaking_db above the 10 MHz value | 6.2 | 6.4 | 6.6 | 5.9 | 5.1 |
| bw_peak_ghz, -3 dB against the peak | 1.322 | 1.121 | 1.073 | 1.764 | 1.568 |
| preamp_gain_10m | 0.92 | 0.96 | 0.96 | 0.87 | 0.83 |
| preamp_gain_441m | 1.65 | 1.89 | 1.94 | 1.35 | 1.30 |
| amp_phase_deg, res_drv over the input, 441 MHz | 1.6 | -15.3 | -16.0 | 18.7 | 10.6 |

Against its peak the bandwidth is below 1.2 GHz at the slow corners on both views. The
pre-amplifier passes about 0.9 of the input current at low frequency, not the nominal 2, and
1.3 to 2.0 of it at 441 MHz, where the mirror's bypass lifts it.

### Running frequency

The steady bench runs the whole oscillator from a kick for 2.4 us and measures the frequency
of res_drv over its last 100 cycles (running-frequency note). Before the amplitude control,
the first circuit's schematic ran at -669 ppm at tt and -1295 ppm at ss_hot, with 0.81 to 1.10
Vpp at res_drv. The present circuit, extracted core:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| run_ppm | -144 | -375 | -393 | 62 | 15 |
| run_vpp at res_drv (V) | 0.252 | 0.235 | 0.303 | 0.231 | 0.302 |
| duty_pct | 49.7 | 50.1 | 50.3 | 49.2 | 50.0 |
| power_mw | 11.06 | 6.70 | 8.30 | 15.24 | 18.84 |

The same bench on the schematic:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| run_ppm | -58 | -260 | -267 | 131 | 97 |
| run_vpp at res_drv (V) | 0.242 | 0.226 | 0.289 | 0.220 | 0.288 |
| duty_pct | 46.8 | 50.6 | 50.1 | 43.9 | 48.0 |
| power_mw | 11.04 | 6.69 | 8.28 | 15.23 | 18.83 |

Trapezoidal integration at the bench's 5 ps largest step lowers these figures by at most about
16 ppm, and they are printed uncorrected. Our target of 220 ppm is not met at the ss corners.

## Feedback loops

Every feedback loop of the design, and the run that shows it stable or started, at every corner
unless a corner is named:

| Loop | Where | Shown by |
|---|---|---|
| Oscillation loop through the resonator | whole circuit | loop bench (loop_gain, phase_zero_ppm, Tian's method at res_drv) and the oscillator bench at tt (startup_growth) |
| TIA shunt feedback through Rf | duftia_tia | tia_loop bench, tia_phase_margin (Tian's method between tia_fb and tia_in) |
| TIA source servo (XSN, XSD, XTPB) | duftia_tia | tia_servo bench, tia_servo_overshoot (a 10 uA step into tia_in; at most 20%) |
| Amplitude control (XDET, XAG) | duftia_tia | steady bench: duftia.running refuses a window whose swing or frequency still moves, so running_ppm has no figure unless the control has settled |
| Buffer self-bias | duftia_buffer | buffer bench, buffer_start |
| Beta-multiplier with start-up | duftia_bias | bias_start bench, bias_start, and the planted start-up fault |

## Layout

layout/duftia_core.py draws duftia_core with gdstk from devices that the kit's Magic generators
draw (layout/devices.tcl), and `make layout` writes build/gds/duftia_core.gds.
signoff/duftia_core.toml checks its DRC and LVS, holds the transimpedance row on the extracted
core alone (core_zt), and plants a mirror finger on the wrong net, which LVS must catch.
Floorplan, matching and the failures met are in the core layout note.

![Layout of duftia_core](doc/plots/layout.png)

| Item | Result |
|---|---|
| DRC (KLayout deck and Magic rules), LVS | clean, match (`signoff run signoff/duftia_core.toml`) |
| Bounding box | 418.5 x 108.4 um, 45,346 um2 |
| MIM capacitors | 13,612 um2, 30% of the box |
| core_zt, extracted core alone (limit 66 dBohm) | 71.9 at tt, 68.5 at ff_hot (worst), from `signoff run signoff/duftia_core.toml` |

The extraction is capacitance only, so the resistance of the wiring and of the drain fingers,
which carry metal at one end only, is not simulated.

## Tools

The project needs these on the machine:

- `signoff`, the sign-off command. Only a run whose last line is SIGNOFF PASS is signed off.
  SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice (45 was used), and the sky130A PDK under `$PDK_ROOT`.
- Magic (8.3.629 was used), which draws the core's devices from the kit's generators, and
  netgen and KLayout, which `signoff` drives with Magic for DRC, LVS and extraction.
- OpenVAF, which compiles the Verilog-A model of the amplifier for ngspice.
- Python 3.11 or newer with venv. The Makefile installs numpy, scipy, pytest, matplotlib and
  gdstk from PyPI into `.venv`.

The specification holds no logic: en, trim0 and trim1 are static pins that switch analog
branches. There is therefore no logic bench, no Verilog and no OpenROAD flow.

## Use

| Command | What it does |
|---|---|
| `make run` | Sets up, then simulates the whole oscillator at typical (oscillator and loop benches) and prints the figures |
| `make test` | Sets up, runs pytest, draws the layout, compiles the model, then `signoff run` on each configuration in signoff/ |
| `make model` | Compiles model/duftia_amp.va with OpenVAF into build/model |
| `make tables` | gm/ID and inverter delay tables from kit sweeps, into build/tables |
| `make headroom` | Vds minus Vdsat of every device at ss_cold and ss_hot on the schematic (signoff/duftia_schematic.toml), into build/headroom/table.md |
| `make headroom-deck` | Regenerates benches/headroom.spice after a device is added or renamed |
| `make plots` | Reruns the tia and model benches at three corners and the loop, oscillator, steady and phase_noise benches at tt on the extracted core, then writes the datasheet plots to doc/plots |
| `make layout` | Draws the devices with Magic, then writes build/gds/duftia_core.gds |
| `make layout-plot` | Draws the layout, then writes doc/plots/layout.png |
| `make model-record` | Long record, outside CI: the fitted model against Rm from 300 to 1,500 ohm at every trim code and corner (model note) |
| `make start-record` | Long record, outside CI: the whole oscillator on the extracted core started by its supply ramp alone at tt, ss_cold and ff_hot (start note) |

CI runs `.ci/run`, which installs what is missing, stops if Magic, netgen, KLayout or OpenVAF
is absent, calls `make test` and prints the pending list and its own run time.

The configurations in signoff/ are duftia.toml (every row of the specification and our own,
on the extracted core), duftia_core.toml (the drawn core's DRC, LVS, core_zt and layout fault)
and duftia_schematic.toml (the headroom row, which needs device names). CI runs each of them
whole. records/ holds the configurations of the long records and of the crossing runs, which
are run with `signoff sim` only.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One block a file, hand-written SPICE |
| layout/ | The core's layout script, its device list for Magic and the layout plot |
| benches/ | ngspice decks, and the resonator's bench model |
| duftia/ | Python: tables, measurements run as post steps, the model fit and the phase-noise estimate (command benches), plots |
| model/ | The amplifier's Verilog-A model and the decks that its fit runs |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| records/ | Configurations of the long records and the crossing runs, outside CI |
| tests/ | pytest cases, their inputs in tests/cases, planted faults in tests/faults |
| doc/ | Datasheet, design review, design notes |
