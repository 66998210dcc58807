Duftia input booster phase margin, Tian's method between boost_out and boost_gate
.include cells/duftia_top.spice

* SUPPLY AND PINS
vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
rt0 trim0 0 1k
rt1 trim1 0 1k

* BLOCKS WIRED AS IN DUFTIA_TOP
* Without the motional branch res_sns sees only its 1 pF, which damps the boost loop least.
xbias vdd 0 en trim0 trim1 ibias_b duftia_bias
vib ibias_b ibias 0
xcore vdd 0 vdd 0 ibias res_sns res_drv tia tia boost_out boost_gate duftia_core
xbuffer vdd 0 0 en res_drv clk_out duftia_buffer
csns res_sns 0 1p
cdrv res_drv 0 1p

* LOOP BREAK
vtian boost_gate boost_out dc 0 ac 1
itian 0 boost_out dc 0 ac 0

.nodeset v(ibias)=0.8 v(xcore.nbias)=0.8 v(xbias.ngate)=0.85 v(xbias.pgate)={vdd-1.2} v(xbias.nsrc)=0.17 v(xbias.sx)=0

.control
set wr_singlescale
set wr_vecnames
save v(boost_out) v(boost_gate) i(vtian) i(vib)
op
let ibias_ua = 1e6*i(vib)
echo "ibias_ua = $&ibias_ua"

* The coupling capacitors give a second unity crossing near 1 MHz, so the sweep starts below it.
* VOLTAGE INJECTION
ac dec 50 10e3 100e9
let va1 = v(boost_out)
let vb1 = v(boost_gate)
let it1 = i(vtian)
set injection = $curplot

* CURRENT INJECTION
alter @vtian[acmag] = 0
alter @itian[acmag] = 1
ac dec 50 10e3 100e9
let va2 = v(boost_out)
let vb2 = v(boost_gate)
let it2 = i(vtian)

wrdata tian.txt {$injection}.va1 {$injection}.vb1 {$injection}.it1 va2 vb2 it2
.endc
.end
