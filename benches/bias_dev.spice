bias_dev: duftia_bias alone into the core's NMOS diode after a 1 us supply ramp

* SUPPLY AND PINS
vsup vsrc 0 dc {vdd} pwl(0 0 10n 0 1.01u {vdd})
rsup vsrc vdd 1
ven en_src 0 dc {vdd} pwl(0 0 10n 0 1.01u {vdd})
ren en_src en 1k
vtrim trim_src 0 0
rtrim1 trim_src trim1 1k
rtrim0 trim_src trim0 1k

* BIAS AND LOAD
xbias vdd 0 en trim0 trim1 ibias_b duftia_bias
vib ibias_b ibias 0
XMdiode ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
cib ibias 0 1p

* RUNNING STATE
.nodeset v(xbias.ngate)=0.85 v(xbias.pgate)={vdd-1.2} v(xbias.nsrc)=0.17 v(xbias.sx)=0 v(ibias)=0.82

.save v(vdd) i(vib) v(xbias.ngate) v(xbias.sx) v(xbias.pgate) @m.xbias.xmstart.msky130_fd_pr__nfet_01v8[id]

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
wrdata bias_start.txt v(vdd) i(vib) startup iref_col v(xbias.sx) v(xbias.ngate) v(xbias.pgate)
.endc
.end
