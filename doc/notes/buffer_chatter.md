# Clock buffer chatter with no signal

## Failure

With no signal on res_drv, duftia_buffer toggled clk_out at 1.6 to 2.1 GHz. Every stage of the self-biased chain rested at its trip point, so the chain was a linear amplifier of very high gain. On a package-like supply (1 nH and 0.5 ohm in each rail) the output stage's current rang the bond wires against the cell's undamped 4 pF decoupling capacitor, the ring reached res_drv through the core, and res_drv carried it back into the buffer's input. The loop settled into a full-swing oscillation with about 0.3 Vpp on res_drv, more than the 0.2 Vpp that the buffer is specified for, and clk_out carried a spurious clock while the chain drew crowbar current. Before the resonator starts, or with it missing, that clock reaches the load.

The quiet bench shows it (whole circuit, no motional branch, extracted core), with the figures in the buffer note.

## Cause

- The chain had no state of its own at rest. Any disturbance at its input was amplified to the output.
- The supply resonance of the bond wires with the cell's 4 pF (about 1.8 GHz, Q about 20) gave the loop both gain and a frequency.

## Fix

- A hold copy of the second stage latches the chain with clk_out at a rail. Its pull-down is enabled by stage3 while stage2 is low and its pull-up while stage2 is high, so the hysteresis scales with the stage it helps at every corner and is symmetric, which keeps the duty.
- The decoupling capacitor has 25 ohm in series, close to the resonance's characteristic impedance, which damps the ring.
- The first two stages, which are still linear at rest, take their supply through 600 ohm and 2 pF.

The hold copy without the damping, the damping with the old chain and a plain keeper inverter each left the chatter in place at one corner or more. The buffer note lists these attempts with their figures.

## Duty servo

The buffer later gained a duty servo that steers current into the gate node, and a servo is a second way to restart the chain. With no signal it sees clk_out at a rail and pushes toward a flip, and 0.076 to 0.097 uA out of the gate node is enough to flip the latch. The servo's pair therefore takes its tail current only from a switched capacitor clocked by the chain, so with the chain latched the tail charges up and the pair turns off.

The first version held its tail on 200 fF and became a relaxation oscillator with no signal at tt (buffer alone, 34 edges by 3 us), because the leftover tail current falls only as the pair recharges that capacitance. With 18 fF the pair carries about 1 nA at rest, and the quiet bench, with its window lengthened to 1.2 us so that a slow relaxation would show, found no crossing at any corner. The buffer note has the figures.

That pair was built from low-threshold NMOS, which the specification's device list does not allow. Its replacement is a regular-threshold pair, 4 um wide at L 1 um, so that its Vgs at a fraction of a microampere stays low. The rest behaviour is unchanged in kind. With no signal the pair carries 1.6 nA at tt and 1.3 nA at ff_hot 2 us after the ramp (buffer alone), against 1.4 and 1.0 nA before, and the quiet bench again found no crossing at any corner.
