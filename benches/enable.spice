Duftia enable and trim pins at steady supply
.include cells/duftia_top.spice

* SUPPLY AND PINS
vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vt0 trim0_src 0 0
rt0 trim0_src trim0 1k
vt1 trim1_src 0 0
rt1 trim1_src trim1 1k

* CIRCUIT WITHOUT THE MOTIONAL BRANCH
xtop vdd 0 vdd 0 en trim0 trim1 res_sns res_drv clk_out duftia_top
csns res_sns 0 1p
cdrv res_drv 0 1p

.nodeset v(xtop.ibias)=0.8 v(xtop.xcore.nbias)=0.8 v(xtop.xbias.ngate)=0.85 v(xtop.xbias.pgate)={vdd-1.2} v(xtop.xbias.nsrc)=0.17 v(xtop.xbias.sx)=0

.control
save v(vdd) i(vdd) v(clk_out) @m.xtop.xbias.xmout.msky130_fd_pr__pfet_01v8[id] @m.xtop.xbias.xmtrim1.msky130_fd_pr__pfet_01v8[id] @m.xtop.xbias.xmtrim0.msky130_fd_pr__pfet_01v8[id]

* CODE 00
op
* Plot vectors do not outlive their analysis, so the reference is kept in variables.
let supply_level = v(vdd)
set level = "$&supply_level"
* ibias is the sum of the bias block's output legs, since the extracted core renumbers its devices.
let ibias00 = @m.xtop.xbias.xmout.msky130_fd_pr__pfet_01v8[id] + @m.xtop.xbias.xmtrim1.msky130_fd_pr__pfet_01v8[id] + @m.xtop.xbias.xmtrim0.msky130_fd_pr__pfet_01v8[id]
set ibias00 = "$&ibias00"
let on_ma = -1e3*i(vdd)
echo "on_ma = $&on_ma"

* CODE 01
alter vt0 dc = $level
op
let ibias = @m.xtop.xbias.xmout.msky130_fd_pr__pfet_01v8[id] + @m.xtop.xbias.xmtrim1.msky130_fd_pr__pfet_01v8[id] + @m.xtop.xbias.xmtrim0.msky130_fd_pr__pfet_01v8[id]
let trim0_pct = 100*(ibias/$ibias00 - 1)
echo "trim0_pct = $&trim0_pct"

* CODE 10
alter vt0 dc = 0
alter vt1 dc = $level
op
let ibias = @m.xtop.xbias.xmout.msky130_fd_pr__pfet_01v8[id] + @m.xtop.xbias.xmtrim1.msky130_fd_pr__pfet_01v8[id] + @m.xtop.xbias.xmtrim0.msky130_fd_pr__pfet_01v8[id]
let trim1_pct = 100*(ibias/$ibias00 - 1)
echo "trim1_pct = $&trim1_pct"

* CODE 11
alter vt0 dc = $level
op
let ibias = @m.xtop.xbias.xmout.msky130_fd_pr__pfet_01v8[id] + @m.xtop.xbias.xmtrim1.msky130_fd_pr__pfet_01v8[id] + @m.xtop.xbias.xmtrim0.msky130_fd_pr__pfet_01v8[id]
let trim11_pct = 100*(ibias/$ibias00 - 1)
echo "trim11_pct = $&trim11_pct"

* EN LOW
alter vt0 dc = 0
alter vt1 dc = 0
alter ven dc = 0
op
let off_ua = -1e6*i(vdd)
let clk_off_v = v(clk_out)
echo "off_ua = $&off_ua"
echo "clk_off_v = $&clk_off_v"
.endc
.end
