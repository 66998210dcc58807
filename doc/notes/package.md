# The loop through the package

The resonator's port capacitances return to the board's ground, and the die reaches the board
through bond wires (1 nH and 0.5 ohm in each supply and ground pin, the quiet bench's network).
Every current that the chip draws at GHz bounces its rails against the board, and the input is
referred to the chip's rails while res_sns is held to the board by its port capacitance. This
note measures those loops, gives their gain and phase budget, and records how the margin was
found.

## How it is measured

The package_loop bench puts duftia_top's blocks on the network with no motional branch and
opens the loop by Tian's method at six places in turn: at res_drv, between boost_out and
boost_gate, and at each bond node (vdd, vss, vdd_drv, vss_drv). For each break it reports the
largest |L| at a phase zero of L above 0.6 GHz (`python3 -m duftia.loop --package`), and our own
row holds that to 0.5 at every corner. A break whose phase never reaches zero there reports |L|
where the phase comes nearest to zero. The bench also prints the input-referred current per
volt in series with the vdd and the vss bond, and the ring-down of the rails after a 1 mA step
between vdd and vss.

The bond-node breaks read a return ratio near zero (1e-9 or less) at every corner, before and
after the fix. That is expected and not a margin: on the bond's side of such a break there is
only the bond to an ideal supply, a one-port, so the two sides share no loop and Tian's return
ratio is zero. The loops through the bonds close inside the chip and show at the res_drv and
booster breaks instead. The bond-node breaks are kept because they would show a loop that
reached the board through another path, for example a pin.

## Before: main at 0d2d7cb

Extracted core, one vdd and one vss bond for the whole die, `signoff sim` of the package_loop
bench on a worktree of 0d2d7cb (buffer and bias on the same rails). |L| / phase of L in degrees,
from `python3 -m duftia.loop --budget`:

| Run | Break | 0.44 GHz | 0.6 GHz | 1 GHz | 1.5 GHz | 2 GHz | 2.5 GHz |
|---|---|---|---|---|---|---|---|
| tt | drv | 0.01 / +98 | 0.03 / +49 | 0.07 / -17 | 0.12 / -6 | 0.06 / +8 | 0.03 / -2 |
| tt | boost | 3.88 / +102 | 3.46 / +94 | 3.28 / +46 | 1.99 / -26 | 1.41 / -94 | 1.23 / -162 |
| ss_cold | drv | 0.00 / +44 | 0.01 / +7 | 0.05 / -29 | 0.06 / +35 | 0.03 / +19 | 0.01 / -9 |
| ss_cold | boost | 3.50 / +96 | 3.21 / +84 | 2.43 / +20 | 1.02 / -72 | 0.71 / -167 | 0.64 / +132 |
| ss_hot | drv | 0.00 / +108 | 0.01 / +51 | 0.05 / -9 | 0.05 / +39 | 0.02 / +17 | 0.01 / -10 |
| ss_hot | boost | 3.65 / +97 | 3.39 / +84 | 2.47 / +18 | 1.00 / -77 | 0.71 / -172 | 0.64 / +130 |
| ff_cold | drv | 0.08 / +3 | 0.22 / -31 | 0.54 / -102 | 0.65 / -153 | 0.36 / +174 | 0.10 / +136 |
| ff_cold | boost | 3.78 / +108 | 2.69 / +113 | 5.09 / +107 | 5.16 / +28 | 3.76 / -24 | 3.55 / -68 |
| ff_hot | drv | 0.00 / -72 | 0.00 / -168 | 0.02 / +87 | 0.08 / +28 | 0.11 / +19 | 0.05 / +10 |
| ff_hot | boost | 3.98 / +108 | 3.40 / +103 | 3.48 / +70 | 2.47 / +12 | 1.90 / -32 | 1.91 / -88 |
| ff_hot, code 11 | drv | 0.01 / +156 | 0.04 / +109 | 0.12 / +15 | 0.20 / -50 | 0.17 / -59 | 0.07 / -31 |
| ff_hot, code 11 | boost | 3.86 / +113 | 3.27 / +105 | 2.78 / +79 | 2.31 / +42 | 2.27 / -0 | 2.37 / -55 |

The booster's local loop crosses zero phase with |L| of 2.0 (ss_cold, 1.11 GHz) to 4.3
(ff_cold, 1.74 GHz), and 2.3 at code 11 at ff_hot (1.99 GHz). On an ideal supply the same
loop has 69 degrees of margin at its upper unity crossing (1.38 GHz at tt, boost_loop bench),
so the package takes about 110 degrees of phase from it near 1.3 GHz and raises its gain 2 to
2.5 times at 1 GHz. The rails do not ring down after a 1 mA step (50 mV peak to peak at 2 to
12 ns and still 38 mV at 70 to 80 ns at tt). The res_drv break stays below 0.65, so the ring
is not the oscillation loop through the resonator's drive port, as the quiet ringing note had
assumed.

The transfer from a rail to the input-referred current is 1.0 to 1.2 mA/V from vdd and 1.7 to
1.8 mA/V from vss at 441 MHz, and reaches 7.9 to 8.6 mA/V between 0.6 and 2.5 GHz at every
corner: 1 mV of bounce on either rail looks like 8 uA into res_sns.

## Where the margin came from

Runs on copies of the tt package_loop deck with the schematic core, each change alone (booster
break, largest |L| at a phase zero above 0.6 GHz):

| Change | Booster loop |
|---|---|
| None (schematic core) | 4.09 at 1.69 GHz |
| Ideal vdd bond | 3.95 at 1.18 GHz |
| Ideal vss bond | 0.88 at 1.97 GHz |
| Both bonds ideal | no zero crossing, 0.12 nearest |
| 50 to 100 pF with 2 to 10 ohm across vdd and vss | 4.4 to 4.8 |
| Booster's PMOS on a filtered supply (10 to 50 ohm, 20 to 50 pF) | 3.4 to 4.7 |
| Booster's NMOS source on the board's ground | 3.07 at 2.29 GHz |
| Both port capacitances returned to the chip's vss (diagnostic only) | 3.86 at 2.18 GHz |
| The same with 100 pF and 2 ohm across the rails (diagnostic only) | no zero crossing, 0.77 nearest |
| Gain stage's load and degeneration on their own bonds | 0.37 at 5.1 GHz |

Decoupling on its own makes it worse, and so does a filtered booster supply, because the
current that bounces the rails is the gain stage's, whose class-A current swings by about a
milliampere with res_drv and returns through the same two bonds as the front end. Taking that
current off the front end's bonds removes the loop near 1 to 2 GHz. The drive stage (the gain
stage's load and degeneration, and the clock buffer) therefore has its own vdd_drv and vss_drv
pins.

With separate drive pins the schematic core still crossed zero near 4 to 5 GHz at the fast
corners (ff_cold 1.05 at 5.0 GHz, ff_hot 0.79 at 4.9 GHz, tt 0.75 at 4.3 GHz): the front end's
rails resonate with their two bonds there. 53 pF of MOS decoupling across vdd and vss, each of
eight units behind 12.6 ohm of res_high_po (6.3 ohm in all), damps that resonance, which sits
near 0.5 GHz with a Q near one. Scans with an ideal capacitor gave the same booster figure from
2 to 8 ohm and from 20 to 100 pF at ff_cold (0.41 to 0.51 near 2.3 GHz), so the choice is not
sharp.

Scans and single corners on the schematic core chose the changes. The rows are judged on the
extracted core, which has the wiring capacitance that the schematic lacks.

## After: the extracted core

`signoff sim signoff/duftia.toml package_loop` at each corner, and at trim code 11 at ff_hot,
at commit fbf9e43 (extracted core, drive stage on its own pins, 53 pF of decoupling with
L 2 um units). |L| / phase of L in degrees:

| Run | Break | 0.44 GHz | 0.6 GHz | 1 GHz | 1.5 GHz | 2 GHz | 2.5 GHz |
|---|---|---|---|---|---|---|---|
| tt | drv | 0.00 / -39 | 0.01 / -91 | 0.03 / +145 | 0.05 / -23 | 0.04 / -138 | 0.03 / +146 |
| tt | boost | 3.57 / +98 | 2.69 / +90 | 1.54 / +67 | 0.61 / +63 | 0.54 / +84 | 0.55 / +74 |
| ss_cold | drv | 0.00 / -154 | 0.01 / +140 | 0.02 / -3 | 0.02 / -160 | 0.02 / +117 | 0.01 / +63 |
| ss_cold | boost | 3.14 / +92 | 2.32 / +81 | 1.08 / +59 | 0.58 / +74 | 0.52 / +67 | 0.40 / +56 |
| ss_hot | drv | 0.00 / -112 | 0.01 / +179 | 0.04 / +28 | 0.03 / -135 | 0.03 / +134 | 0.02 / +74 |
| ss_hot | boost | 3.22 / +93 | 2.39 / +83 | 1.12 / +61 | 0.62 / +75 | 0.55 / +66 | 0.42 / +55 |
| ff_cold | drv | 0.00 / +56 | 0.01 / +13 | 0.03 / -82 | 0.12 / +157 | 0.14 / +19 | 0.08 / -69 |
| ff_cold | boost | 4.13 / +106 | 3.14 / +98 | 2.01 / +81 | 1.15 / +58 | 0.49 / +48 | 0.36 / +103 |
| ff_hot | drv | 0.00 / +57 | 0.00 / +5 | 0.02 / -101 | 0.08 / +126 | 0.07 / +5 | 0.05 / -83 |
| ff_hot | boost | 3.80 / +106 | 2.88 / +98 | 1.79 / +81 | 0.96 / +65 | 0.51 / +71 | 0.49 / +91 |
| ff_hot, code 11 | drv | 0.00 / +64 | 0.00 / +15 | 0.02 / -89 | 0.07 / +150 | 0.07 / +36 | 0.05 / -51 |
| ff_hot, code 11 | boost | 3.63 / +111 | 2.78 / +103 | 1.76 / +89 | 1.03 / +75 | 0.58 / +76 | 0.50 / +100 |

Largest |L| at a phase zero above 0.6 GHz (the package_loop_gain row, at most 0.5), and the
ring-down after a 1 mA step between vdd and vss, same runs:

| Corner | Worst break | Drive-port break | Rails, 22-32 ns / 90-100 ns (mV pp) | res_drv, same windows (mV pp) |
|---|---|---|---|---|
| tt | 0.27, booster, no zero crossing below 10 GHz | 0.05 at 1.42 GHz | 0.16 / 0.0001 | 3.99 / 0.005 |
| ss_cold | 0.21, booster at 9.1 GHz | 0.02 at 0.99 GHz | 0.12 / 0.0001 | 3.01 / 0.004 |
| ss_hot | 0.22, booster at 9.4 GHz | 0.04 at 1.07 GHz | 0.12 / 0.0001 | 3.00 / 0.008 |
| ff_cold | 0.23, booster at 5.2 GHz | 0.12 at 2.09 GHz | 0.23 / 0.0002 | 13.7 / 0.006 |
| ff_hot | 0.37, booster, no zero crossing below 10 GHz | 0.07 at 2.02 GHz | 0.20 / 0.0002 | 0.50 / 0.004 |
| ff_hot, code 11 | 0.29, booster at 5.2 GHz | 0.07 at 2.19 GHz | | |

Every bond-node break reads below 1e-9, as explained above. The transfer from a rail to the
input-referred current is unchanged in kind (0.95 to 1.0 mA/V from vdd and 1.8 to 1.9 mA/V
from vss at 441 MHz, 7.8 to 8.5 mA/V at most between 0.6 and 2.5 GHz): the front end is as
sensitive to bounce as before, and the margin comes from taking the drive current off its bonds.

The booster loop keeps |L| above one up to 1.5 GHz at ff_cold (1.15 at +58 degrees) without
a zero crossing. The row judges crossings, and this is where the margin is thinnest in phase.

## Start in the package

The package_start bench ramps the supply (1 us) and en together through the network, with the
resonator present and no kick, and runs 5 us at a 20 ps largest step. It is the steady bench of
signoff/duftia.toml: its last 1 us gives the running frequency (last 100 cycles, refused unless
settled), the clock's edges and duty, the supply power and the spectrum at res_drv. From
`signoff run signoff/duftia.toml` at commit 4baabb4 (extracted core):

| Corner | res_drv (Vpp) | running_ppm (raw) | Largest other line, 0.6 to 3 GHz (dBc) | h2 (dBc) | Clock intervals (periods) | Duty (%) | Power (mW) |
|---|---|---|---|---|---|---|---|
| tt | 0.131 | -134 (-389) | -84.2 at 1.95 GHz | -4.6 | 1.0003 to 1.0005 | 49.1 | 10.55 |
| ss_cold | 0.131 | -392 (-648) | -97.2 | -4.5 | 1.0005 to 1.0015 | 50.4 | 6.36 |
| ss_hot | 0.172 | -466 (-722) | -103.0 | -7.2 | 1.0006 to 1.0011 | 49.6 | 7.90 |
| ff_cold | 0.126 | +93 (-162) | -69.4 | -7.0 | 1.0000 to 1.0003 | 49.1 | 14.55 |
| ff_hot | 0.155 | +53 (-203) | -79.2 | -8.8 | 1.0001 to 1.0004 | 49.3 | 17.52 |

Every start runs at the carrier, and no line outside the harmonics comes within 69 dB of it.
The raw running offset carries the 20 ps step's error of -256 ppm, and the row takes it off.
That correction was checked at tt: the same start at a 10 ps step gave -196.9 ppm raw and
-132.9 corrected, and a start from a kick at a 5 ps step in the package gave -148.7 raw and
-132.7 corrected, against -133.7 here. At ss_cold the oscillation appears only about 3 us after
the ramp, so the run must last about 5 us for a settled last microsecond. The harmonics are the
carrier limit of the harmonics note, not the package.

The same starts at trim code 11 and from en rising at a steady supply are a record outside CI,
because they take about 75 minutes of one core (`make package-record`, records/package.toml).
Its run on the circuit of commit 4baabb4 (extracted core) met every row of the record:

| Case | res_drv (Vpp) | Running offset, step error off (ppm) | Largest other line (dBc) | h2 (dBc) | Clock intervals (periods) | Duty (%) |
|---|---|---|---|---|---|---|
| tt, code 11 | 0.235 | -74 | -92.8 | -6.4 | 1.0003 to 1.0004 | 48.9 |
| ff_hot, code 11 | 0.283 | +136 | -83.1 | -12.4 | 0.9994 to 1.0003 | 49.5 |
| tt, en at 1.2 us | 0.131 | -134 | -84.2 | -4.6 | 1.0003 to 1.0005 | 49.1 |
| ff_hot, en at 1.2 us | 0.154 | +51 | -79.2 | -8.7 | 1.0001 to 1.0004 | 49.3 |

The first run of the record ended the en cases at 5.7 us, and at ff_hot the amplitude control
was still settling (182 to 166 mV in the last 1.2 us), so duftia.running refused the window and
the rows had no figure. The oscillation there appears 3.3 us after en. The en cases now run to
7.2 us.

## Limits of the fix

The split rests on the drive stage's bonds not coupling to the front end's, and on nothing else
joining vss and vss_drv at GHz. Copies of the package_loop deck on the schematic core, with the
vss and vss_drv bonds and the vdd and vdd_drv bonds coupled by a factor k, gave:

| Case | tt | ff_cold |
|---|---|---|
| No coupling (schematic core) | 0.38 | 0.95 |
| k = 0.05 | 0.24 | 0.95 |
| k = 0.1 | 0.50 | 1.44 |
| k = 0.3 | 1.67 | 3.30 |
| 1 pF with 2 ohm between vss and vss_drv (cross-domain ESD) | 1.52 | 3.91 |

The schematic core reads higher than the extracted one at ff_cold (0.95 against 0.23 with no
coupling), so these are pessimistic, but the trend is the finding: the margin needs the drive
bonds on another side of the die from vdd, vss and res_sns, and little capacitance between the
two grounds. The datasheet states the bonding rule, and the margin against coupling is open
(record_bond_coupling in signoff/pending). A 2 pF capacitor at boost_out, tried to lower the
booster loop's gain at GHz instead, took its margin on an ideal supply to 42 degrees, the
peaking to 10 dB and the phase zero at ss_hot to -536 ppm (schematic), so it was dropped.

## Cost at the carrier

On an ideal supply the two rails of each pair are the same node, so the loop, tia and noise
benches do not see the change. The transfer from the gain stage's bonds into the loop at
441 MHz is through its own degeneration (2.8 ohm of bond against 225 ohm of XCS), a change of
about one percent in gm Rs.
