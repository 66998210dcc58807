Duftia amplifier model in the tia bench circuit

* CIRCUIT WITHOUT THE MOTIONAL BRANCH
namp res_sns res_drv tia duftia_amp_fit
csns sns_in 0 1p
cdrv res_drv 0 1p
iin 0 sns_in dc 0 ac 1
vsns sns_in res_sns dc 0

.control
set wr_singlescale
set wr_vecnames
set wr_complex
ac lin 1 441e6 441e6
wrdata model_441.txt v(tia) v(res_drv)
ac dec 50 10e6 10e9
wrdata model_forward.txt v(tia) v(res_drv)
.endc
.end
