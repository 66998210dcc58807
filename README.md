# Duftia

Duftia is the sustaining circuit of a 441 MHz MEMS reference oscillator on SKY130 at 1.8 V.
It holds a series-resonant resonator (Rm 530 ohm, unloaded Q 1,100) in oscillation with a
current pre-amplified feedback TIA, carried to the 1.8 V SKY130 process, and squares the
drive-port sine into a clock for a radio synthesizer. The devices are nfet_01v8, pfet_01v8,
res_high_po and cap_mim_m3_1. The core is drawn (see Layout below), but signoff/duftia.toml
still simulates the core's schematic, so every figure in the first tables comes from the
schematic. They were taken while the core cells still carried their wire-load capacitors.

```
                +--------------------------- duftia_core ---------------------------+
 res_sns ------>| duftia_preamp --(2 x i)--> duftia_tia ==tia_in/tia_fb==           |
                | CG input, PMOS then NMOS    Rf shunt feedback,  --tia_out-->     |
                | mirror (bypassed degen.)    servo on its source  duftia_gain --------+--> res_drv
                |                duftia_mirror: ibias -> nbias, pbias, vcg          |  |
                +---------------------------------^----------------------------------+  |
 en, trim0, trim1 --> duftia_bias (beta multiplier, start-up) --ibias                    |
                                 duftia_buffer (AC coupled, self-biased) <---------------+--> clk_out
```

## Results

Each figure is from `signoff sim signoff/duftia.toml BENCH --corner CORNER` on the schematic
(one bench at one corner a run), with `--samples 30` for the mismatch rows. The worst corner
is given where a row holds at every corner.

| Row | Limit | Typical (tt) | Worst corner | Status |
|---|---|---|---|---|
| loop_gain | at least 1.5 | 6.16 | 4.02 (ff_hot) | met |
| loop_gain_mismatch (30 samples, tt) | at least 1.5 | 5.98 to 6.41 | | met |
| phase_zero_ppm | within 500 ppm | -149 | -415 (ss_hot) | met |
| tia_zt | at least 66 dBohm | 71.5 | 68.4 (ff_hot) | met |
| tia_bandwidth | at least 1.2 GHz | 1.52 | 1.26 (ss_hot) | met |
| tia_phase_margin | at least 45 deg | 89.3 | 80.8 (ss_cold) | met |
| input_noise | at most 10 pA/rtHz | 28.6 | 33.8 (ff_hot) | missed |
| startup_growth (tt) | at least 1.1 | 76.6 | | met |
| supply_power (tt, oscillator bench) | at most 14 mW | 11.8 | | met |
| bias_start | at most 2 us | 0 | 0 | met |
| bias_mismatch (30 samples, tt) | at most 5% | 1.7% | | met |
| buffer_duty | 45 to 55% | 50.5 | 51.6 (ss_hot) | met |
| buffer_rise, buffer_fall | at most 150 ps | 73, 67 | 96 (ss_cold) | met |
| buffer_start | at most 2 us | 0 | 0.10 (ss_cold) | met |
| model_agreement | at most 1 dB | | | model not built |
| phase noise (stretch) | | | | estimate not built |

Rows of our own configuration, for the second review of the plan and for the pins:

| Row | Limit | Typical (tt) | Worst corner |
|---|---|---|---|
| buffer_duty_oscillating (steady bench) | 45 to 55% | 51.5 | 52.8 (ff_hot) |
| supply_power_oscillating (tt, working amplitude) | at most 14 mW | 12.9 | |
| loop_gain_trim11 (800 ohm Rm, ss corners only) | at least 1.5 | | 5.99 (ss_hot) |
| saturation_headroom | at least 50 mV | 327 | 169 (ss_hot) |
| trim0_step, trim1_step | 22.5 to 27.5%, 45 to 55% | 24.9, 49.9 | 24.9, 49.8 (ff_hot) |
| enable_off_current | at most 20 uA | 0.9 | 10.9 (ff_hot) |
| enable_clock_low | at most 0.1 V | 0 | 0.06 mV (ff_hot) |

What is not met or not built stands in signoff/pending, which CI prints.

## Layout

layout/duftia_core.py draws duftia_core with gdstk from devices that the kit's Magic
generators draw (layout/devices.tcl). signoff/duftia_core.toml checks its DRC and LVS and
holds one row on the extracted core alone. Its floorplan, matching and failures are in the
Core layout note, and doc/plots/layout.png shows it.

| Item | Result |
|---|---|
| DRC (KLayout deck and Magic rules), LVS | clean, match |
| core_zt, extracted core (limit 66 dBohm) | 71.7 at tt, 69.1 at ff_hot (worst) |
| Bounding box | 359.5 x 125.3 um (45,026 um2), 31% of it MIM |

## Tools

The project needs these on the machine:

- `signoff`, the sign-off command. Only a run whose last line is SIGNOFF PASS is signed off.
  SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice (45 was used), and the sky130A PDK under `$PDK_ROOT`.
- Magic (8.3.629 was used), which draws the core's devices from the kit's generators.
- Python 3.11 or newer with venv. The Makefile installs numpy, pytest, matplotlib and gdstk
  from PyPI into `.venv`.

## Use

| Command | What it does |
|---|---|
| `make run` | Sets up, then simulates the whole oscillator at typical (oscillator and loop benches) and prints the figures |
| `make test` | Sets up, runs pytest, draws the layout, then `signoff run` on each configuration in signoff/ |
| `make tables` | gm/ID and inverter delay tables from kit sweeps, into build/tables |
| `make headroom` | Vds minus Vdsat of every device at ss_cold and ss_hot, into build/headroom/table.md |
| `make headroom-deck` | Regenerates benches/headroom.spice after a device is added or renamed |
| `make plots` | Reruns three benches at tt and writes the datasheet plots to doc/plots |
| `make layout` | Draws the devices with Magic, then writes build/gds/duftia_core.gds |
| `make layout-plot` | Draws the layout, then writes doc/plots/layout.png |

CI runs `.ci/run`, which installs what is missing and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One block a file, hand-written SPICE |
| layout/ | The core's layout script, its device list for Magic and the layout plot |
| benches/ | ngspice decks, and the resonator's bench model |
| duftia/ | Python: tables, measurements run as post steps, plots |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| tests/ | pytest cases, their inputs in tests/cases, planted faults in tests/faults |
| doc/ | Datasheet, design review, design notes |
