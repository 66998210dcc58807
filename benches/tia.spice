Duftia TIA transimpedance, drive-port phase, gain-stage current and pre-amplifier current gain
.include cells/duftia_top.spice

* SUPPLY AND PINS
vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
rt0 trim0 0 1k
rt1 trim1 0 1k

* CIRCUIT WITHOUT THE MOTIONAL BRANCH
xtop vdd 0 vdd 0 en trim0 trim1 res_sns res_drv clk_out duftia_top
csns sns_in 0 1p
cdrv res_drv 0 1p
iin 0 sns_in dc 0 ac 1
vsns sns_in res_sns dc 0

* TIA INPUT SHORT
* cshort is open for the transimpedance and becomes an AC short for the current gain. It
* carries no DC current, so the operating point stays the same.
vshort xtop.tia tia_short dc 0
cshort tia_short 0 0

* GAIN-STAGE CURRENT
* No DC current leaves res_drv, so the gain device carries exactly its 120 ohm load's current.
* That load sits inside the extracted core, so a copy of it is held at the same terminal voltages
* and read through vload. The copy must follow XRL1 and XRL2 in duftia_gain.
eload_top load_top 0 vdd 0 1
eload_out load_out 0 res_drv 0 1
vload load_top load_in dc 0
xload1 load_in load_out 0 sky130_fd_pr__res_high_po w=5.73 l=3.01
xload2 load_in load_out 0 sky130_fd_pr__res_high_po w=5.73 l=3.01

.nodeset v(xtop.ibias)=0.8 v(xtop.xcore.nbias)=0.8 v(xtop.xbias.ngate)=0.85 v(xtop.xbias.pgate)={vdd-1.2} v(xtop.xbias.nsrc)=0.17 v(xtop.xbias.sx)=0

.control
save v(xtop.xcore.tia_out) v(xtop.tia) v(res_drv) i(vsns) i(vshort) i(vload) @m.xtop.xbias.xmout.msky130_fd_pr__pfet_01v8[id] @m.xtop.xbias.xmtrim1.msky130_fd_pr__pfet_01v8[id] @m.xtop.xbias.xmtrim0.msky130_fd_pr__pfet_01v8[id]
op
* ibias is the sum of the bias block's output legs, since the extracted core renumbers its devices.
let ibias_ua = 1e6*(@m.xtop.xbias.xmout.msky130_fd_pr__pfet_01v8[id] + @m.xtop.xbias.xmtrim1.msky130_fd_pr__pfet_01v8[id] + @m.xtop.xbias.xmtrim0.msky130_fd_pr__pfet_01v8[id])
let gain_ma = 1e3*i(vload)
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
let zt_peak = vecmax(zt)
let peaking_db = zt_peak - zt_low
echo "peaking_db = $&peaking_db"
meas ac peak_hz when zt=zt_peak
let peak_ghz = peak_hz/1e9
echo "peak_ghz = $&peak_ghz"
let zt_peak_edge = zt_peak - 3
meas ac bw_peak_hz when zt=zt_peak_edge fall=1
let bw_peak_ghz = bw_peak_hz/1e9
echo "bw_peak_ghz = $&bw_peak_ghz"
let amp_phase = 180/pi*cph(v(res_drv))
meas ac amp_phase_deg find amp_phase at=441e6
set wr_singlescale
set wr_vecnames
let drive_dbohm = vdb(res_drv)
wrdata zt.txt zt drive_dbohm amp_phase

* PRE-AMPLIFIER CURRENT GAIN
* The gain is taken against the current into the res_sns pin, so csns does not count as a loss.
alter cshort = 1u
ac dec 100 10e6 10e9
let preamp_gain = mag(i(vshort)/i(vsns))
meas ac preamp_gain_10m find preamp_gain at=10e6
meas ac preamp_gain_441m find preamp_gain at=441e6
.endc
.end
