# Loop measure deck

The first synthetic deck stopped with "Undefined parameter [pi]". ngspice has no pi in .param expressions, although the control language has it as a constant.

We now pass lm and cm into the control block with .csparam and compute the series-resonance frequency there with `let`. Decks that need 2 pi in a .param expression write it as a number.

## AC-coupled loops

The boost loop (booster and common-gate device) is AC-coupled at both ends, so at the bottom of
its sweep T carries up to 180 degrees of lead. The margin measure used to take the first
point's phase as its reference, and read such a loop as positive feedback: the boost_loop bench
printed -279 degrees at tt (schematic, by hand, on the circuit of commit 8dcd1cc). The phase is now referred to the frequency of
largest |T|, and the margin is the distance from 180 degrees of lag or of lead, so a low
crossing that has gathered lead counts too. A pytest case with two 1 MHz high-pass corners
checks both crossings (the lower one, 37 degrees, is the worst).
