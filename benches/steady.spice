Duftia clock duty and supply power with the oscillator at its working amplitude
.include benches/resonator.spice
.csparam lm = {lm}
.csparam cm = {cm}

* SUPPLY AND PINS
vdd vdd 0 {vdd}
vbuf vdd vdd_buf 0
ven en_src 0 {vdd}
ren en_src en 1k
rt0 trim0 0 1k
rt1 trim1 0 1k

* BLOCKS WIRED AS IN DUFTIA_TOP
* The buffer has its own ammeter, so the circuit is wired here rather than through duftia_top.
xbias vdd 0 en trim0 trim1 ibias duftia_bias
xcore vdd 0 ibias res_sns res_drv tia tia boost boost duftia_core
xbuffer vdd_buf 0 en res_drv out duftia_buffer
xres res_drv res_sns duftia_resonator

* CLOCK LOAD
xload out 0 0 vdd vdd load_out sky130_fd_sc_hd__inv_8
cwire out 0 50f

* KICK
* 20 fC across the motional capacitor starts the ring near 100 mV, so the amplitude settles
* within the run.
ikick xres.m1 xres.m2 pulse(0 100u 0 50p 50p 200p 1)

.nodeset v(ibias)=0.8 v(xcore.nbias)=0.8 v(xbias.ngate)=0.85 v(xbias.pgate)={vdd-1.2} v(xbias.nsrc)=0.17 v(xbias.sx)=0

.control
set wr_singlescale
set wr_vecnames
let fseries = 1/(2*pi*sqrt(lm*cm))
wrdata series.txt fseries

save v(vdd) v(out) i(vbuf) i(vdd) v(res_drv)
op

* Trapezoidal integration lowers the frequency by about (w dt)^2/12, at most -16 ppm at the 5 ps largest step, and run_ppm is printed uncorrected.
tran 2p 2.4u 0 5p
meas tran amp_vpp pp v(res_drv) from=2.2u to=2.4u
let supply_mw = -1e3*v(vdd)*i(vdd)
meas tran power_mw avg supply_mw from=2.2u to=2.4u

wrdata buffer.dat v(vdd) v(out) i(vbuf)
wrdata drive.dat v(res_drv)
.endc
.end
