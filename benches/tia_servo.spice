Duftia TIA source servo, step response of tia_out to a current step into tia_in
.include cells/duftia_top.spice

* SUPPLY AND PINS
vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
rt0 trim0 0 1k
rt1 trim1 0 1k

* BLOCKS WIRED AS IN DUFTIA_TOP
* vib reads ibias between the bias and the core.
xbias vdd 0 en trim0 trim1 ibias_b duftia_bias
vib ibias_b ibias 0
xcore vdd 0 vdd 0 ibias res_sns res_drv tia_in tia_fb boost boost duftia_core
xbuffer vdd 0 0 en res_drv clk_out duftia_buffer
csns res_sns 0 1p
cdrv res_drv 0 1p

* RF AMMETER AND STEP
* tia_in is held by the TIA loop, so the current in Rf follows tia_out in shape.
vrf tia_in tia_fb dc 0
istep 0 tia_in dc 0 pulse(0 10u 1u 1n 1n 1 2)

.nodeset v(ibias)=0.8 v(xcore.nbias)=0.8 v(xbias.ngate)=0.85 v(xbias.pgate)={vdd-1.2} v(xbias.nsrc)=0.17 v(xbias.sx)=0

.control
set wr_singlescale
set wr_vecnames
save i(vrf) i(vib)
op
let ibias_ua = 1e6*i(vib)
echo "ibias_ua = $&ibias_ua"

* CURRENT STEP
tran 1n 6u 0 1n
let step_time = 1u
let shift = i(vrf) - i(vrf)[0]
let settled = shift[length(shift)-1]
let peak = vecmax(shift)
let peak_time = vecmax(time*(shift ge peak))
let after = time ge peak_time
let trough = vecmin(after*shift + (1 - after)*peak)

* The servo's correction is peak - shift, a step response from 0 to peak - settled. At most
* 20% overshoot is asked because a two-pole loop that overshoots 20% has a phase margin of at
* least 48 degrees at any DC loop gain.
let overshoot_pct = 100*(settled - trough)/(peak - settled)
let outside = abs(shift - settled) gt 0.02*(peak - settled)
let settle_us = 1e6*(vecmax(time*outside) - step_time)
let dc_loop_gain = (peak - settled)/settled
echo "overshoot_pct = $&overshoot_pct"
echo "settle_us = $&settle_us"
echo "dc_loop_gain = $&dc_loop_gain"
wrdata step.txt i(vrf)
.endc
.end
