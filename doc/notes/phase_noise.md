# Phase-noise estimate

The phase_noise bench gives a Leeson-type estimate of the oscillator's phase noise. It follows
the LTI phase-noise model for series-resonant lateral MEMS oscillators in "Design and
Phase-Noise Modeling of Temperature-Compensated High Frequency MEMS-CMOS Reference Oscillators"
(S. H. Miri Lavasani, Georgia Institute of Technology, 2010), chapter 6, sections 6.4.1 to
6.4.3. ngspice has no periodic noise analysis, and its devices make no noise in a transient, so
we cannot simulate the spectrum of the running oscillator. The estimate combines a .noise run, an
AC run on the ports and the amplitude of a transient instead. Every line that the bench prints
says that it is an estimate.

The locked rows phase_noise_1khz (at most -85 dBc/Hz) and phase_noise_floor (at most -150
dBc/Hz) are stretch rows and gate nothing.

## The bench

phase_noise is a command bench (`python3 -m duftia.phase_noise`) whose `cell` lists
duftia_bias, duftia_core and duftia_buffer, so $SIGNOFF_NETLIST holds all three blocks (with one
block listed it holds that block alone). At each corner the command runs three decks, one after
another, in the run's folder. Each deck is copied there with $SIGNOFF_HEADER and
$SIGNOFF_NETLIST included after its title line, and every deck instantiates
cells/duftia_top.spice. The clock load of the steady deck (sky130_fd_sc_hd__inv_8) is copied
from the kit's standard-cell netlist. A non-zero ngspice exit, any log line with "error", a
missing or garbled result file or a dead bias ends the command with status 2 and no figures.

| Deck | Analysis | Gives |
|---|---|---|
| benches/phase_noise_noise.spice | operating point, .noise at 441 MHz, .noise from 10 Hz to 1 GHz with device parts | ibias, in_pa, flicker corner |
| benches/phase_noise_ports.spice | AC at 441 MHz, 1 A into one port at a time, 1 pF on each port | Rin, Rout, C0 at each port, RF |
| benches/phase_noise_steady.spice | 1.0 us transient of the whole oscillator with the resonator model and the clock load, 10 ps largest step, after a coarse run that sizes the kick | run_vpp, run_ppm, run_step_ppm (duftia.running) |

The noise deck repeats the noise bench's source (noiseless 530 ohm, DC-blocked, 1 pF). The
steady deck is the steady bench's circuit through duftia_top, so the core is the extracted one
unless `--schematic` is given, and the run_vpp line names which. signoff reads the number after
"name =" when a space follows it and ignores the words behind it. A comma straight after the
number left the value unread in a `signoff sim` run, so the words go in parentheses.

The estimate reads only the amplitude of the transient, so the steady deck runs 1.0 us at a 10 ps
largest step. Its kick is sized from a coarse run exactly as in the steady bench (running note),
which brings the swing within 0.2% of the steady bench's by the last 100 cycles. run_ppm is still
printed as a check, but the 10 ps step lowers it by (w h)^2/12, 64 ppm, and duftia.running prints
that figure for the window as run_step_ppm. run_ppm is therefore about 48 ppm below the steady
bench's run_ppm, which runs at 5 ps. A corner took about 3 minutes on the shared machine, against
11 to 12 minutes with the earlier 2.4 us run at 5 ps.

## Equations

The noise is the amplifier's input-referred current noise density at 441 MHz plus the motional
resistance's own noise, S = in^2 + 4kT/Rm, with T the corner temperature. The noise factor is
F = S / (4kT/Rm), referred to that temperature rather than 290 K.

The carrier is the short-circuit current of the motional branch at series resonance,
I = run_vpp / (2 Rm), peak. Its available power is Ps = I^2 Rm / 8 (carrier_dbm). The available
noise power of the same Norton source is FkT = S Rm / 4, so FkT / 2Ps = S / I^2.

First order, section 6.4.2 (its equations for L(f) and QL):

    L(f) = 10 log10[ FkT/(2 Ps) (1 + fc/f) (1 + (f0 / (2 QL f))^2) ]
    QL = Q Rm / (Rm + Rin + Rout)

