Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases by hand and reported only faults they could show. The table keeps each failing
case, its severity, what we changed, and the test or run in this project that covers it.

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
     - PMOS mirror at L 0.15 um, input device bypassed at its gate, bypassed degeneration in
       the NMOS mirror, RC lead in the gain stage.
     - tia_bandwidth, phase_zero_ppm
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

Second reading of the plan
--------------------------

A second reading of the plan added five cases, kept here under S1 to S5.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by

   * - S1
     - The duty row uses a clean sine, while the real drive-port waveform is limited by the
       amplifier.
     - moderate
     - A steady bench runs the whole oscillator at its working amplitude and measures the
       clock there. The duty was 51.5% at tt on the first circuit's schematic (steady bench,
       ``signoff sim`` at tt).
     - buffer_duty_oscillating at every corner; supply_power_oscillating at tt
   * - S2
     - Trim code 11 raises every stage current by 75% and can collapse the input stack at
       1.62 V.
     - serious
     - The first-cut core lost its loop gain there (0.34 at ss_hot). The present core keeps
       4.7 or more, so the trim legs stay on ibias.
     - loop_gain_trim11 at ss_cold and ss_hot with an 800 ohm resonator
   * - S3
     - Input noise exceeds 10 pA/rtHz once the 530 ohm source and 1 pF are included.
     - serious
     - Held and still open. The mirrors carry the full input current for bandwidth, and the
       noise note shows why the boosted input would not lower the input device's term.
     - input_noise (missed, pending)
   * - S4
     - The planned poles give about 1.3 GHz, not 1.45 GHz, and a 0.1 mA mirror diode
       cannot reach 4 GHz beside a wide common-gate drain.
     - serious
     - Held for the plan. The bleed was dropped, and the NMOS mirror's bypassed degeneration
       lifts the response above 220 MHz.
     - tia_bandwidth at every corner; the crossing runs in the notes
   * - S5
     - A degenerated bleed needs its gate near ground at 1.62 V.
     - serious
     - The bleed was dropped. The pbias reference has 0.15 V of degeneration, and pbias is
       printed at every corner (0.31 V at ss_cold).
     - headroom.pbias_v and saturation_headroom at every corner

Review of the first circuit
---------------------------

The first whole circuit was read as netlists, operating points and waveforms, with cases the
project did not hold. Its findings 9 to 13 follow.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by

   * - 9
     - The oscillator does not run where the phase-zero row looks: -669 ppm at tt at 0.94 Vpp
       against a phase zero of -149 ppm (steady and loop benches on the first circuit's
       schematic), because the loop gain of 6 is spent clipping the class-A gain stage and
       overdriving the TIA.
     - serious
     - Amplitude control on the TIA (a switch near ground, AC-coupled across Rf, driven by a
       swing detector at tia_out), so that no stage clips, and more lead in the NMOS mirror and
       the gain stage to pay for its capacitance. Attempts are in the running-frequency note.
     - running_ppm on the steady bench at every corner (own row): -392 to +63 ppm on the
       extracted core
   * - 10
     - The pre-amplifier's current gain is about 1.1, not 2, and the 441 MHz transimpedance
       sits on a 3 dB peak, so the bandwidth against the peak is below the row's.
     - moderate
     - The tia bench prints the peaking, the -3 dB frequency against the peak and the current
       gain at 10 MHz and 441 MHz. tia_bandwidth keeps the low-frequency reference, and the
       README and datasheet give the other figures beside it. The input stage is redesigned
       with the noise row.
     - tia bench, printed figures (no gate)
   * - 11
     - The clock buffer chatters near 1 GHz with no signal, and clk_out carries a spurious
       clock before the resonator starts. On a supply with 1 nH and 0.5 ohm in each rail the
       old buffer toggled clk_out 936 to 1,253 times in 300 ns at four corners (quiet bench,
       extracted core).
     - serious
     - A hold copy of the second stage latches the chain with clk_out at a rail, the 4 pF
       decoupling capacitor gets 25 ohm in series against the bond-wire ring, and the first two
       stages take a filtered supply (buffer note and its chatter note).
     - buffer_quiet on the quiet bench at every corner (own row, at most 10% of vdd): 0.00 to
       0.01% on the extracted core, and the buffer bench rows

   * - 12
     - The TIA source's servo is a feedback loop with no stability run.
     - moderate
     - A step-response bench on the wired core, with the overshoot held to 20% (a two-pole
       loop that overshoots 20% keeps at least 48 degrees of margin).
     - tia_servo_overshoot at every corner (own row)
   * - 13
     - The noise budget rested on the dropped bleed, and the noise note gave 2.5 times the
       long-channel thermal noise for every device.
     - serious
     - input_noise stays pending with three recorded attempts until the input stage is
       redesigned. The noise note now gives gamma_eff per device (1.2 for the PMOS mirror and
       the input device, 1.8 for the NMOS mirror).
     - input_noise (pending)

