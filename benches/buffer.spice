* duftia_buffer self-bias start, duty and edges

* SUPPLY RAMP
Vsupply supply 0 pwl(0 0 1u {vdd})
Rsupply supply vdd 0.5
Vbuf vdd vdd_buf 0 ; buffer ammeter, the load inverter draws from vdd ahead of it

* DRIVE PORT
Vdrive drive 0 dc 1.2 sin(1.2 0.05 441meg)
Rdrive drive res_drv 80
Cport res_drv 0 1p

* BUFFER AND LOAD
Ren en vdd 10k
xdut vdd_buf 0 0 en res_drv out duftia_buffer
xload out 0 0 vdd vdd load_out sky130_fd_sc_hd__inv_8
Cwire out 0 50f

.save v(vdd) v(out) i(vbuf)

* The run ends 2.15 us after vdd passes 90%, so that a start at the 2 us limit still
* leaves 50 cycles to judge.
.tran 2p 3.05u 0 10p

.control
run
set wr_singlescale
set wr_vecnames
wrdata buffer.dat v(vdd) v(out) i(vbuf)
.endc

.end