with f0 = 441 MHz, Q = 1,100 and Rm = 530 ohm. The bench prints this at 1 kHz as
l_1khz_first_dbc, and QL as q_loaded_first. With Rin = Rout = 0 it is the ideal-resonator form
of section 6.4.1.

Second order, section 6.4.3: we solve the network of its Fig. 6.6 numerically rather than use
the closed forms that follow from it, which assume C0 much larger than the amplifier's own
capacitances. The amplifier is a Thevenin source RF i_x behind Rout, with i_x the current into
Rin. Each port carries C0, the 1 pF of the resonator model plus the amplifier's own capacitance,
which section 6.4.3 also absorbs into C0. The loop transmission T(w) is normalised to exactly 1 at
its phase zero w_osc, since the loop gain has compressed to one in steady state (RF equal to the
total loss in the dissertation). Then

    L(f) = 10 log10[ FkT/(2 Ps) (1 + fc/f) |1 / (1 - T(w_osc + 2 pi f))|^2 ]

averaged over the two sidebands. The bench prints this at 1 kHz as l_1khz_dbc, the row's
figure. q_loaded is (w_osc / 2) |d phase(T) / dw|. For a loop with no C0 and a real RF the two
forms agree exactly, which the pytest cases check. floor_dbc is the far-out asymptote of both,
10 log10(S / I^2).

The port figures come from the AC deck. Each port's admittance Y = 1/Z gives R = 1 / Re(Y) and
C0 = Im(Y) / w. RF = Zf Rin Rout / (Zsns Zdrv), with Zf the open-loop res_drv voltage per ampere
into res_sns. RF is complex, and we keep its phase in T. With it, the model's phase zero and
small-signal loop gain (osc_ppm and loop_gain) land on the loop bench's f_offset_ppm and
loop_gain, which checks the port figures.