Review of the input stage for the noise row
-------------------------------------------

Before the boosted common-gate input was sized, its plan was read again against the
specification alone, by hand and without simulation. Its findings 14 to 21 follow, with what
the built stage does about each.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - A booster whose output drives the common-gate gate directly sets the gate at its trip
       point, so the common-gate current no longer follows ibias or the trim bits (about 40 uA
       at ss_cold and 110 uA at ff_hot for a 75 uA design point), and the TIA source no longer
       balances the mirror.
     - serious
     - The common-gate gate is biased from vcg through 160 kohm and driven through a 2 pF
       coupling capacitor. The booster's NMOS gate comes from a replica fed by pbias, so the
       booster current follows ibias too.
     - headroom bench (every device's current at ss_cold and ss_hot); tia.tia_out_v at every
       corner
   * - 15
     - With en low a booster on vdd keeps drawing 1.3 mA and pulls tia_in to vss.
     - serious
     - Fixed by 14: with ibias zero the replica gives the booster's NMOS no gate voltage and
       the common-gate gate has no bias.
     - enable_off_current at every corner (own row, at most 20 uA)
   * - 16
     - At 0.25 to 0.30 Vpp on res_drv the motional current peaks at 0.21 to 0.25 mA, several
       times the common-gate current, so the input device is cut off for part of each cycle
       and the stages after it run far from their small-signal phase.
     - serious
     - The common-gate branch runs at 0.1 mA at tt, and the gain stage's gain (set by its
       load over its degeneration) is lowered, so that the amplitude control holds res_drv near
       0.15 Vpp. The buffer bench drives 0.1 Vpp, below the smallest working amplitude. Some
       clipping remains at the ss corners; its cost is in the running frequency.
     - running_ppm and buffer_duty_oscillating on the steady bench at every corner; the buffer
       rows at 0.1 Vpp
   * - 17
     - The pole budget with the new PMOS diode pole gives about 1.14 GHz, below the 1.2 GHz
       row, and about 80 ppm more lag.
     - serious
     - The PMOS mirror stays at L 0.15 um with a small diode, and the NMOS mirror's bypassed
       degeneration still peaks the response near 441 MHz.
     - tia_bandwidth and phase_zero_ppm at every corner, extracted
   * - 18
     - The booster's gate and Miller capacitance at res_sns raise the admittance that turns its
       voltage noise into input current noise, which could put the row above 10 pA/rtHz at
       ff_hot.
     - serious
     - The booster is sized by the noise bench's per-device contributions, not by its gm alone
       (noise note), at L 0.2 um for gain.
     - input_noise at every corner, extracted
   * - 19
     - The plan's power saving compared against a pre-amplifier current that its own budget
       does not hold.
     - moderate
     - The booster's 2 mA is paid for by the half-current gain stage.
     - supply_power and supply_power_oscillating at tt
   * - 20
     - The booster and the common-gate current are self-biased blocks whose start-up no bench
       follows.
     - moderate
     - Both hang off pbias through replicas, so they start with the bias. The whole-circuit
       start from a supply ramp is the start record (outside CI).
     - startup_growth at tt; bias_start, bias_start_enable, bias_start_slow_ramp; the start
       record
   * - 21
     - A booster feedback resistor of a few kohm would add as much noise as the sink.
     - moderate
     - The bias resistors are 160 kohm. The noise bench shows each below 0.2 pA/rtHz.
     - input_noise (per-device table in the noise note)

Review of the drawn core and the model
--------------------------------------

