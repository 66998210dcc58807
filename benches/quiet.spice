Duftia clock output with no signal, whole circuit on a package-like supply
.include cells/duftia_top.spice
.include benches/package.spice

* SUPPLY RAMP AND PACKAGE
* Each rail passes 1 nH and 0.5 ohm, and the chip has only its cells' own decoupling.
vsup vsrc 0 dc {vdd} pwl(0 0 10n 0 1.01u {vdd})
xpackage vsrc vdd vss vdd_drv vss_drv duftia_package

* PINS
ven en_src 0 dc {vdd} pwl(0 0 10n 0 1.01u {vdd})
ren en_src en 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

* CIRCUIT WITHOUT THE MOTIONAL BRANCH
* The port capacitances belong to the resonator's die, so they return to the board's ground.
* The chip's ground bounce then drives res_sns through csns. Without the buffer's damped
* decoupling the core rang near 1.9 GHz on its own in this case.
xtop vdd vss vdd_drv vss_drv en trim0 trim1 res_sns res_drv clk_out duftia_top
csns res_sns 0 1p
cdrv res_drv 0 1p

* CLOCK LOAD
xload clk_out vss_drv vss_drv vdd_drv vdd_drv load_out sky130_fd_sc_hd__inv_8
cwire clk_out vss_drv 50f

.control
set wr_singlescale
set wr_vecnames
save v(vdd_drv) v(vss_drv) v(clk_out) v(res_drv)

* RAMP, THEN A 1.2 US WINDOW
* Only the window is kept. The 20 ps step resolves chatter near 2 GHz. The window spans eight
* time constants of the buffer's duty servo, so a relaxation through the servo would also show.
tran 20p 2.9u 1.7u 20p

* Every level is taken between the buffer's own rails.
let supply = v(vdd_drv) - v(vss_drv)
let clk = v(clk_out) - v(vss_drv)
let half = 0.5*supply
let level = mean(supply)
let clk_pp_v = vecmax(clk) - vecmin(clk)
let clk_mean_v = mean(clk)
let vdd_pp_mv = 1e3*(vecmax(supply) - vecmin(supply))

* CROSSINGS OF HALF THE SUPPLY
let above = clk gt half
let samples = length(above)
let change = abs(above[1,samples-1] - above[0,samples-2])
let clk_crossings = mean(change)*length(change)

* DISTANCE FROM THE RESTING RAIL
* clk_out must rest at one rail, so its worst distance from the nearer rail to its mean counts.
if clk_mean_v < 0.5*level
  let clk_quiet_pct = 100*vecmax(clk)/level
else
  let clk_quiet_pct = 100*(level - vecmin(clk))/level
end

echo "clk_quiet_pct = $&clk_quiet_pct"
echo "clk_pp_v = $&clk_pp_v"
echo "clk_mean_v = $&clk_mean_v"
echo "clk_crossings = $&clk_crossings"
echo "vdd_pp_mv = $&vdd_pp_mv"
wrdata quiet.dat supply clk v(res_drv)
.endc
.end
