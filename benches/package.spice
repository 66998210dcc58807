* Package of the Duftia die: one bond of 1 nH and 0.5 ohm in each supply and ground pin
* The front end (vdd, vss) and the drive stage with the clock buffer (vdd_drv, vss_drv) have
* their own pins. The ground bonds return to the board's ground, node 0.
.subckt duftia_package supply vdd vss vdd_drv vss_drv lbond=1n rbond=0.5
rvdd supply vdd_pad {rbond}
lvdd vdd_pad vdd {lbond}
rvss 0 vss_pad {rbond}
lvss vss_pad vss {lbond}
rvdd_drv supply vdd_drv_pad {rbond}
lvdd_drv vdd_drv_pad vdd_drv {lbond}
rvss_drv 0 vss_drv_pad {rbond}
lvss_drv vss_drv_pad vss_drv {lbond}
.ends duftia_package
