# Ringing with no resonator

With the boosted input the quiet bench failed at four corners: with no motional branch and the
supply through 1 nH and 0.5 ohm in each rail, res_drv rang and clk_out toggled (clk_quiet_pct
100.5 to 102% of vdd at tt, ss_hot, ff_cold and ff_hot, 0.02% at ss_cold, in the sign-off run
at commit fe2e3d1). This note first gave the ring as about 1.2 GHz, which was wrong. A spectrum
of res_drv from the quiet bench on the extracted core of 0d2d7cb puts it at 1.85 GHz (tt,
195 mVpp) and 2.17 GHz (ff_hot, 228 mVpp), and the design review's runs on the same commit
give 1.76 GHz (tt), 1.36 (ss_cold), 1.33 (ss_hot), 2.39 (ff_cold) and 2.20 GHz (ff_hot). With
an ideal supply the same bench is quiet at tt and ff_hot.

The cause given below was also wrong, and the repair is in the package note: the loop that
rang is the booster's, closed through the gain stage's current in the shared bonds, not the
drive port's current alone. The drive stage now has its own supply and ground pins, the front
end has damped decoupling, and buffer_quiet is met again.

## Cause first given

res_drv's 1 pF returns to the board's ground, so at 1.2 GHz its current flows back through
the chip's vss bond wire, and the bounce it makes reaches res_sns through that port's 1 pF,
also returned to the board. The loop through the amplifier then needs a transimpedance from
res_sns to res_drv of about 2.4 kohm (67.6 dBohm) at 1.2 GHz, with the right phase, to ring.
The boosted input raised the TIA's transimpedance by about 9 dB (71.9 to 81.1 dBohm at tt) and
the gain stage's high-frequency gain (gm times its load, once its degeneration is bypassed) fell
by about 6 dB, so the drive-port transimpedance near 1.2 GHz rose by about 3 dB. The first core
sat close to this edge already (buffer chatter note).

## What was tried

On copies of the sign-off run's quiet deck (extracted core, by hand, 1.8 us runs):

| Change | tt | ff_hot |
|---|---|---|
| Ideal supply (1 pH) | quiet | quiet |
| 5 pF with 30 or 60 ohm added from vdd to vss | 3 to 53 crossings | 1,068 to 1,221 crossings |
| 10 or 20 pF with 5 to 20 ohm from vdd to vss | | 1,207 to 1,236 crossings |
| Rf at 2 or 1 kohm | | 2,320 and 2,756 crossings (worse) |
| NMOS mirror bypass at a quarter | | 1,089 crossings |
| 20 fF across Rf | | 1,010 crossings |

Supply decoupling does not reach the loop, since the current that makes the bounce is the
drive port's own. Less gain near 1.2 GHz is the fix, and each way to get it (a pole after the
TIA, a smaller gain-stage gm) costs phase at 441 MHz, where running_ppm has only 77 ppm left at
ss_hot (-423 ppm against 500). The fix needs the phase budget redone with it, and is open in
signoff/pending.