The flicker corner fc is the highest frequency at which the devices' flicker parts of the output
noise at res_drv (the *1overf vectors of ngspice's noise parts, summed in power) equal the rest
of it. We did not take the corner from the input-referred spectrum. Below some tens of MHz that
spectrum rises with the amplifier's falling low-frequency gain rather than with flicker noise
(0.53 nA/rtHz at 1 MHz and 0.33 mA/rtHz at 100 Hz at tt), and it would put the corner near
45 MHz.

## Results

Extracted core, bias and buffer from their schematics (they have no layout), from
`signoff run signoff/duftia.toml` at commit 9c07e7f, all five corners:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| l_1khz_dbc (dBc/Hz, row at most -85) | -56.4 | -54.7 | -58.1 | -53.9 | -57.4 |
| floor_dbc (dBc/Hz, row at most -150) | -139.1 | -139.4 | -140.7 | -138.2 | -139.0 |
| l_1khz_first_dbc (dBc/Hz) | -56.2 | -55.6 | -59.2 | -53.9 | -57.2 |
| in_pa (pA/rtHz) | 25.8 | 23.2 | 25.8 | 26.3 | 31.4 |
| noise_factor_db (dB) | 13.5 | 13.1 | 12.9 | 14.2 | 14.6 |
| flicker_khz (kHz) | 2551 | 2902 | 1735 | 3952 | 2196 |
| r_in_ohm / c0_sns_pf | 78.1 / 1.32 | 93.8 / 1.32 | 86.3 / 1.33 | 62.5 / 1.30 | 64.3 / 1.33 |
| r_out_ohm / c0_drv_pf | 116.5 / 1.41 | 131.9 / 1.35 | 137.1 / 1.36 | 98.9 / 1.40 | 100.5 / 1.46 |
| rf_kohm / rf_phase_deg | 4.53 / 28.6 | 6.95 / 14.0 | 7.35 / 11.7 | 2.80 / 43.5 | 2.30 / 35.7 |
| q_loaded_first / q_loaded | 805 / 800 | 772 / 594 | 774 / 570 | 843 / 838 | 839 / 861 |
| loop_gain / osc_ppm (model) | 5.56 / -69.0 | 7.01 / -303.2 | 7.27 / -332.8 | 3.72 / 140.4 | 3.06 / 45.1 |
| run_vpp (V) / run_ppm | 0.251 / -144.6 | 0.235 / -376.5 | 0.303 / -393.7 | 0.230 / 61.9 | 0.302 / 14.1 |
| carrier_dbm (dBm) | -24.3 | -24.9 | -22.7 | -25.0 | -22.7 |
| ibias_ua (uA) | 50.4 | 35.6 | 45.4 | 58.7 | 77.4 |

The model's loop gain and phase zero agree with the loop bench's loop_gain and f_offset_ppm in
the same run (5.56 and -69 at tt, 3.06 and 45 at ff_hot, 7.27 and -332 at ss_hot), and run_vpp
and run_ppm with the steady bench's, which checks the port and amplitude inputs. At the ss
corners the phase zero lies furthest from series resonance, and there C0 lowers the loaded Q
from 772 and 774 (first order) to 594 and 570. The flicker corner is 1.7 to 4.0 MHz.

The shorter amplitude run changes these figures by less than 0.02 dB. `signoff sim
signoff/duftia.toml phase_noise --corner C --samples 0` on the extracted core, before at b03a328
(2.4 us at 5 ps, 25 fC kick) and after at ad16372 (1.0 us at 10 ps, sized kick):

| Figure | tt before | tt after | ff_hot before | ff_hot after |
|---|---|---|---|---|
| l_1khz_dbc (dBc/Hz) | -56.376 | -56.367 | -57.434 | -57.422 |
| floor_dbc (dBc/Hz) | -139.067 | -139.058 | -139.018 | -139.006 |
| run_vpp (V) | 0.2514 | 0.2511 | 0.3023 | 0.3019 |
| run_ppm | -144.6 | -192.0 | 14.1 | -34.3 |
| run_step_ppm | | -64.0 | | -64.0 |
| Run time (s) | 694 | 177 | 647 | 174 |

run_vpp is 0.1% lower, the rest of the old run's settling (running note), which raises both
figures by 0.01 dB. run_ppm moves by the 48 ppm of the coarser step and about 1 ppm of settling.
The noise and port figures are the same to every printed digit. At ss_cold, ss_hot and ff_cold
(after only, same command) l_1khz_dbc came to -54.70, -58.03 and -53.92 dBc/Hz and floor_dbc to
-139.38, -140.63 and -138.16 dBc/Hz, within 0.1 dB of the rounded results table above, at 160 to 176 s a
corner.

Before the duty servo, runs of `signoff sim` at tt (in the project's configuration) and at
ff_hot and ss_hot (scratch configurations of the same bench) gave the same two figures within
0.1 dB.

Both stretch rows are missed. A reader can redo l_1khz_dbc from the printed inputs as floor_dbc
+ 10 log10(fc / 1 kHz) + 20 log10(f0 / (2 q_loaded 1 kHz)), which at tt is -139.1 + 34.1 + 48.8 = -56.2 (the loop itself gives -56.4).

- The floor is set by the noise against a small carrier. The amplitude control holds res_drv
  near 0.25 to 0.30 Vpp, -24 to -23 dBm of available carrier power. At that swing the motional
  resistance's own noise alone gives -152.6 dBc/Hz at tt, so -150 needs F below about 2.6 dB
  (in near 5 pA/rtHz) or a larger swing. Each doubling of the swing gains 6 dB.
- At 1 kHz the flicker corner of 1.7 to 4.0 MHz, far above f0 / (2 QL) of 256 to 387 kHz, puts
  the whole close-in region on the 1/f^3 slope. The flicker comes through the bias. At tt and 2.5
  MHz, the core's nfet bias mirror (the ibias diode and its copy XMN1 in duftia_mirror, 5/0.5 um)
  gives 38% of the output noise, and the bias block's nfet diode XM1 another 5%. The stretch
  target of -85 dBc/Hz would need fc near 2.4 kHz at the present floor and Q.

## What the estimate leaves out

- There is no simulated spectrum. The figures follow from small-signal .noise and AC at the
  operating point and from one amplitude. The large-signal cycle, in which the amplitude control
  compresses the gain stage, changes Rin, Rout and the noise, and none of that is seen.
- Flicker noise reaches the close-in phase noise through the corner fc, as in Leeson's model.
  The real upconversion depends on the waveform's symmetry and the amplifier's nonlinearity (the
  LTV and NLTI models of sections 6.2 and 6.3), which the LTI model does not have. l_1khz_dbc is
  dominated by fc and is the least certain figure.
- The resonator contributes its thermal noise only. Its mechanical noise, its nonlinearity and
  temperature fluctuation are left out, as is the feedthrough capacitance (below 10 fF, as
  section 6.4.3 argues).
- The noise of the supply, of the bias through the enable and trim pins, and of the clock buffer
  at clk_out is not part of the estimate, although the buffer loads res_drv in all three decks.
- The carrier current assumes the motional branch at series resonance and is not corrected for
  the running offset. At tt (-145 ppm) the branch's reactance is 168 ohm, so the current is 0.4
  dB below the one assumed. At ss_hot (-393 ppm) it is 458 ohm and 2.4 dB, so the figures there
  are that much optimistic.

## With the boosted input

In the sign-off run at commit fe2e3d1 (extracted core) the estimate gives l_1khz_dbc of -67.6
(tt), -68.1 (ss_cold), -69.9 (ss_hot), -64.0 (ff_cold) and -66.6 dBc/Hz (ff_hot), and floor_dbc
of -141.4, -142.2, -143.0, -139.6 and -140.9 dBc/Hz. The flicker corner (flicker_khz) fell from
1.7 to 4.0 MHz in the run at commit 9c07e7f to 262 to 519 kHz (tt 361 kHz), after the bias
mirror's diode and copy grew from 5 x 0.5 um to 20 x 2 um and the gain stage's copy of nbias to
50 x 2 um. The input noise fell by about 11 dB, but the floor gains only 2 to 4 dB, because the
working amplitude fell from 0.25 to 0.30 Vpp to 0.09 to 0.15 Vpp (design review, finding 16).
Both stretch rows stay missed. At ss_hot the running offset is -423 ppm, so the carrier-current
caveat above applies with more weight there.

## At the running point

The estimate now reads the carrier from the running oscillator. The phase_noise bench runs its
steady deck first, takes the peak of the motional branch's current at the fundamental over the
last 100 cycles (imot_ua) and the running frequency with its step error taken off, and then
evaluates the ports at that frequency instead of 441 MHz. The loop of Fig. 6.6 is scaled to one
at the running frequency. The earlier way, the carrier current from run_vpp / 2 / Rm and the
loop at its small-signal phase zero, is printed beside it under names with "linear" in them.

`signoff run signoff/duftia.toml` at commit 4baabb4 (extracted core, phase_noise bench,
estimate), both ways from the same run:

| Corner | Motional current, read / linear (uA) | L at 1 kHz, new / linear (dBc/Hz) | Floor, new / linear (dBc/Hz) | Loaded Q, new / linear |
|---|---|---|---|---|
| tt | 89.7 / 118.4 | -65.6 / -68.4 | -139.7 / -142.1 | 795 / 857 |
| ss_cold | 71.2 / 119.0 | -63.1 / -68.8 | -138.4 / -142.8 | 569 / 753 |
| ss_hot | 94.4 / 153.3 | -65.0 / -71.0 | -139.7 / -143.9 | 500 / 756 |
| ff_cold | 77.6 / 93.8 | -63.4 / -64.7 | -138.5 / -140.2 | 871 / 791 |
| ff_hot | 108.2 / 129.0 | -66.0 / -67.4 | -140.1 / -141.6 | 874 / 839 |

The linear figure overstated the carrier by 20 to 67%, most at the ss corners, for two reasons:
res_drv carries a strong second harmonic, so its peak-to-peak swing overstates the fundamental,
and the drive port's impedance at the fundamental is not the bare 530 ohm. At the ss corners
the oscillator runs 400 to 500 ppm below series resonance, where the loop's phase slope, and
with it the loaded Q, is lower than at the phase zero. The estimate is therefore 1.3 to 6.0 dB
worse at 1 kHz and 1.2 to 4.5 dB worse on the floor than the earlier way, and the stretch rows
stay missed further. The flicker corner is 251 to 511 kHz.
