# Crossing runs of the core

The core's shortest benches were run once outside CI, with `signoff sim` on a scratch
configuration that held these five crossings as corners, on the schematic and at trim 00.
The bias and buffer crossings are in their own notes.

| Crossing | Process, supply, temperature, passives | zt_dbohm | bw_ghz | loop_gain | f_offset_ppm | pm_deg | headroom_min_mv |
|---|---|---|---|---|---|---|---|
| ff_hot_low | ff, 1.62 V, 70 C, res and cap low | 67.46 | 1.56 | 3.32 | -88 | 102.3 | 99.9 |
| ss_cold_low_rc | ss, 1.62 V, -10 C, res and cap low | 69.31 | 1.66 | 4.18 | -72 | 82.6 | 72.5 |
| ff_hot_high_rc | ff, 1.98 V, 70 C, res and cap high | 72.80 | 1.40 | 7.84 | -259 | 103.0 | 360.1 |
| sf_cold | sf, 1.62 V, -10 C, nominal passives | 70.44 | 1.47 | 5.08 | -194 | 83.8 | 119.7 |
| fs_hot | fs, 1.98 V, 70 C, nominal passives | 71.75 | 1.51 | 6.57 | -143 | 96.9 | 351.2 |

Every row holds. The table is from the present cells. An earlier run, with a 6.5 pF bypass on
the NMOS mirror and the whole TIA source on the servo, gave 65.46 dBohm at ff_hot_low, a miss
that the five sign-off corners did not show. The bypass went to 8.7 pF (0.6 dB more there, at
about 35 ppm more phase-zero offset at ss_hot), and splitting the TIA source added another
1.4 dB.
