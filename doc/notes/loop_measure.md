# Loop measure deck

The first synthetic deck stopped with "Undefined parameter [pi]". ngspice has no pi in .param expressions, although the control language has it as a constant.

We now pass lm and cm into the control block with .csparam and compute the series-resonance frequency there with `let`. Decks that need 2 pi in a .param expression write it as a number.
