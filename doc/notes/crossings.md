# Crossing runs of the core

The core's shortest benches were run once outside CI at five crossings that the specification's
ranges allow, at trim 00, with `signoff sim records/crossings.toml BENCH --corner
CROSSING`. That configuration holds the crossings as corners and is left out of `make test`.
The extracted rows simulate the drawn core (Magic, capacitance only), and the schematic rows
the same cells with `--schematic`. The bias and buffer crossings are in their own notes.

| Crossing | Process, supply, temperature, passives | View | zt_dbohm | bw_ghz | loop_gain | f_offset_ppm | pm_deg |
|---|---|---|---|---|---|---|---|
| ff_hot_low | ff, 1.62 V, 70 C, res and cap low | schematic | 66.60 | 2.02 | 2.50 | 91 | 94.0 |
| ff_hot_low | ff, 1.62 V, 70 C, res and cap low | extracted | 66.81 | 1.66 | 2.61 | -10 | 93.1 |
| ss_cold_low_rc | ss, 1.62 V, -10 C, res and cap low | schematic | 68.94 | 2.05 | 3.30 | 96 | 75.1 |
| ss_cold_low_rc | ss, 1.62 V, -10 C, res and cap low | extracted | 69.26 | 1.68 | 3.50 | 0 | 73.9 |
| ff_hot_high_rc | ff, 1.98 V, 70 C, res and cap high | schematic | 73.05 | 1.74 | 7.60 | -1 | 92.7 |
| ff_hot_high_rc | ff, 1.98 V, 70 C, res and cap high | extracted | 73.25 | 1.40 | 7.40 | -170 | 90.1 |
| sf_cold | sf, 1.62 V, -10 C, nominal passives | schematic | 70.54 | 1.85 | 4.56 | 28 | 77.5 |
| sf_cold | sf, 1.62 V, -10 C, nominal passives | extracted | 70.81 | 1.53 | 4.66 | -94 | 75.9 |
| fs_hot | fs, 1.98 V, 70 C, nominal passives | schematic | 71.67 | 1.85 | 5.62 | 74 | 86.5 |
| fs_hot | fs, 1.98 V, 70 C, nominal passives | extracted | 72.01 | 1.50 | 5.85 | -63 | 84.2 |


The steady bench at the same crossings, extracted core (running frequency, swing at res_drv
and clock duty at the working amplitude):

| Crossing | run_ppm | run_vpp (V) | duty_pct |
|---|---|---|---|
| ff_hot_low | -46 | 0.382 | 49.2 |
| ss_cold_low_rc | -100 | 0.304 | 46.3 |
| ff_hot_high_rc | -230 | 0.274 | 49.4 |
| sf_cold | -161 | 0.239 | 45.3 |
| fs_hot | -146 | 0.290 | 50.9 |

Saturation headroom at the same crossings, from the headroom bench on the schematic. The
extraction adds capacitance only, and the extracted operating point was within 3 mV of the
schematic's at tt and ss_hot:

| Crossing | headroom_min_mv (schematic) |
|---|---|
| ff_hot_low | 100 |
| ss_cold_low_rc | 73 |
| ff_hot_high_rc | 227 |
| sf_cold | 120 |
| fs_hot | 273 |

Every row of the specification holds at every crossing, on both views. The least margin is the
transimpedance at ff_hot_low (66.8 dBohm extracted against 66), where tia_out sits at 0.54 V.
The clock duty at working amplitude comes within 0.3 points of our own 45% bound at sf_cold, as
it misses it at ff_cold (listed in signoff/pending).

An earlier run on the first circuit (schematic, with wire loads) gave 65.46 dBohm at ff_hot_low
with a 6.5 pF bypass on the NMOS mirror and the whole TIA source on the servo, a miss that the
five sign-off corners did not show. The bypass and the split source were changed for it then.
