Duftia loop gain at the phase-zero frequency, Tian's method at the drive port
.include cells/duftia_top.spice
.include benches/resonator.spice
.csparam lm = {lm}
.csparam cm = {cm}

* RESONATOR RM AND TRIM CODE
* Rows of other resonators and trim codes set these (0 or 1 for each trim pin).
.param rm_ohm=530 trim0_level=0 trim1_level=0

* SUPPLY AND PINS
vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vtrim0 trim0_src 0 {trim0_level*vdd}
vtrim1 trim1_src 0 {trim1_level*vdd}
rt0 trim0_src trim0 1k
rt1 trim1_src trim1 1k

* CIRCUIT AND RESONATOR
xtop vdd 0 vdd 0 en trim0 trim1 res_sns amp_out clk_out duftia_top
xres res_drv res_sns duftia_resonator rm={rm_ohm}

* LOOP BREAK
* The loop returns at amp_out and leaves into the resonator's drive port, so both ports keep their loads.
vtian res_drv amp_out dc 0 ac 1
itian 0 amp_out dc 0 ac 0

.nodeset v(xtop.ibias)=0.8 v(xtop.xcore.nbias)=0.8 v(xtop.xbias.ngate)=0.85 v(xtop.xbias.pgate)={vdd-1.2} v(xtop.xbias.nsrc)=0.17 v(xtop.xbias.sx)=0

.control
set wr_singlescale
set wr_vecnames
let fseries = 1/(2*pi*sqrt(lm*cm))
wrdata series.txt fseries
let fstart = fseries*0.999
let fstop = fseries*1.001

save v(amp_out) v(res_drv) i(vtian) @m.xtop.xbias.xmout.msky130_fd_pr__pfet_01v8[id] @m.xtop.xbias.xmtrim1.msky130_fd_pr__pfet_01v8[id] @m.xtop.xbias.xmtrim0.msky130_fd_pr__pfet_01v8[id]
op
* ibias is the sum of the bias block's output legs, since the extracted core renumbers its devices.
let ibias_ua = 1e6*(@m.xtop.xbias.xmout.msky130_fd_pr__pfet_01v8[id] + @m.xtop.xbias.xmtrim1.msky130_fd_pr__pfet_01v8[id] + @m.xtop.xbias.xmtrim0.msky130_fd_pr__pfet_01v8[id])
echo "ibias_ua = $&ibias_ua"


* VOLTAGE INJECTION
ac lin 4001 $&fstart $&fstop
let va1 = v(amp_out)
let vb1 = v(res_drv)
let it1 = i(vtian)
set injection = $curplot

* CURRENT INJECTION
alter @vtian[acmag] = 0
alter @itian[acmag] = 1
ac lin 4001 $&fstart $&fstop
let va2 = v(amp_out)
let vb2 = v(res_drv)
let it2 = i(vtian)

wrdata tian.txt {$injection}.va1 {$injection}.vb1 {$injection}.it1 va2 vb2 it2
.endc
.end
