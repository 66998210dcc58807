# Crossing runs of the core

The core's shortest benches were run once outside CI, with `signoff sim` on a scratch
configuration that held these five crossings as corners, on the schematic and at trim 00.
The bias and buffer crossings are in their own notes.

| Crossing | Process, supply, temperature, passives | zt_dbohm | bw_ghz | loop_gain | f_offset_ppm | pm_deg | headroom_min_mv |
|---|---|---|---|---|---|---|---|
| ff_hot_low | ff, 1.62 V, 70 C, res and cap low | 66.09 | 1.47 | 2.82 | -95 | 119.7 | 100 |
| ss_cold_low_rc | ss, 1.62 V, -10 C, res and cap low | 68.27 | 1.56 | 3.69 | -81 | 92.9 | 72.5 |
| ff_hot_high_rc | ff, 1.98 V, 70 C, res and cap high | 72.28 | 1.41 | 7.56 | -225 | 112.2 | 378.5 |
| sf_cold | sf, 1.62 V, -10 C, nominal passives | 69.61 | 1.39 | 4.60 | -200 | 91.0 | 119.7 |
| fs_hot | fs, 1.98 V, 70 C, nominal passives | 71.22 | 1.50 | 6.25 | -120 | 105.0 | 351.2 |

Every row holds. The transimpedance at ff_hot_low has only 0.09 dB of margin. Before the NMOS
mirror's bypass capacitor went from 6.5 to 8.7 pF it was 65.46 dBohm there, a miss that the
five sign-off corners did not show, so the capacitor was raised. The cost is about 35 ppm more
phase-zero offset at ss_hot.
