Duftia running point of the oscillator for the phase-noise estimate
.include cells/duftia_top.spice
.include benches/resonator.spice
.csparam lm = {lm}
.csparam cm = {cm}

* SUPPLY AND PINS
vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
rt0 trim0 0 1k
rt1 trim1 0 1k

* CIRCUIT AND RESONATOR
xtop vdd 0 vdd 0 en trim0 trim1 res_sns res_drv clk_out duftia_top
xres res_drv res_sns duftia_resonator

* CLOCK LOAD
xload clk_out 0 0 vdd vdd load_out sky130_fd_sc_hd__inv_8
cwire clk_out 0 50f

* KICK
* 25 fC across the motional capacitor for the sizing run, resized as in the steady bench.
ikick xres.m1 xres.m2 pulse(0 100u 0 50p 50p 200p 1)

.nodeset v(xtop.ibias)=0.8 v(xtop.xcore.nbias)=0.8 v(xtop.xbias.ngate)=0.85 v(xtop.xbias.pgate)={vdd-1.2} v(xtop.xbias.nsrc)=0.17 v(xtop.xbias.sx)=0

.control
set wr_singlescale
set wr_vecnames
let fseries = 1/(2*pi*sqrt(lm*cm))
wrdata series.txt fseries

save v(res_drv) l.xres.lm#branch

* KICK SIZING
* Three quarters of the motional charge at the swing of a coarse run, as in the steady bench.
tran 20p 0.5u 0 20p
meas tran sizing_vpp pp v(res_drv) from=0.4u to=0.5u
let kick_a = 0.75 * sizing_vpp / 2 * sqrt(lm*cm) / 530 / 250e-12
alter @ikick[pulse] = [ 0 $&kick_a 0 50p 50p 200p 1 ]

* RUN
* The largest step is 10 ps to keep the run short. run_ppm is then about 64 ppm low from the
* step alone, and duftia.phase_noise takes that error (run_step_ppm) off the running frequency.
tran 2p 1.0u 0 10p
wrdata drive.dat v(res_drv)

* MOTIONAL CURRENT
let imot = i(l.xres.lm)
wrdata motional.dat imot
.endc
.end
