Tian loop probe on a synthetic MEMS oscillator loop
.param lm=210.40u cm=0.61904f rm=530
.param rt=1590 rin=1m rout=1m fpole=1e15 cport=1p
.csparam lm = {lm}
.csparam cm = {cm}

* RESONATOR
cdrive b 0 {cport}
lmotional b m1 {lm}
cmotional m1 m2 {cm}
rmotional m2 s {rm}
csense s 0 {cport}
rinput s s1 {rin}
vsense s1 0 0

* AMPLIFIER
* Ideal transimpedance from the sense current to a, with one pole behind a unity buffer
hamp x 0 vsense {rt}
rpole x y 1k
cpole y 0 {1/(6.283185307179586*1k*fpole)}
ebuffer z 0 y 0 1
routput z a {rout}

* LOOP BREAK
vtian b a dc 0 ac 1
itian 0 a dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
let fseries = 1/(2*pi*sqrt(lm*cm))
wrdata series.txt fseries
let fstart = fseries*0.999
let fstop = fseries*1.001

* voltage injection
ac lin 4001 $&fstart $&fstop
let va1 = v(a)
let vb1 = v(b)
let it1 = i(vtian)
set injection = $curplot

* current injection
alter @vtian[acmag] = 0
alter @itian[acmag] = 1
ac lin 4001 $&fstart $&fstop
let va2 = v(a)
let vb2 = v(b)
let it2 = i(vtian)

wrdata tian.txt {$injection}.va1 {$injection}.vb1 {$injection}.it1 va2 vb2 it2
.endc
.end
