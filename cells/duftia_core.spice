.subckt duftia_core vdd vss ibias res_sns res_drv tia_in tia_fb
xmirror vdd vss ibias nbias pbias vcg duftia_mirror
xpreamp vdd vss res_sns tia_in vcg nbias pbias duftia_preamp
xtia vdd vss tia_in tia_fb tia_out nbias pbias duftia_tia
xgain vdd vss tia_out res_drv nbias duftia_gain

* WIRE LOADS
Cw_nbias nbias vss 15f ; wire load
Cw_pbias pbias vss 15f ; wire load
Cw_vcg vcg vss 5f ; wire load
Cw_tia_in tia_in vss 10f ; wire load
Cw_tia_out tia_out vss 10f ; wire load
Cw_res_sns res_sns vss 15f ; wire load
Cw_res_drv res_drv vss 20f ; wire load
.ends duftia_core
