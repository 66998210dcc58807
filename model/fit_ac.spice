Duftia amplifier small-signal responses for the model fit, tia bench circuit
.include cells/duftia_top.spice

* SUPPLY AND PINS
vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vt0 trim0_src 0 {trim0_level}
vt1 trim1_src 0 {trim1_level}
rt0 trim0_src trim0 1k
rt1 trim1_src trim1 1k

* CIRCUIT WITHOUT THE MOTIONAL BRANCH
xtop vdd 0 vdd 0 en trim0 trim1 res_sns res_drv clk_out duftia_top
csns sns_in 0 1p
cdrv res_drv 0 1p
iin 0 sns_in dc 0 ac 1
vsns sns_in res_sns dc 0
idrv 0 res_drv dc 0 ac 0

.nodeset v(xtop.ibias)=0.8 v(xtop.xcore.nbias)=0.8 v(xtop.xbias.ngate)=0.85 v(xtop.xbias.pgate)={vdd-1.2} v(xtop.xbias.nsrc)=0.17 v(xtop.xbias.sx)=0

.control
set wr_singlescale
set wr_vecnames
set wr_complex
save v(xtop.xcore.tia_out) v(res_sns) v(res_drv) i(vsns) @m.xtop.xbias.xmout.msky130_fd_pr__pfet_01v8[id] @m.xtop.xbias.xmtrim1.msky130_fd_pr__pfet_01v8[id] @m.xtop.xbias.xmtrim0.msky130_fd_pr__pfet_01v8[id]
op
* ibias is the sum of the bias block's output legs, since the extracted core renumbers its devices.
let ibias_ua = 1e6*(@m.xtop.xbias.xmout.msky130_fd_pr__pfet_01v8[id] + @m.xtop.xbias.xmtrim1.msky130_fd_pr__pfet_01v8[id] + @m.xtop.xbias.xmtrim0.msky130_fd_pr__pfet_01v8[id])
echo "ibias_ua = $&ibias_ua"
wrdata ibias.txt ibias_ua

* CURRENT INTO RES_SNS
ac dec 50 10e6 10e9
wrdata forward.txt v(res_sns) v(xtop.xcore.tia_out) v(res_drv) i(vsns)
ac lin 1 441e6 441e6
wrdata forward_441.txt v(res_sns) v(xtop.xcore.tia_out) v(res_drv) i(vsns)

* CURRENT INTO RES_DRV
alter @iin[acmag] = 0
alter @idrv[acmag] = 1
ac dec 50 10e6 10e9
wrdata reverse.txt v(res_sns) v(xtop.xcore.tia_out) v(res_drv)
.endc
.end
