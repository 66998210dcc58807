* 441 MHz MEMS resonator bench model, unloaded Q 1100 at the nominal Rm
.param lm=210.40u cm=0.61904f
.subckt duftia_resonator drv sns rm=530
Rm drv m1 {rm}
Lm m1 m2 {lm}
Cm m2 sns {cm}
Cdrv drv 0 1p
Csns sns 0 1p
.ends duftia_resonator
