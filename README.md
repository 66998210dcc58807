# Duftia

Duftia is the sustaining circuit of a 441 MHz MEMS reference oscillator on SKY130 at 1.8 V.
It holds a series-resonant resonator (Rm 530 ohm, unloaded Q 1,100) in oscillation with a
current pre-amplified feedback TIA, carried to the 1.8 V SKY130 process, and squares the
drive-port sine into a clock for a radio synthesizer. The devices are nfet_01v8, pfet_01v8,
res_high_po and cap_mim_m3_1. The core (pre-amplifier, TIA, gain stage and their bias mirror)
is drawn by a gdstk script, and every bench of signoff/duftia.toml simulates its extracted
netlist (Magic, capacitance only). The bias and the buffer are schematics with estimated wire
loads.

The front end (vdd, vss) and the drive stage, which is the gain stage's load and degeneration
and the clock buffer (vdd_drv, vss_drv), have their own supply and ground pins. The part is
judged in a package of 1 nH and 0.5 ohm in each of the four bonds, with the resonator's port
capacitances returned to the board. The bonding rules are in the datasheet.

```
                +------------------- duftia_core (drawn, extracted) -----------------+
 res_sns ------>| duftia_preamp --(4 x i)--> duftia_tia ==tia_in/tia_fb==           |
                | CG input with booster       Rf shunt feedback,  --tia_out-->     |
                | ==boost_out/boost_gate==    servo on its source, duftia_gain -------+--> res_drv
                | PMOS 1:3, NMOS 3:4 mirror   amplitude control    CS, RC lead    |  |
                | 53 pF damped decoupling                          on vdd_drv,    |  |
                |                duftia_mirror: ibias -> nbias,    vss_drv        |  |
                |                pbias, vcg                                       |  |
                +---------------------------------^----------------------------------+  |
 en, trim0, trim1 --> duftia_bias (beta multiplier, start-up) --ibias                    |
                      duftia_buffer on vdd_drv, vss_drv (AC coupled, self-biased) <------+--> clk_out
```

## Results

From `signoff run signoff/duftia.toml` at commit 4baabb4 (SIGNOFF OPEN: only
harmonics_oscillating fails, and it is pending; faults 4 of 4 caught), on the extracted core
with the bias and the buffer from their schematics, except the buffer bench (buffer alone) and
the model rows (the Verilog-A model fitted at each corner). The worst corner is the one
nearest the limit. The datasheet gives every corner and the plain figures beside the rows'.

| Row | Limit | tt | Worst | Status |
|---|---|---|---|---|
| loop_gain | at least 1.5 | 7.27 | 4.16 (ff_hot) | met |
| phase_zero_ppm | within 500 ppm | +41 | +218 (ff_cold) | met |
| tia_zt (dBohm) | at least 66 | 81.1 | 77.6 (ff_hot) | met |
| tia_bandwidth (GHz, against 10 MHz) | at least 1.2 | 1.93 | 1.61 (ss_hot) | met |
| tia_phase_margin (deg) | at least 45 | 74.5 | 70.6 (ss_cold) | met |
| input_noise (pA/rtHz, source noiseless) | at most 10 | 7.47 | 8.86 (ff_hot) | met |
| startup_growth (tt) | at least 1.1 | 9.76 |  | met |
| supply_power (tt, oscillator bench, mW) | at most 14 | 10.50 |  | met |
| bias_start (us) | at most 2 | 0.00 | 0.00 | met |
| buffer_duty (%, 0.09 Vpp drive) | 45 to 55 | 50.2 | 50.4 (ss_hot) | met |
| buffer_rise (ps) | at most 150 | 82 | 108 (ss_cold) | met |
| buffer_fall (ps) | at most 150 | 75 | 101 (ss_hot) | met |
| buffer_start (us) | at most 2 | 0.00 | 0.23 (ss_cold) | met |
| loop_gain_mismatch (30 samples, tt) | at least 1.5 | 7.01 to 7.51 |  | met |
| bias_mismatch (30 samples, tt, sigma over mean) | at most 5% | 1.7% |  | met |
| model_agreement (dB, model against transistors) | at most 1 | 0.013 | 0.041 (ss_hot) | met |
| phase_noise_1khz (estimate, dBc/Hz, stretch) | at most -85 | -65.6 | -63.1 (ss_cold) | missed, printed only |
| phase_noise_floor (estimate, dBc/Hz, stretch) | at most -150 | -139.7 | -138.4 (ss_cold) | missed, printed only |

