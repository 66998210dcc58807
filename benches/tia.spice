Duftia TIA transimpedance, drive-port phase and gain-stage current
.include cells/duftia_top.spice

* SUPPLY AND PINS
vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
rt0 trim0 0 1k
rt1 trim1 0 1k

* CIRCUIT WITHOUT THE MOTIONAL BRANCH
xtop vdd 0 en trim0 trim1 res_sns res_drv clk_out duftia_top
csns res_sns 0 1p
cdrv res_drv 0 1p
iin 0 res_sns dc 0 ac 1

.nodeset v(xtop.ibias)=0.8 v(xtop.xcore.nbias)=0.8 v(xtop.xbias.ngate)=0.85 v(xtop.xbias.pgate)={vdd-1.2} v(xtop.xbias.nsrc)=0.17 v(xtop.xbias.sx)=0

.control
save v(xtop.xcore.tia_out) v(xtop.tia) v(res_drv) @m.xtop.xcore.xgain.xg.msky130_fd_pr__nfet_01v8[id] @m.xtop.xcore.xmirror.xmn0.msky130_fd_pr__nfet_01v8[id]
op
let ibias_ua = 1e6*@m.xtop.xcore.xmirror.xmn0.msky130_fd_pr__nfet_01v8[id]
let gain_ma = 1e3*@m.xtop.xcore.xgain.xg.msky130_fd_pr__nfet_01v8[id]
echo "ibias_ua = $&ibias_ua"
echo "gain_ma = $&gain_ma"
let tia_in_v = v(xtop.tia)
let tia_out_v = v(xtop.xcore.tia_out)
echo "tia_in_v = $&tia_in_v"
echo "tia_out_v = $&tia_out_v"

ac dec 100 10e6 10e9
let zt = vdb(xtop.xcore.tia_out)
let zt_low = zt[0]
meas ac zt_dbohm find zt at=441e6
let zt_edge = zt_low - 3
meas ac bw_hz when zt=zt_edge fall=1
let bw_ghz = bw_hz/1e9
echo "bw_ghz = $&bw_ghz"
let amp_phase = 180/pi*cph(v(res_drv))
meas ac amp_phase_deg find amp_phase at=441e6
set wr_singlescale
set wr_vecnames
let drive_dbohm = vdb(res_drv)
wrdata zt.txt zt drive_dbohm amp_phase
.endc
.end
