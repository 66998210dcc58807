Duftia oscillator start-up from a resonator kick
.include cells/duftia_top.spice
.include benches/resonator.spice

* SUPPLY AND PINS
vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
rt0 trim0 0 1k
rt1 trim1 0 1k

* CIRCUIT AND RESONATOR
xtop vdd 0 vdd 0 en trim0 trim1 res_sns res_drv clk_out duftia_top
xres res_drv res_sns duftia_resonator

* KICK
* 0.2 fC across the motional capacitor rings the resonator at about 1 mV on res_drv.
ikick xres.m1 xres.m2 pulse(0 1u 0 50p 50p 200p 1)

.nodeset v(xtop.ibias)=0.8 v(xtop.xcore.nbias)=0.8 v(xtop.xbias.ngate)=0.85 v(xtop.xbias.pgate)={vdd-1.2} v(xtop.xbias.nsrc)=0.17 v(xtop.xbias.sx)=0

.control
save v(res_drv) v(vdd) i(vdd) @m.xtop.xbias.xmout.msky130_fd_pr__pfet_01v8[id] @m.xtop.xbias.xmtrim1.msky130_fd_pr__pfet_01v8[id] @m.xtop.xbias.xmtrim0.msky130_fd_pr__pfet_01v8[id]
op
* ibias is the sum of the bias block's output legs, since the extracted core renumbers its devices.
let ibias_ua = 1e6*(@m.xtop.xbias.xmout.msky130_fd_pr__pfet_01v8[id] + @m.xtop.xbias.xmtrim1.msky130_fd_pr__pfet_01v8[id] + @m.xtop.xbias.xmtrim0.msky130_fd_pr__pfet_01v8[id])
echo "ibias_ua = $&ibias_ua"

* Cycle 30 and cycle 300 of 441 MHz, two cycles each.
tran 10p 750n 0 10p
meas tran amp30 pp v(res_drv) from=68.03n to=72.56n
meas tran amp300 pp v(res_drv) from=680.27n to=684.81n
let growth = amp300/amp30
echo "growth = $&growth"
let supply_mw = -1e3*v(vdd)*i(vdd)
meas tran power_mw avg supply_mw from=650n to=750n
set wr_singlescale
set wr_vecnames
wrdata oscillator.txt v(res_drv)
.endc
.end
