Duftia loops through the package, Tian's method at the drive port, the bond nodes and the booster
.include cells/duftia_top.spice
.include benches/package.spice

* PACKAGE
* The quiet bench's network, and the port capacitances return to the board's ground.
.param lbond=1n rbond=0.5 cport=1p trim0_level=0 trim1_level=0
vsup vsrc 0 {vdd}
xpackage vsrc vdd_bond vss_bond vdd_drv_bond vss_drv_bond duftia_package lbond={lbond} rbond={rbond}

* PINS
ven en_src 0 {vdd}
ren en_src en 1k
vtrim0 trim0_src 0 {trim0_level*vdd}
vtrim1 trim1_src 0 {trim1_level*vdd}
rt0 trim0_src trim0 1k
rt1 trim1_src trim1 1k

* BLOCKS WIRED AS IN DUFTIA_TOP, NO MOTIONAL BRANCH
xbias vdd vss en trim0 trim1 ibias_b duftia_bias
vib ibias_b ibias 0
xcore vdd vss vdd_drv vss_drv ibias res_sns amp_out tia tia boost_out boost_gate duftia_core
xbuffer vdd_drv vss_drv vss en res_drv clk_out duftia_buffer
csns res_sns 0 {cport}
cdrv res_drv 0 {cport}
xload clk_out vss_drv vss_drv vdd_drv vdd_drv load_out sky130_fd_sc_hd__inv_8
cwire clk_out vss_drv 50f

* SENSE-PORT CURRENT
* For the transfer from each rail to the amplifier's input-referred current.
isns 0 res_sns dc 0 ac 0

* RAIL STEP
* 1 mA between the front end's rails, for the ring-down after the AC runs.
istep vdd vss dc 0 pwl(0 0 20n 0 20.1n 1m)

* LOOP BREAKS
* One break is driven at a time and the others are plain shorts. Each pair follows the pattern
* of the loop measure: vtian from the returning node to the leaving node, itian into the
* returning node. At a bond node the bond's side is a one-port to the board, so the return
* ratio there is near zero, and the loops through the bonds show at res_drv and the booster.
vtdrv res_drv amp_out dc 0 ac 0
itdrv 0 amp_out dc 0 ac 0
vtboost boost_gate boost_out dc 0 ac 0
itboost 0 boost_out dc 0 ac 0
vtvdd vdd_bond vdd dc 0 ac 0
itvdd 0 vdd dc 0 ac 0
vtvss vss_bond vss dc 0 ac 0
itvss 0 vss dc 0 ac 0
vtvdd_drv vdd_drv_bond vdd_drv dc 0 ac 0
itvdd_drv 0 vdd_drv dc 0 ac 0
vtvss_drv vss_drv_bond vss_drv dc 0 ac 0
itvss_drv 0 vss_drv dc 0 ac 0

.nodeset v(ibias)=0.8 v(xcore.nbias)=0.8 v(xbias.ngate)=0.85 v(xbias.pgate)={vdd-1.2} v(xbias.nsrc)=0.17 v(xbias.sx)=0

.control
set wr_singlescale
set wr_vecnames
save all
op
let ibias_ua = 1e6*i(vib)
echo "ibias_ua = $&ibias_ua"

* DRIVE PORT
alter @vtdrv[acmag] = 1
ac dec 200 100e6 10e9
let va1 = v(amp_out)
let vb1 = v(res_drv)
let it1 = i(vtdrv)
set injection = $curplot
alter @vtdrv[acmag] = 0
alter @itdrv[acmag] = 1
ac dec 200 100e6 10e9
let va2 = v(amp_out)
let vb2 = v(res_drv)
let it2 = i(vtdrv)
wrdata tian_drv.txt {$injection}.va1 {$injection}.vb1 {$injection}.it1 va2 vb2 it2
alter @itdrv[acmag] = 0

* BOOSTER
alter @vtboost[acmag] = 1
ac dec 200 100e6 10e9
let va1 = v(boost_out)
let vb1 = v(boost_gate)
let it1 = i(vtboost)
set injection = $curplot
alter @vtboost[acmag] = 0
alter @itboost[acmag] = 1
ac dec 200 100e6 10e9
let va2 = v(boost_out)
let vb2 = v(boost_gate)
let it2 = i(vtboost)
wrdata tian_boost.txt {$injection}.va1 {$injection}.vb1 {$injection}.it1 va2 vb2 it2
alter @itboost[acmag] = 0

