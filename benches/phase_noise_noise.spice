Duftia input-referred current noise for the phase-noise estimate
.include cells/duftia_top.spice

* SUPPLY AND PINS
vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
rt0 trim0 0 1k
rt1 trim1 0 1k

* SOURCE
* As in the noise bench, the 530 ohm source is noiseless and DC-blocked, so the figure is the
* amplifier's own and the input devices keep their running current.
iin 0 res_sns dc 0 ac 1
rsrc res_sns src_block 530 noisy=0
cblock src_block 0 1u
csns res_sns 0 1p

* CIRCUIT
xtop vdd 0 vdd 0 en trim0 trim1 res_sns res_drv clk_out duftia_top
cdrv res_drv 0 1p

.nodeset v(xtop.ibias)=0.8 v(xtop.xcore.nbias)=0.8 v(xtop.xbias.ngate)=0.85 v(xtop.xbias.pgate)={vdd-1.2} v(xtop.xbias.nsrc)=0.17 v(xtop.xbias.sx)=0

.control
set wr_singlescale
set wr_vecnames
save @m.xtop.xbias.xmout.msky130_fd_pr__pfet_01v8[id] @m.xtop.xbias.xmtrim1.msky130_fd_pr__pfet_01v8[id] @m.xtop.xbias.xmtrim0.msky130_fd_pr__pfet_01v8[id]
op
let ibias = @m.xtop.xbias.xmout.msky130_fd_pr__pfet_01v8[id] + @m.xtop.xbias.xmtrim1.msky130_fd_pr__pfet_01v8[id] + @m.xtop.xbias.xmtrim0.msky130_fd_pr__pfet_01v8[id]
wrdata noise_bias.txt ibias

* The device save above would hide the noise vectors.
save all
noise v(res_drv) iin lin 3 440e6 442e6 1
setplot noise1
wrdata noise_carrier.txt inoise_spectrum

* The parts of every device's output noise separate flicker (*1overf) from white noise.
noise v(res_drv) iin dec 10 10 1e9 1
setplot noise3
wrdata noise_parts.txt all
.endc
.end
