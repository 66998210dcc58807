Duftia core transimpedance at 441 MHz, drawn core alone

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd ref dc 50u
vref ref ibias dc 0

* CORE WITH THE TIA INPUT ON ITS FEEDBACK PIN
xcore vdd 0 vdd 0 ibias res_sns res_drv tia tia boost boost duftia_core
csns res_sns 0 1p
cdrv res_drv 0 1p
iin 0 res_sns dc 0 ac 1

.control
save v(xcore.tia_out) v(tia) v(ibias) i(vref) i(vdd)
op
let ibias_ua = 1e6*i(vref)
let vbias_v = v(ibias)
let idd_ma = -1e3*i(vdd)
let tia_out_v = v(xcore.tia_out)
echo "ibias_ua = $&ibias_ua"
echo "vbias_v = $&vbias_v"
echo "idd_ma = $&idd_ma"
echo "tia_out_v = $&tia_out_v"

ac dec 50 100e6 2e9
let zt = vdb(xcore.tia_out)
meas ac zt_dbohm find zt at=441e6
.endc
.end
