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

Schematic core with both changes, `signoff sim` of package_loop at commit 274540e plus the
sweep extended to 10 GHz:

| Corner | Booster loop | Drive-port loop | Ring-down of the rails, 22-32 ns / 90-100 ns (mV pp) |
|---|---|---|---|
| tt | 0.25 at 5.85 GHz | 0.005 | 0.14 / 0.0001 |
| ss_cold | 0.10, no zero crossing | 0.0002 | 0.10 / 0.0001 |
| ss_hot | 0.10, no zero crossing | 0.01 | 0.10 / 0.0001 |
| ff_cold | 0.70 at 6.36 GHz | 0.04 | 0.20 / 0.0002 |
| ff_hot | 0.45 at 6.43 GHz | 0.006 | 0.17 / 0.0002 |

The schematic core has no wiring capacitance, since the drawn cells lost their wire loads, so
it overstates the gain at 5 to 6 GHz. The rows are judged on the extracted core.

## Cost at the carrier

On an ideal supply the two rails of each pair are the same node, so the loop, tia and noise
benches do not see the change. The transfer from the gain stage's bonds into the loop at
441 MHz is through its own degeneration (2.8 ohm of bond against 225 ohm of XCS), a change of
about one percent in gm Rs.
