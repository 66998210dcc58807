.subckt duftia_top vdd vss vdd_drv vss_drv en trim0 trim1 res_sns res_drv clk_out
xbias vdd vss en trim0 trim1 ibias duftia_bias
xcore vdd vss vdd_drv vss_drv ibias res_sns res_drv tia tia boost boost duftia_core
xbuffer vdd_drv vss_drv vss en res_drv clk_out duftia_buffer

* WIRE LOADS
Cw_ibias ibias vss 10f ; wire load
Cw_tia tia vss 2f ; wire load
Cw_clk_out clk_out vss 5f ; wire load
Cw_en en vss 4f ; wire load
Cw_trim0 trim0 vss 2f ; wire load
Cw_trim1 trim1 vss 2f ; wire load
.ends duftia_top
