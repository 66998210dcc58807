// Duftia sustaining amplifier, from res_sns current to res_drv voltage.
`include "constants.vams"
`include "disciplines.vams"

module duftia_amp(sns, drv, tia);
inout sns, drv, tia;
electrical sns, drv, tia;
electrical series, lin, real1, pair1, pair2, real2, head, lead;

// INPUT
parameter real rin = 78 from (0:inf);          // ohm, common-gate input
parameter real cin = 0.3e-12 from [0:inf);     // F, input device and wiring
parameter real lser = 0 from [0:inf);          // H, in series with rin for a boosted input

// TRANSIMPEDANCE
parameter real zt0 = -2.2e3;                   // ohm, tia over the input branch current, low frequency
parameter real fzero = 300e6 from (0:inf);     // Hz, mirror bypass zero
parameter real fpole = 1e9 from (0:inf);       // Hz, real pole
parameter real fpair = 1e9 from (0:inf);       // Hz, complex pair
parameter real qpair = 0.7 from (0:inf);
parameter real fhigh = 5e9 from (0:inf);       // Hz, last real pole

// LIMITING
parameter real vlim = 0.15 from (0:inf);       // V, tanh level at tia

// GAIN STAGE
parameter real gain0 = -0.4;                   // open-circuit voltage gain, low frequency
parameter real fzero_gain = 170e6 from (0:inf);
parameter real fpole_gain = 2e9 from (0:inf);

// OUTPUT
parameter real rout = 117 from (0:inf);        // ohm
parameter real cout = 0.37e-12 from [0:inf);   // F

real wzero, wpole, wpair, whigh, wzero_gain, wpole_gain;

analog begin
    wzero = `M_TWO_PI*fzero;
    wpole = `M_TWO_PI*fpole;
    wpair = `M_TWO_PI*fpair;
    whigh = `M_TWO_PI*fhigh;
    wzero_gain = `M_TWO_PI*fzero_gain;
    wpole_gain = `M_TWO_PI*fpole_gain;

    // INPUT
    // series holds rin times the current in rin and lser, so that with lser = 0 it equals sns
    I(series) <+ V(series) - V(sns) + lser/rin*ddt(V(series));
    I(sns) <+ V(series)/rin + cin*ddt(V(sns));

    // TRANSIMPEDANCE
    // zero
    V(lin) <+ zt0*(V(series)/rin + ddt(V(series))/(rin*wzero));

    // real pole
    I(real1) <+ V(real1) - V(lin) + ddt(V(real1))/wpole;

    // complex pair, with pair2 as the scaled derivative of pair1
    I(pair1) <+ V(pair1) - V(real1) + V(pair2)/qpair + ddt(V(pair2))/wpair;
    I(pair2) <+ V(pair2) - ddt(V(pair1))/wpair;

    // last real pole
    I(real2) <+ V(real2) - V(pair1) + ddt(V(real2))/whigh;

    // amplitude limit
    // One symmetric tanh at tia stands for the amplitude control, which acts within about
    // 100 ns. The control's own dynamics, the gain stage's one-sided clipping, the second
    // harmonic and the phase that moves with amplitude are left out.
    V(tia) <+ vlim*tanh(V(real2)/vlim);

    // GAIN STAGE
    // lead and its pole
    V(lead) <+ gain0*(V(tia) + ddt(V(tia))/wzero_gain);
    I(head) <+ V(head) - V(lead) + ddt(V(head))/wpole_gain;

    // OUTPUT
    I(drv) <+ (V(drv) - V(head))/rout + cout*ddt(V(drv));
end
endmodule
