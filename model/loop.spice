Duftia amplifier model in the loop bench circuit, Tian's method at the drive port
.include benches/resonator.spice
.csparam lm = {lm}
.csparam cm = {cm}

* MODEL AND RESONATOR
namp res_sns amp_out tia duftia_amp_fit
xres res_drv res_sns duftia_resonator rm={rm}

* LOOP BREAK
vtian res_drv amp_out dc 0 ac 1
itian 0 amp_out dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
let fseries = 1/(2*pi*sqrt(lm*cm))
wrdata series.txt fseries
let fstart = fseries*0.999
let fstop = fseries*1.001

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
