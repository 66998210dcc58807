Duftia clock, spectrum and supply power with the oscillator at its working amplitude, in the package
.include cells/duftia_top.spice
.include benches/package.spice
.include benches/resonator.spice
.csparam lm = {lm}
.csparam cm = {cm}

* SUPPLY, PACKAGE AND PINS
* The quiet bench's network. The resonator's port capacitances return to the board's ground.
vsup vsrc 0 {vdd}
xpackage vsrc vdd vss vdd_drv vss_drv duftia_package
ven en_src 0 {vdd}
ren en_src en 1k
rt0 trim0 0 1k
rt1 trim1 0 1k

* CIRCUIT AND RESONATOR
xtop vdd vss vdd_drv vss_drv en trim0 trim1 res_sns res_drv out duftia_top
xres res_drv res_sns duftia_resonator

* CLOCK LOAD
xload out vss_drv vss_drv vdd_drv vdd_drv load_out sky130_fd_sc_hd__inv_8
cwire out vss_drv 50f

* KICK
* 25 fC across the motional capacitor for the sizing run. The control section then resizes it.
ikick xres.m1 xres.m2 pulse(0 100u 0 50p 50p 200p 1)

.nodeset v(xtop.ibias)=0.8 v(xtop.xcore.nbias)=0.8 v(xtop.xbias.ngate)=0.85 v(xtop.xbias.pgate)={vdd-1.2} v(xtop.xbias.nsrc)=0.17 v(xtop.xbias.sx)=0

.control
set wr_singlescale
set wr_vecnames
let fseries = 1/(2*pi*sqrt(lm*cm))
wrdata series.txt fseries

save v(out) v(vdd_drv) v(vss_drv) v(vsrc) i(vsup) v(res_drv)
op

* KICK SIZING
* The resonator should start just below its working charge. Above it, the control overshoots
* and the resonator sheds energy at its own slow rate. Far below it, the amplitude control's integrator creeps to its level
* for microseconds. A coarse run gives the working swing 5 to 9% high, and the kick then leaves
* three quarters of the motional charge at that swing, Vpp / (2 Rm w) with Rm = 530 ohm.
tran 20p 0.5u 0 20p
meas tran sizing_vpp pp v(res_drv) from=0.4u to=0.5u
let kick_charge = 0.75 * sizing_vpp / 2 * sqrt(lm*cm) / 530
let kick_fc = 1e15 * kick_charge
echo "kick_fc = $&kick_fc"
let kick_a = kick_charge / 250e-12
alter @ikick[pulse] = [ 0 $&kick_a 0 50p 50p 200p 1 ]

* RUN
* Trapezoidal integration lowers the frequency by about (w dt)^2/12, -16 ppm at the 5 ps largest
* step. duftia.running prints that error for the measured window (run_step_ppm), and run_ppm is
* printed uncorrected.
tran 2p 1.6u 0 5p
meas tran amp_vpp pp v(res_drv) from=1.4u to=1.6u
let supply_mw = -1e3*v(vsrc)*i(vsup)
meas tran power_mw avg supply_mw from=1.4u to=1.6u

* The clock and its supply are taken between the buffer's own rails.
let clk = v(out) - v(vss_drv)
let supply = v(vdd_drv) - v(vss_drv)
wrdata clock.dat clk supply
wrdata drive.dat v(res_drv)
.endc
.end