Rows of our own configuration. The package_start bench starts the whole oscillator in the
package from its supply ramp, with no kick, and runs 5 us at a 20 ps largest step. Its last
1 us is the steady state that the clock, power, spectrum and running-frequency rows read.

| Row | Limit | tt | Worst | Status |
|---|---|---|---|---|
| package_loop_gain (largest \|L\| at a phase zero above 0.6 GHz) | at most 0.5 | 0.27 | 0.37 (ff_hot) | met |
| package_loop_gain_trim11 (ff_hot) | at most 0.5 |  | 0.29 | met |
| package_start_spur (dBc, 0.6 to 3 GHz, not a harmonic) | at most -30 | -84.2 | -69.4 (ff_cold) | met |
| running_ppm (package start, step error taken off) | within 500 ppm | -134 | -466 (ss_hot) | met |
| buffer_duty_oscillating (%, package start) | 45 to 55 | 49.1 | 50.4 (ss_cold) | met |
| clock_interval_min (carrier periods) | at least 0.9 | 1.0003 | 1.0000 (ff_cold) | met |
| clock_interval_max (carrier periods) | at most 1.1 | 1.0005 | 1.0015 (ss_cold) | met |
| harmonics_oscillating (dBc, 2nd to 5th at res_drv) | at most -25 | -4.6 | -4.5 (ss_cold) | missed, pending |
| supply_power_oscillating (tt, package start, mW) | at most 14 | 10.55 |  | met |
| buffer_quiet (% of vdd, package, no resonator) | at most 10 | 0.00007 | 0.0032 (ss_cold) | met |
| loop_gain_trim11 (800 ohm, ss corners) | at least 1.5 |  | 7.53 (ss_cold) | met |
| boost_loop_margin (deg) | at least 45 | 63.1 | 62.9 (ff_cold) | met |
| tia_servo_overshoot (%) | at most 20 | 0 | 0.002 (ss_hot) | met |
| trim0_step (%) | 22.5 to 27.5 | 24.95 | 24.90 (ff_hot) | met |
| trim1_step (%) | 45 to 55 | 49.9 | 49.8 (ff_hot) | met |
| enable_off_current (uA, en low from power-up) | at most 20 | 1.03 | 14.3 (ff_hot) | met |
| enable_clock_low (mV) | at most 100 | 0.0004 | 0.055 (ff_hot) | met |
| model_zt (dBohm, model) | at least 66 | 81.1 | 77.7 (ff_hot) | met |
| bias_start_enable (us, from en at half of vdd, steady supply) | at most 2 | 0.42 | 0.79 (ss_cold) | met |
| bias_start_slow_ramp (us, 100 us supply ramp) | at most 2 | 0.00 | 0.00 | met |
| saturation_headroom (mV, duftia_schematic.toml) | at least 50 | | 53 (ss_hot, xmp1) | met |