The drawn core and the model (main at b03a328) were read as cells, benches, the pending list
and the steady bench's waveforms. Its findings are kept here as 22 to 26.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - bias_start reads 0.00 us at every corner, because the bias is within 5% before vdd
       reaches 90% of a 1 us ramp, so the row sees no start-up.
     - moderate
     - Two cases that can take time, on the same 2 us limit: en rising at a steady supply, and
       a 100 us supply ramp. The 100 us ramp also reads 0.00 us, but it fails when the bias
       never starts, and it catches the planted start-up fault.
     - bias_start_enable and bias_start_slow_ramp at every corner (own rows); the
       startup_gate_slow_ramp fault
   * - 23
     - The trim codes lower the loop gain at the ff corners, so a trim meant for resonators of
       higher loss does the opposite.
     - serious
     - Cause separated on transistors (trim note): every gain is set by a ratio, so a larger
       ibias raises none of them and only loads the stages harder. Not repaired. A trim that
       switches a gain-setting resistor is an architecture change.
     - record_trim_ff in signoff/pending, with the transistor figures in the trim note
   * - 24
     - The working amplitude is about 19 dB below the reference's oscillators, which holds
       the phase-noise floor estimate at -139 dBc/Hz.
     - moderate
     - The boosted input lowers the noise factor. Its clipping limit (finding 16) lowers the
       amplitude further, so the floor gains less than the noise row does.
     - phase_noise_floor (stretch, printed)
   * - 25
     - The flicker corner of the estimate, 1.7 to 4 MHz, comes mostly through the 5 x 0.5 um
       bias-mirror devices.
     - moderate
     - The bias mirror's diode and copy and the gain stage's copy of nbias are 20 x 2 um and
       50 x 2 um.
     - phase_noise bench's flicker corner, before and after in the phase-noise note
   * - 26
     - CI spends two 600 s transients per corner, one repeated inside the phase-noise bench.
     - moderate
     - The steady and phase-noise benches size their kick from a coarse run of the circuit
       itself and run 1.6 us and 1.0 us (running and phase-noise notes).
     - CI run time, printed by .ci/run

Review of the boosted input
---------------------------

The boosted input (main at 0d2d7cb) was read as cells, benches, notes and the steady bench's
waveforms, and checked with held-out runs on the package network. Its findings are 27 to 34.
Findings 35 to 39 come from a reading of the plan's section on the package and the carrier
against the same cells.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - With no resonator on the package network res_drv rings at 1.3 to 2.4 GHz at every
       corner and clk_out toggles at four. With the resonator, ff_hot started at 2.23 GHz from
       a small kick, and at working amplitude the 4th and 5th harmonics rose to -7 dBc.
     - serious
     - The drive stage (gain-stage load and degeneration, clock buffer) on its own vdd_drv and
       vss_drv pins, and 53 pF of damped decoupling on the front end's rails (package note).
     - package_loop_gain, package_start_spur and package_start_ppm (with code 11 and en
       cases), buffer_quiet, clock_interval_min and clock_interval_max, every corner
   * - 28
     - saturation_headroom at ss_hot fell to -6.1 mV on xgps, the copy that feeds the gain
       stage's replica.
     - moderate
     - XGK and its replica XGRK take part of XG's current past the degeneration, so gb sits
       about 0.3 V lower (headroom note).
     - saturation_headroom in duftia_schematic.toml, every corner
   * - 29
     - The oscillator runs with its common-gate input cut off for part of every cycle, so
       res_drv is flat-topped, the amplitude is set by the cut-off and not by the amplitude
       control, and the 2nd harmonic at res_drv is about -5 dBc.
     - serious
     - Not repaired here. A class-AB input within the noise row is the carrier step, planned
       after the package fix (finding 39).
     - harmonics_oscillating, in signoff/pending with its figures
   * - 30
     - The phase-noise estimate took the carrier current from a linear formula and the
       resonator at the small-signal phase zero, optimistic by 1 to 3 dB at the ss corners.
     - moderate
     - The estimate reads the motional current from the steady transient and evaluates the
       ports at the running frequency. The linear figures are printed beside it.
     - phase_noise bench (imot_ua and the linear figures), phase-noise note
   * - 31
     - The crossings record predates the boosted input.
     - moderate
     - Rerun on the fully drawn circuit.
     - open, listed in signoff/pending (record_crossings)
   * - 32
     - Standby current grew to 14.3 uA at ff_hot.
     - moderate
     - Each block's share printed and the paths cut once the bias and buffer are drawn.
     - enable_off_current (20 uA) today; the 1 uA row is not built yet
   * - 33
     - The pre-amplifier's current gain is 2.4 at 10 MHz against a width ratio of 4, and it
       moves with the copy's Vds at every corner.
     - moderate
     - Printed at every corner by the tia bench.
     - tia bench (preamp_gain_10m, preamp_gain_441m)
   * - 34
     - The front end peaks 6.4 to 7.6 dB over its 10 MHz transimpedance, so against the peak
       its bandwidth is under 1.2 GHz at the ss corners, and the peak is gain where the package
       loop rang.
     - moderate
     - Printed with the peak's frequency. The package loop's margin came from the drive pins
       and the decoupling, so the peak was not reshaped here.
     - tia bench (peaking_db, bw_peak_ghz)
   * - 35
     - The plan's loop was the ground bond alone, but the ring survives an ideal ground bond,
       because the booster's PMOS turns supply bounce into input current.
     - serious
     - Both rails measured: the transfer from each rail to the input-referred current at every
       corner (package note). The gain stage's current, not the booster's, is what bounced them.
     - package_loop bench (vdd_in_ma_v and vss_in_ma_v figures)
   * - 36
     - A pole at 1.5 GHz or a 100 ohm drive resistor gives about 5 dB for about 165 ppm at
       441 MHz, far short of the 21 dB that ff_hot needed.
     - serious
     - A budget of the loop from 0.44 to 2.5 GHz at every corner and at code 11 before
       choosing (package note). The chosen fix costs no phase at 441 MHz.
     - package note, package_loop_gain and package_loop_gain_trim11
   * - 37
     - The spur rule exempted harmonics, while the package ring locked onto the 3rd to 5th.
     - serious
     - The 2nd to 5th harmonics at res_drv below -25 dBc, and one clock edge per carrier period
       over 1 us, on the steady bench in the package.
     - harmonics_oscillating (pending, finding 29), clock_interval_min, clock_interval_max
   * - 38
     - One Tian break at res_drv, a kick that gives the carrier a head start, and one bond value
       could pass a bad part.
     - serious
     - Breaks at the booster and at every bond node, a ring-down after a rail step, starts from
       the supply ramp and from en with no kick, and code 11 at ff_hot. The bond-value record
       is later work.
     - package_loop and package_start benches; the bond and port-capacitance record is listed
       in signoff/pending (record_package_margin)
   * - 39
     - The carrier budget failed between the parts: the gain stage clips near 0.2 Vpp, a class-AB
       input needs two mirrors on each half, and the second path's noise takes ff_hot near
       11 pA/rtHz.
     - serious
     - The carrier step is planned after the package fix, with the gain stage re-budgeted at
       ss_cold and the noise of both paths before sizing.
     - harmonics_oscillating (pending)

