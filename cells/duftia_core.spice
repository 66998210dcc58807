.subckt duftia_core vdd vss vdd_drv vss_drv ibias res_sns res_drv tia_in tia_fb boost_out boost_gate
xmirror vdd vss ibias nbias pbias vcg duftia_mirror
xpreamp vdd vss res_sns tia_in vcg nbias pbias boost_out boost_gate duftia_preamp
xtia vdd vss tia_in tia_fb tia_out nbias pbias duftia_tia
xgain vdd vss vdd_drv vss_drv tia_out res_drv nbias duftia_gain
.ends duftia_core
