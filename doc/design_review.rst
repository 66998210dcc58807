Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases by hand and reported only faults they could show. A second reading of the plan
added cases 9 to 13. The table keeps each failing case, its severity, what we changed, and the
test or run in this project that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With one PMOS mirror the loop has three inversions, so it decays, while Tian's T
       (= -L) would read as a healthy loop gain.
     - serious
     - PMOS then NMOS mirror (four inversions). The loop measure takes L = -T and counts only
       a zero-phase crossing with a positive real part.
     - loop bench and its pytest cases (+3 and -3 times a series RLC); startup_growth;
       tia.amp_phase_deg
   * - 2
     - The common-gate input stack did not fit 1.62 V, and headroom was checked at ss_cold
       only.
     - serious
     - Resistor sink at 0.3 V, short mirrors, headroom table at ss_cold and ss_hot.
     - headroom bench at every corner; the table in the headroom note
   * - 3
     - Mirror and input poles were left out of the bandwidth and phase budgets.
     - serious
     - Mirrors at L 0.15 um, input device bypassed at its gate, RC lead in the gain stage.
     - tia_bandwidth, phase_zero_ppm (bandwidth still missed, see the pending list)
   * - 4
     - A 2.0 mA gain stage clips below 0.4 Vpp at 80 ohm.
     - serious
     - The gain stage runs at 2.3 mA into 120 ohm, set by the mirror through an AC-coupled
       gate, never by the DC level of tia_out.
     - supply_power; tia.gain_ma at every corner
   * - 5
     - bias_start could not see a dead beta-multiplier at ss_cold.
     - serious
     - Reference from an operating point with .nodeset at the running state, a 3 us window,
       no t_start without a start, start-up current printed.
     - bias_start; the start-up gate fault
   * - 6
     - The oscillator bench could saturate before its kick.
     - moderate
     - Start from the operating point with the bias printed, kick at t = 0 to about 1 mV.
     - startup_growth
   * - 7
     - The TIA phase margin would be judged only on the stage schematics.
     - moderate
     - duftia_core brings tia_in and tia_fb out, so tia_loop breaks the real net.
     - tia_phase_margin
   * - 8
     - bias_start with the resonator would ring for 3 us and cost CI time.
     - moderate
     - bias_start keeps both 1 pF ports and drops the motional branch.
     - CI run time, printed by .ci/run
   * - 9
     - The duty row uses a clean sine, while the real drive-port waveform is limited by the
       amplifier.
     - moderate
     - Not built yet: a buffer run driven by the transistor core in steady state.
     - pending list (buffer_core)
   * - 10
     - Trim code 11 raises every stage current by 75% and can collapse the input stack at
       1.62 V.
     - serious
     - Not built yet: loop gain on transistors at code 11 at both 1.62 V corners.
     - pending list (trim_11)
   * - 11
     - Input noise exceeds 10 pA/rtHz once the 530 ohm source and 1 pF are included.
     - serious
     - Held. The first-cut mirrors carry 0.6 mA and 1.3 mA for bandwidth, which costs noise.
       The gm-boosted, low-current input is the next step.
     - input_noise (missed, pending)
   * - 12
     - The planned poles give about 1.3 GHz, not 1.45 GHz, and the 0.1 mA mirror diode
       cannot reach 4 GHz beside a wide common-gate drain.
     - serious
     - Held. We dropped the bleed so the diode carries the full input current, which moves
       its pole above 3 GHz. The input pole stays near 1.5 GHz.
     - tia_bandwidth (missed, pending)
   * - 13
     - A degenerated bleed needs its gate near ground at 1.62 V.
     - serious
     - The bleed was dropped. Every PMOS source has 0.15 V of degeneration, and pbias is
       printed at every corner.
     - headroom.pbias_v at every corner
