Duftia started in the package from the supply ramp or from en, with no kick, and its steady state
.include cells/duftia_top.spice
.include benches/package.spice
.include benches/resonator.spice
.csparam lm = {lm}
.csparam cm = {cm}

* RUN, START AND TRIM CODE
* en_at = 0 ramps en with the supply. A later en_at holds en low until then, at a steady supply,
* and raises it in 100 ps.
.param tstop=5u en_at=0 trim0_level=0 trim1_level=0 step=20p
.csparam tstop = {tstop}
.csparam step = {step}
.csparam window_start = {tstop-1u}

* SUPPLY RAMP AND PACKAGE
* The quiet bench's network. The resonator's port capacitances return to the board's ground.
vsup vsrc 0 dc {vdd} pwl(0 0 10n 0 1.01u {vdd})
xpackage vsrc vdd vss vdd_drv vss_drv duftia_package

* PINS
ven en_src 0 dc {vdd} pwl(0 0 10n 0 1.01u {vdd})
ren en_src en_ramp 1k
vlate en_late 0 dc 0 pwl(0 0 {max(en_at, 1n)} 0 {max(en_at, 1n) + 100p} {vdd})
ren_late en_late en_step 1k
ren_pick_ramp en_ramp en {en_at > 0 ? 1e9 : 1m}
ren_pick_step en_step en {en_at > 0 ? 1m : 1e9}
vtrim0 trim0_src 0 dc 0 pwl(0 0 10n 0 1.01u {trim0_level*vdd})
vtrim1 trim1_src 0 dc 0 pwl(0 0 10n 0 1.01u {trim1_level*vdd})
rt0 trim0_src trim0 1k
rt1 trim1_src trim1 1k

* CIRCUIT AND RESONATOR
xtop vdd vss vdd_drv vss_drv en trim0 trim1 res_sns res_drv clk_out duftia_top
xres res_drv res_sns duftia_resonator

* CLOCK LOAD
xload clk_out vss_drv vss_drv vdd_drv vdd_drv load_out sky130_fd_sc_hd__inv_8
cwire clk_out vss_drv 50f

.control
set wr_singlescale
set wr_vecnames
let fseries = 1/(2*pi*sqrt(lm*cm))
wrdata series.txt fseries

* The operating point at t = 0 has every source at 0 V, so the circuit starts from rest.
* Trapezoidal integration lowers the frequency by about (w h)^2/12, -256 ppm at the 20 ps
* largest step. duftia.running prints it (run_step_ppm) beside the raw offset (run_ppm) and
* takes it off in run_corrected_ppm, which a 10 ps run agreed with to 1 ppm at tt.
save v(res_drv) v(clk_out) v(vdd_drv) v(vss_drv) v(vsrc) i(vsup)
tran 2p $&tstop 0 $&step
let clk = v(clk_out) - v(vss_drv)
let supply = v(vdd_drv) - v(vss_drv)
wrdata drive.dat v(res_drv)
wrdata clock.dat clk supply
meas tran amp_vpp pp v(res_drv) from=$&window_start to=$&tstop
let supply_mw = -1e3*v(vsrc)*i(vsup)
meas tran power_mw avg supply_mw from=$&window_start to=$&tstop
.endc
.end