* BOND VDD
alter @vtvdd[acmag] = 1
ac dec 200 100e6 10e9
let va1 = v(vdd)
let vb1 = v(vdd_bond)
let it1 = i(vtvdd)
set injection = $curplot
alter @vtvdd[acmag] = 0
alter @itvdd[acmag] = 1
ac dec 200 100e6 10e9
let va2 = v(vdd)
let vb2 = v(vdd_bond)
let it2 = i(vtvdd)
wrdata tian_vdd.txt {$injection}.va1 {$injection}.vb1 {$injection}.it1 va2 vb2 it2
alter @itvdd[acmag] = 0

* BOND VSS
alter @vtvss[acmag] = 1
ac dec 200 100e6 10e9
let va1 = v(vss)
let vb1 = v(vss_bond)
let it1 = i(vtvss)
set injection = $curplot
alter @vtvss[acmag] = 0
alter @itvss[acmag] = 1
ac dec 200 100e6 10e9
let va2 = v(vss)
let vb2 = v(vss_bond)
let it2 = i(vtvss)
wrdata tian_vss.txt {$injection}.va1 {$injection}.vb1 {$injection}.it1 va2 vb2 it2
alter @itvss[acmag] = 0

* BOND VDD_DRV
alter @vtvdd_drv[acmag] = 1
ac dec 200 100e6 10e9
let va1 = v(vdd_drv)
let vb1 = v(vdd_drv_bond)
let it1 = i(vtvdd_drv)
set injection = $curplot
alter @vtvdd_drv[acmag] = 0
alter @itvdd_drv[acmag] = 1
ac dec 200 100e6 10e9
let va2 = v(vdd_drv)
let vb2 = v(vdd_drv_bond)
let it2 = i(vtvdd_drv)
wrdata tian_vdd_drv.txt {$injection}.va1 {$injection}.vb1 {$injection}.it1 va2 vb2 it2
alter @itvdd_drv[acmag] = 0

* BOND VSS_DRV
alter @vtvss_drv[acmag] = 1
ac dec 200 100e6 10e9
let va1 = v(vss_drv)
let vb1 = v(vss_drv_bond)
let it1 = i(vtvss_drv)
set injection = $curplot
alter @vtvss_drv[acmag] = 0
alter @itvss_drv[acmag] = 1
ac dec 200 100e6 10e9
let va2 = v(vss_drv)
let vb2 = v(vss_drv_bond)
let it2 = i(vtvss_drv)
wrdata tian_vss_drv.txt {$injection}.va1 {$injection}.vb1 {$injection}.it1 va2 vb2 it2
alter @itvss_drv[acmag] = 0

* TRANSFER FROM THE RAILS
* Each run puts 1 V in series with one bond; the first puts 1 A into res_sns. Over the
* transimpedance of the first run, res_drv gives the input-referred current of each rail.
alter @isns[acmag] = 1
ac dec 200 100e6 10e9
let z = v(res_drv)
set sense = $curplot
alter @isns[acmag] = 0
alter @vtvdd[acmag] = 1
ac dec 200 100e6 10e9
let from_vdd = v(res_drv)
set vdd_run = $curplot
alter @vtvdd[acmag] = 0
alter @vtvss[acmag] = 1
ac dec 200 100e6 10e9
let from_vss = v(res_drv)
alter @vtvss[acmag] = 0
wrdata transfer.txt {$sense}.z {$vdd_run}.from_vdd from_vss

* RING-DOWN
* The step lands at 20 ns. A ring that decays shows a late window far below the early one.
tran 10p 100n 0 10p
let rail = v(vdd) - v(vss)
meas tran rail_early pp rail from=22n to=32n
meas tran rail_late pp rail from=90n to=100n
meas tran drv_early pp v(res_drv) from=22n to=32n
meas tran drv_late pp v(res_drv) from=90n to=100n
let ring_early_mv = 1e3*rail_early
let ring_late_mv = 1e3*rail_late
let drv_early_mv = 1e3*drv_early
let drv_late_mv = 1e3*drv_late
echo "ring_early_mv = $&ring_early_mv"
echo "ring_late_mv = $&ring_late_mv"
echo "drv_early_mv = $&drv_early_mv"
echo "drv_late_mv = $&drv_late_mv"
.endc
.end