Review of the package fix
-------------------------

One reviewer read the specification, the plan's section on the package and the carrier,
findings 27 to 39, the cells with the drive stage on its own pins, and the new benches, by
reading only. These are its findings, 40 to 44, each with the run made on it afterwards.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 40
     - The package model has no coupling between bonds, while the split rests on the drive
       current leaving the front end's bonds. Copies of the package_loop deck (schematic core)
       with the vss and vss_drv bonds, and the vdd and vdd_drv bonds, coupled by k gave a
       booster loop of 0.24 (k = 0.05) and 0.50 (0.1) at tt, and 0.95 (0.05), 1.44 (0.1) and
       3.3 (0.3) at ff_cold.
     - serious
     - Not repaired. The datasheet states the bonding rule (drive pins on another side of the
       die than vdd, vss and res_sns), and the margin against coupling is open.
     - record_bond_coupling in signoff/pending, with these figures
   * - 41
     - The buffer's NMOS bodies were on vss_drv, so a drawn buffer would tie the two grounds
       through the substrate; cross-domain ESD capacitance joins them too. With 1 pF and 2 ohm
       between vss and vss_drv the booster loop reads 1.52 at tt and 3.9 at ff_cold
       (3.2 to 3.8 GHz).
     - serious
     - The buffer's bodies moved to the substrate (vsub, tied to vss). The ESD network between
       the grounds is the integrator's, and its capacitance is an open limit.
     - record_bond_coupling in signoff/pending, with these figures
   * - 42
     - The kit's models are quasi-static, so a 10 um channel used as decoupling is an ideal
       capacitor in simulation but loses its middle above about 0.5 GHz in silicon.
     - serious
     - The decoupling units use L 2 um (20 fingers of 20 um), which moves that corner to about
       10 GHz. The booster's gate resistance is not modelled.
     - package_loop_gain (extracted core); the gate resistance is not covered
   * - 43
     - The package start's carrier_ppm is a spectral estimate with no check that the window
       has settled, at a 10 ps step whose -64 ppm error is not corrected.
     - moderate
     - The row reads duftia.running's run_ppm, which refuses a window whose swing or
       frequency still moves, and prints the step error beside it.
     - package_start_ppm rows
   * - 44
     - At trim code 11 and 1.62 V several devices leave saturation: xmp1 by -209 mV (ss_hot)
       and -85 mV (ss_cold), xmn1 by -58 and -11 mV, xgps by -19 mV at ss_hot (headroom deck
       with trim0 and trim1 high, schematic).
     - moderate
     - Not repaired. The common-gate replica's PMOS source was already the thinnest device at
       code 00 (53 mV at ss_hot).
     - record_trim_headroom in signoff/pending
