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
 res_sns ------>| duftia_preamp --(4 x i)--> duftia_tia ==tia_in/tia_fb==           |
                | CG input with booster       Rf shunt feedback,  --tia_out-->     |
                | ==boost_out/boost_gate==    servo on its source, duftia_gain -------+--> res_drv
                | PMOS 1:3, NMOS 3:4 mirror   amplitude control    CS, RC lead    |  |
                |                duftia_mirror: ibias -> nbias, pbias, vcg          |  |
                +---------------------------------^----------------------------------+  |
 en, trim0, trim1 --> duftia_bias (beta multiplier, start-up) --ibias                    |
                                 duftia_buffer (AC coupled, self-biased) <---------------+--> clk_out
```

## Results

From `signoff run signoff/duftia.toml` at commit fe2e3d1 (SIGNOFF FAIL: buffer_quiet missed,
and the two Rf faults of that commit no longer caught, see below), on the extracted core with
the bias and the buffer from their schematics, except the buffer bench (buffer alone) and the
model rows (the Verilog-A model fitted at each corner). The worst corner is the one nearest the
limit. The datasheet gives every corner and the plain figures beside the rows'.

| Row | Limit | tt | Worst | Status |
|---|---|---|---|---|
| loop_gain | at least 1.5 | 6.73 | 3.79 (ff_hot) | met |
| phase_zero_ppm | within 500 ppm | +43 | +218 (ff_cold) | met |
| tia_zt (dBohm) | at least 66 | 81.1 | 77.6 (ff_hot) | met |
| tia_bandwidth (GHz, against 10 MHz) | at least 1.2 | 1.94 | 1.62 (ss_hot) | met |
| tia_phase_margin (deg) | at least 45 | 74.7 | 70.7 (ss_cold) | met |
| input_noise (pA/rtHz) | at most 10 | 7.46 | 8.85 (ff_hot) | met |
| startup_growth (tt) | at least 1.1 | 10.5 |  | met |
| supply_power (tt, oscillator bench, mW) | at most 14 | 10.26 |  | met |
| bias_start (us) | at most 2 | 0.00 | 0.00 | met |
| buffer_duty (%, 0.09 Vpp drive) | 45 to 55 | 50.2 | 50.4 (ss_hot) | met |
| buffer_rise (ps) | at most 150 | 82 | 108 (ss_cold) | met |
| buffer_fall (ps) | at most 150 | 75 | 101 (ss_hot) | met |
| buffer_start (us) | at most 2 | 0.00 | 0.23 (ss_cold) | met |
| loop_gain_mismatch (30 samples, tt) | at least 1.5 | 6.50 to 6.88 |  | met |
| bias_mismatch (30 samples, tt, sigma over mean) | at most 5% | 1.7% |  | met |
| model_agreement (dB, model against transistors) | at most 1 | 0.013 | 0.041 (ss_hot) | met |
| phase_noise_1khz (estimate, dBc/Hz, stretch) | at most -85 | -67.6 | -64.0 (ff_cold) | missed, printed only |
| phase_noise_floor (estimate, dBc/Hz, stretch) | at most -150 | -141.4 | -139.6 (ff_cold) | missed, printed only |

Rows of our own configuration:

| Row | Limit | tt | Worst | Status |
|---|---|---|---|---|
| buffer_duty_oscillating (%, steady bench) | 45 to 55 | 49.3 | 49.3 (tt) | met |
| running_ppm (5 ps step, -16 ppm step error not corrected) | within 500 ppm | -121 | -423 (ss_hot) | met |
| supply_power_oscillating (tt, mW) | at most 14 | 10.31 |  | met |
| loop_gain_trim11 (800 ohm, ss corners) | at least 1.5 |  | 6.87 (ss_cold) | met |
| boost_loop_margin (deg) | at least 45 | 63.3 | 63.1 (ff_cold) | met |
| tia_servo_overshoot (%) | at most 20 | 0 | 0.0003 (ss_cold) | met |
| trim0_step (%) | 22.5 to 27.5 | 24.95 | 24.90 (ff_hot) | met |
| trim1_step (%) | 45 to 55 | 49.9 | 49.8 (ff_hot) | met |
| enable_off_current (uA) | at most 20 | 1.03 | 14.3 (ff_hot) | met |
| enable_clock_low (mV) | at most 100 | 0.0004 | 0.055 (ff_hot) | met |
| model_zt (dBohm, model) | at least 66 | 81.1 | 77.7 (ff_hot) | met |
| buffer_quiet (% of vdd) | at most 10 | 102 | 102 (tt) | missed at four corners, pending |
| bias_start_enable (us, from en at half of vdd, steady supply) | at most 2 | 0.42 | 0.80 (ss_cold) | met |
| bias_start_slow_ramp (us, 100 us supply ramp) | at most 2 | 0.00 | 0.00 | met |

The working amplitude at res_drv is 0.092 to 0.146 Vpp over the corners (steady bench), so the
buffer bench drives 0.09 Vpp, below the smallest. The pre-amplifier's current gain (tia bench)
is 2.4 at 10 MHz against a width ratio of 4, because the PMOS mirror's output runs at a lower
Vds than its diode (channel-length modulation at L 0.15 um), and 4.4 at 441 MHz with the NMOS
mirror's bypass (schematic core at tt, `signoff sim` of the tia bench on the pre-amplifier of
commit 95e1601; the sign-off run does not gate these figures).

In that run both planted Rf faults (Rf at a quarter of its length) were not caught: the
transimpedance stayed above 66 dBohm. The fault was changed to Rf at a tenth of its length.
CI at commit 7008023 (a fresh clone beside a copy of the shared documents, empty HOME, 1336 s)
caught all four faults of duftia.toml, gave the same row values as the fe2e3d1 run, and ended
SIGNOFF OPEN for duftia.toml and duftia_schematic.toml (only pending rows failed) and SIGNOFF
PASS for duftia_core.toml.

What is not met or not built stands in signoff/pending, which CI prints: buffer_quiet (the
core rings near 1.2 GHz through the package's ground when no resonator is present, quiet
ringing note), the trim codes' falling loop gain (trim note), and the phase zero for
resonators of high Rm.

## Feedback loops

Every feedback loop of the design, and the run that shows it stable or started, at every corner
unless a corner is named:

| Loop | Where | Shown by |
|---|---|---|
| Oscillation loop through the resonator | whole circuit | loop bench (loop_gain, phase_zero_ppm, Tian's method at res_drv) and the oscillator bench at tt (startup_growth) |
| TIA shunt feedback through Rf | duftia_tia | tia_loop bench, tia_phase_margin (Tian's method between tia_fb and tia_in) |
| Input booster (XBN, XBP) around the common-gate device | duftia_preamp | boost_loop bench, boost_loop_margin (Tian's method between boost_out and boost_gate, lowest margin over both unity crossings; at least 45 deg) |
| TIA source servo (XSN, XSD, XTPB) | duftia_tia | tia_servo bench, tia_servo_overshoot (a 10 uA step into tia_in; at most 20%) |
| Amplitude control (XDET, XAG) | duftia_tia | steady bench: duftia.running refuses a window whose swing or frequency still moves, so running_ppm has no figure unless the control has settled |
| Buffer self-bias | duftia_buffer | buffer bench, buffer_start |
| Buffer duty servo (XM19 to XM24) | duftia_buffer | steady bench, buffer_duty_oscillating, with its settling in the buffer note; quiet bench, buffer_quiet, for the servo at rest |
| Beta-multiplier with start-up | duftia_bias | bias_start, bias_enable and bias_slow_ramp benches (bias_start, bias_start_enable, bias_start_slow_ramp), and the planted start-up fault |
| Loops through the package's bonds and the port capacitances | whole circuit in the package | package_loop bench: Tian's method at res_drv, between boost_out and boost_gate, and at the four bond nodes, largest \|L\| at a phase zero above 0.6 GHz (package_loop_gain, and package_loop_gain_trim11 at ff_hot), and the ring-down of the rails after a 1 mA step (printed) |
| Oscillation loop started in the package | whole circuit and resonator in the package | package_start bench from the supply ramp and from en with no kick (package_start_spur and package_start_ppm, with code 11 at ff_hot and en at tt and ff_hot) |

## Layout

layout/duftia_core.py draws duftia_core with gdstk from devices that the kit's Magic generators
draw (layout/devices.tcl), and `make layout` writes build/gds/duftia_core.gds.
signoff/duftia_core.toml checks its DRC and LVS, holds the transimpedance row on the extracted
core alone (core_zt), and plants a mirror finger on the wrong net, which LVS must catch.
Floorplan, matching and the failures met are in the core layout note.

![Layout of duftia_core](doc/plots/layout.png)

From `signoff run signoff/duftia_core.toml` at commit fe2e3d1 (SIGNOFF PASS),
and the drawn layout for the box and the MIM area (core layout note):

| Item | Result |
|---|---|
| DRC (KLayout deck and Magic rules), LVS | clean, match |
| Bounding box | 393.8 x 103.6 um, 40,802 um2 |
| MIM capacitors | 11,077 um2, 27% of the box |
| core_zt, extracted core alone (limit 66 dBohm) | 81.1 at tt, 78.3 at ff_cold (worst) |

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
| `make run` | Sets up, draws the layout and compiles the model, then simulates the whole oscillator at typical on the extracted core (oscillator and loop benches) and prints the figures |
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
