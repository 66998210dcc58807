Duftia amplifier model with the resonator, start-up from a kick
.include benches/resonator.spice
.csparam stop = {stop}

* MODEL AND RESONATOR
namp res_sns res_drv tia duftia_amp_fit
xres res_drv res_sns duftia_resonator rm={rm}

* KICK
* 0.2 fC across the motional capacitor rings the drive port at about 1 mV.
ikick xres.m1 xres.m2 pulse(0 1u 0 50p 50p 200p 1)

.control
set wr_singlescale
set wr_vecnames
save v(res_drv)
* The step is 20 ps, because the amplitude and its growth matter here and the frequency does not.
tran 20p $&stop 0 20p
wrdata start.txt v(res_drv)
.endc
.end