running_ppm takes off the trapezoidal step error of the 20 ps step, -256 ppm (duftia.running
prints it as run_step_ppm), and the raw figure is printed beside it as run_ppm: -389 (tt) to
-722 ppm (ss_hot). At tt the corrected figure agrees within 1 ppm with a 10 ps run of the same
start (-132.9 ppm) and with a 5 ps run in the package started from a kick (-132.7 ppm). The working amplitude at res_drv is 0.13 to 0.17 Vpp, so the buffer bench,
which drives 0.09 Vpp, judges the buffer below it. The front end's peaking is 6.5 to 7.6 dB at
0.8 GHz (tt) over its 10 MHz transimpedance (tia bench, printed with the peak's frequency).

The starts at trim code 11 (ff_hot) and from en (tt, ff_hot) are a record outside CI
(`make package-record`), with results in the package note.

What is not met or not built stands in signoff/pending, which CI prints: harmonics_oscillating
(the common-gate input is cut off for part of every cycle, harmonics note), the bond-coupling
and cross-domain ESD margin of the drive pins (package note), the headroom at trim code 11, the
trim codes' falling loop gain, the phase zero for resonators of high Rm, and the crossings and
package-margin records.

## Feedback loops

Every feedback loop of the design, and the run that shows it stable or started, at every corner
unless a corner is named:

| Loop | Where | Shown by |
|---|---|---|
| Oscillation loop through the resonator | whole circuit | loop bench (loop_gain, phase_zero_ppm, Tian's method at res_drv) and the oscillator bench at tt (startup_growth) |
| TIA shunt feedback through Rf | duftia_tia | tia_loop bench, tia_phase_margin (Tian's method between tia_fb and tia_in) |
| Input booster (XBN, XBP) around the common-gate device | duftia_preamp | boost_loop bench, boost_loop_margin (Tian's method between boost_out and boost_gate, lowest margin over both unity crossings; at least 45 deg) |
| TIA source servo (XSN, XSD, XTPB) | duftia_tia | tia_servo bench, tia_servo_overshoot (a 10 uA step into tia_in; at most 20%) |
| Amplitude control (XDET, XAG) | duftia_tia | package_start bench: duftia.running refuses a window whose swing or frequency still moves, so running_ppm has no figure unless the control has settled |
| Buffer self-bias | duftia_buffer | buffer bench, buffer_start |
| Buffer duty servo (XM19 to XM24) | duftia_buffer | package_start bench, buffer_duty_oscillating, with its settling in the buffer note; quiet bench, buffer_quiet, for the servo at rest |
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

From `signoff run signoff/duftia_core.toml -j 2` on the circuit of commit fbf9e43 (SIGNOFF
PASS), and the drawn layout for the box and the MIM area (core layout note):

| Item | Result |
|---|---|
| DRC (KLayout deck and Magic rules), LVS | clean, match |
| Bounding box | 530.1 x 108.9 um, 57,705 um2 |
| MIM capacitors | 11,561 um2, 20% of the box |
| core_zt, extracted core alone (limit 66 dBohm) | 81.1 at tt, 78.3 at ff_cold (worst) |

vdd_drv and vss_drv are separate straps in the gain-stage region with their own pin labels, and
nothing on vss_drv taps the substrate. The decoupling block takes about 100 um at the left end.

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
| `make plots` | Reruns the tia and model benches at three corners and the loop, oscillator, package_start and phase_noise benches at tt on the extracted core, then writes the datasheet plots to doc/plots |
| `make layout` | Draws the devices with Magic, then writes build/gds/duftia_core.gds |
| `make layout-plot` | Draws the layout, then writes doc/plots/layout.png |
| `make model-record` | Long record, outside CI: the fitted model against Rm from 300 to 1,500 ohm at every trim code and corner (model note) |
| `make package-record` | Record outside CI: the start in the package at trim code 11 and from en at tt and ff_hot (package note) |
| `make start-record` | Long record, outside CI: the whole oscillator on the extracted core started by its supply ramp alone at tt, ss_cold and ff_hot (start note) |

CI runs `.ci/run`, which installs what is missing, stops if Magic, netgen, KLayout or OpenVAF
is absent, calls `make run` and then `make test`, and prints the pending list, its wall time and
the CPU time of its processes, which bounds the single-thread time of its simulations.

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
