Tian probe on a synthetic two-pole feedback loop
.param t0=100 f1=1meg f2=131.5meg rout=100 rload=1k

* AMPLIFIER
einvert x 0 b 0 {-t0}
rpole1 x y1 1k
cpole1 y1 0 {1/(6.283185307179586*1k*f1)}
ebuffer1 z1 0 y1 0 1
rpole2 z1 y2 1k
cpole2 y2 0 {1/(6.283185307179586*1k*f2)}
ebuffer2 z2 0 y2 0 1
routput z2 a {rout}
rinput b 0 {rload}

* LOOP BREAK
vtian b a dc 0 ac 1
itian 0 a dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* voltage injection
ac dec 50 1k 100g
let va1 = v(a)
let vb1 = v(b)
let it1 = i(vtian)
set injection = $curplot

* current injection
alter @vtian[acmag] = 0
alter @itian[acmag] = 1
ac dec 50 1k 100g
let va2 = v(a)
let vb2 = v(b)
let it2 = i(vtian)

wrdata tian.txt {$injection}.va1 {$injection}.vb1 {$injection}.it1 va2 vb2 it2
.endc
.end
