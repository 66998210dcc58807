Duftia input-referred current noise at 441 MHz
.include cells/duftia_top.spice

* SUPPLY AND PINS
vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
rt0 trim0 0 1k
rt1 trim1 0 1k

* SOURCE
* The 530 ohm source is noiseless, so the figure is the amplifier's own. It is DC-blocked
* as the motional branch is, because 530 ohm to ground would double the input device current.
iin 0 res_sns dc 0 ac 1
rsrc res_sns src_block 530 noisy=0
cblock src_block 0 1u
csns res_sns 0 1p

* CIRCUIT
xtop vdd 0 vdd 0 en trim0 trim1 res_sns res_drv clk_out duftia_top
cdrv res_drv 0 1p

.nodeset v(xtop.ibias)=0.8 v(xtop.xcore.nbias)=0.8 v(xtop.xbias.ngate)=0.85 v(xtop.xbias.pgate)={vdd-1.2} v(xtop.xbias.nsrc)=0.17 v(xtop.xbias.sx)=0

.control
save @m.xtop.xbias.xmout.msky130_fd_pr__pfet_01v8[id] @m.xtop.xbias.xmtrim1.msky130_fd_pr__pfet_01v8[id] @m.xtop.xbias.xmtrim0.msky130_fd_pr__pfet_01v8[id]
op
* ibias is the sum of the bias block's output legs, since the extracted core renumbers its devices.
let ibias_ua = 1e6*(@m.xtop.xbias.xmout.msky130_fd_pr__pfet_01v8[id] + @m.xtop.xbias.xmtrim1.msky130_fd_pr__pfet_01v8[id] + @m.xtop.xbias.xmtrim0.msky130_fd_pr__pfet_01v8[id])
echo "ibias_ua = $&ibias_ua"

* The device save above would hide the noise vectors.
save all
noise v(res_drv) iin lin 3 440e6 442e6 1
setplot noise1
let in_a = inoise_spectrum[1]
let in_pa = 1e12*in_a
echo "in_pa = $&in_pa"
.endc
.end
