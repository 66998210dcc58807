Duftia amplifier large-signal response for the model's limit, tia bench circuit
.include cells/duftia_top.spice

* SUPPLY AND PINS
vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vt0 trim0_src 0 {trim0_level}
vt1 trim1_src 0 {trim1_level}
rt0 trim0_src trim0 1k
rt1 trim1_src trim1 1k

* CIRCUIT WITHOUT THE MOTIONAL BRANCH
xtop vdd 0 vdd 0 en trim0 trim1 res_sns res_drv clk_out duftia_top
csns sns_in 0 1p
cdrv res_drv 0 1p
vsns sns_in res_sns dc 0

* STEPPED SINE
* Six 441 MHz amplitudes of 200 ns each span the small-signal gain to five times the
* oscillator's compression. The amplitude control settles within about 100 ns of a step.
venv envelope 0 pwl(0 5u 200n 5u 201n 30u 400n 30u 401n 60u 600n 60u 601n 120u 800n 120u 801n 200u 1000n 200u 1001n 300u 1200n 300u)
bin 0 sns_in i = v(envelope)*sin(2*pi*441e6*time)

.nodeset v(xtop.ibias)=0.8 v(xtop.xcore.nbias)=0.8 v(xtop.xbias.ngate)=0.85 v(xtop.xbias.pgate)={vdd-1.2} v(xtop.xbias.nsrc)=0.17 v(xtop.xbias.sx)=0

.control
set wr_singlescale
set wr_vecnames
save v(envelope) i(vsns) v(xtop.xcore.tia_out) v(res_drv)
* The step is 10 ps, because the amplitude matters here and the frequency does not.
tran 10p 1.2u 0 10p
wrdata large.txt v(envelope) i(vsns) v(xtop.xcore.tia_out) v(res_drv)
.endc
.end
