Duftia bias start-up after a 1 us supply ramp, whole circuit without the motional branch

* SUPPLY AND PINS
vsup vsrc 0 dc {vdd} pwl(0 0 10n 0 1.01u {vdd})
rsup vsrc vdd 1
ven en_src 0 dc {vdd} pwl(0 0 10n 0 1.01u {vdd})
ren en_src en 1k
vtrim trim_src 0 0
rtrim1 trim_src trim1 1k
rtrim0 trim_src trim0 1k

* CIRCUIT
* Wired as in duftia_top, with vib between the bias and the core to read ibias.
xbias vdd 0 en trim0 trim1 ibias_b duftia_bias
vib ibias_b ibias 0
xcore vdd 0 vdd 0 ibias res_sns res_drv tia tia boost boost duftia_core
xbuf vdd 0 0 en res_drv clk_out duftia_buffer
Cw_ibias ibias 0 10f ; wire load
Cw_tia tia 0 2f ; wire load
Cw_clk_out clk_out 0 5f ; wire load

* PORTS
csns res_sns 0 1p
cdrv res_drv 0 1p

* RUNNING STATE
.nodeset v(xbias.ngate)=0.85 v(xbias.pgate)={vdd-1.2} v(xbias.nsrc)=0.17 v(xbias.sx)=0 v(ibias)=0.82

.save v(vdd) i(vib) v(xbias.ngate) @m.xbias.xmstart.msky130_fd_pr__nfet_01v8[id]

.control
set wr_singlescale
set wr_vecnames

* REFERENCE
* Printed only when the operating point is the running one.
op
let iref = i(vib)
set iref_value = 0
if v(xbias.ngate) > 0.3
  if iref > 1e-6
    let iref_ua = iref*1e6
    echo "iref_ua = $&iref_ua"
    set iref_value = $&iref
  end
end

* RAMP AND 3 US WINDOW
tran 2n 4.01u
let iref_col = 0*time + $iref_value
let startup = @m.xbias.xmstart.msky130_fd_pr__nfet_01v8[id]
wrdata bias_start.txt v(vdd) i(vib) startup iref_col
.endc
.end
