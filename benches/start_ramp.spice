Duftia oscillator start from a 1 us supply ramp with no kick, whole circuit and resonator
.include benches/resonator.spice
.csparam lm = {lm}
.csparam cm = {cm}
.param tstop=8u
.csparam tstop = {tstop}

* SUPPLY AND PINS
vsup vsrc 0 dc {vdd} pwl(0 0 10n 0 1.01u {vdd})
rsup vsrc vdd 1
vbuf vdd vdd_buf 0
ven en_src 0 dc {vdd} pwl(0 0 10n 0 1.01u {vdd})
ren en_src en 1k
rt0 trim0 0 1k
rt1 trim1 0 1k

* BLOCKS WIRED AS IN DUFTIA_TOP
* The buffer has its own ammeter, so the circuit is wired here rather than through duftia_top.
xbias vdd 0 en trim0 trim1 ibias duftia_bias
xcore vdd 0 vdd 0 ibias res_sns res_drv tia tia boost boost duftia_core
xbuffer vdd_buf 0 0 en res_drv out duftia_buffer
xres res_drv res_sns duftia_resonator
Cw_ibias ibias 0 10f ; wire load
Cw_tia tia 0 2f ; wire load
Cw_clk_out out 0 5f ; wire load
Cw_en en 0 4f ; wire load
Cw_trim0 trim0 0 2f ; wire load
Cw_trim1 trim1 0 2f ; wire load

* CLOCK LOAD
xload out 0 0 vdd vdd load_out sky130_fd_sc_hd__inv_8
cwire out 0 50f

.control
set wr_singlescale
set wr_vecnames
let fseries = 1/(2*pi*sqrt(lm*cm))
wrdata series.txt fseries

* The operating point at t = 0 has every source at 0 V, so the circuit starts from rest.
save v(vdd) v(out) i(vbuf) v(res_drv)
tran 2p $&tstop 0 5p
wrdata buffer.dat v(vdd) v(out) i(vbuf)
wrdata drive.dat v(res_drv)
.endc
.end
