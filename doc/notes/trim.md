# Trim code 11

Trim code 11 raises ibias by 75% at every stage. With an 800 ohm resonator the loop_trim11
bench on the schematic gave a loop gain of 1.22 at tt, 0.41 at ss_cold and 0.34 at ss_hot
(first-cut core, before the TIA servo and the degenerated NMOS mirror). The loop gain fell
when trim should raise it, which is the second review's case. The review's reading is that
the sink's drop grows from 0.3 to 0.52 V and squeezes the common-gate device at 1.62 V.

With the TIA servo and the NMOS mirror at L 0.25 um the same bench gave 6.68 at ss_cold and
5.99 at ss_hot on the schematic, and on the present drawn core (extracted) it gives 6.57 and
5.57, so the case no longer holds for this core. We have not separated the two
causes (the input stack, or the TIA input imbalance that the servo removed, which also grew
with current), and the headroom table was not run at trim code 11. The row stays in our
configuration (loop_gain_trim11, at ss_cold and ss_hot) so that a later change that brings
the collapse back fails CI.
