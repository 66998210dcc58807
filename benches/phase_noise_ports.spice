Duftia port impedances for the phase-noise estimate
.include cells/duftia_top.spice

* SUPPLY AND PINS
vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
rt0 trim0 0 1k
rt1 trim1 0 1k

* PORTS
* Both ports carry the resonator's 1 pF and no motional branch, which is an open circuit away
* from series resonance. One port at a time is driven with 1 A.
isns 0 res_sns dc 0 ac 1
idrv 0 res_drv dc 0 ac 0
csns res_sns 0 1p
cdrv res_drv 0 1p

* CIRCUIT
xtop vdd 0 vdd 0 en trim0 trim1 res_sns res_drv clk_out duftia_top

* AC POINT
* duftia.phase_noise sets running_hz to the running frequency of its steady run. The point is
* given here rather than in the control section, where a number keeps only six digits.
.ac lin 1 {running_hz} {running_hz}

.nodeset v(xtop.ibias)=0.8 v(xtop.xcore.nbias)=0.8 v(xtop.xbias.ngate)=0.85 v(xtop.xbias.pgate)={vdd-1.2} v(xtop.xbias.nsrc)=0.17 v(xtop.xbias.sx)=0

.control
set wr_singlescale
set wr_vecnames
save v(res_sns) v(res_drv)
run
let zsns_re = real(v(res_sns))
let zsns_im = imag(v(res_sns))
let zt_re = real(v(res_drv))
let zt_im = imag(v(res_drv))
wrdata ports_sns.txt zsns_re zsns_im zt_re zt_im

alter @isns[acmag] = 0
alter @idrv[acmag] = 1
run
let zdrv_re = real(v(res_drv))
let zdrv_im = imag(v(res_drv))
wrdata ports_drv.txt zdrv_re zdrv_im
.endc
.end
