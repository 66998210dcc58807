proc device {name type args} {
    load $name -silent
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type ${name}_0 {*}$args
    lappend ::devices $name
}

set devices {}

# A viasrc below 100 leaves metal on only one end of the generator's odd strips, which are the
# drains of XCG, XN1, XN2, XTPA, XTPB, XT and XG. It cuts their coupling to the sources. The PMOS
# mirror has its drains on the even strips, so it takes viadrn instead.

# MIRROR
device mn0 nfet_01v8 w 10 l 2 nf 2
device mn1 nfet_01v8 w 10 l 2 nf 2
device mp0 pfet_01v8 w 6 l 0.25 nf 1
device mp1 pfet_01v8 w 3 l 0.25 nf 1
device mr nfet_01v8 w 6 l 0.15 nf 1
device rn res_high_po_0p69 w 0.69 l 9.575 nx 2
device rpf res_high_po_0p69 w 0.69 l 9.575 nx 2
device rp0 res_high_po_1p41 w 1.41 l 11.93
device rp1 res_high_po_0p69 w 0.69 l 11.6
device rr res_high_po_0p69 w 0.69 l 7.38 nx 4
device cn cap_mim_m3_1 w 22 l 22
device cp cap_mim_m3_1 w 22 l 22

# PRE-AMPLIFIER
device bn nfet_01v8 w 10 l 0.2 nf 10
device bnd nfet_01v8 w 10 l 0.2 nf 1  ;# dummy
device bp pfet_01v8 w 10 l 0.2 nf 14
device bpd pfet_01v8 w 10 l 0.2 nf 1  ;# dummy
device br nfet_01v8 w 2.5 l 0.2 nf 1
device bs pfet_01v8 w 6 l 0.25 nf 1
device rb res_high_po_0p35 w 0.35 l 9.955 nx 16
device cb cap_mim_m3_1 w 22 l 22
device cbo cap_mim_m3_1 w 22 l 22 ny 2
device cg nfet_01v8 w 6 l 0.15 nf 4 viasrc -35
device rs res_high_po_1p41 w 1.41 l 16.2
device mpair pfet_01v8 w 2.7 l 0.15 nf 8 viadrn +35  ;# XMO, XMD, XMO by strip
device mdummy pfet_01v8 w 2.7 l 0.15 nf 1  ;# dummy
device n1 nfet_01v8 w 3.25 l 0.25 nf 2 viasrc -55
device n2 nfet_01v8 w 4.35 l 0.25 nf 2 viasrc -55
device re1 res_high_po_2p85 w 2.85 l 6.05
device re2 res_high_po_2p85 w 2.85 l 9.7
device ce cap_mim_m3_1 w 23 l 23
device dc nfet_01v8 w 20 l 2 nf 20  ;# XDC1 to XDC8
# 0.51 um is the shortest res_high_po that Magic passes. It counts 0.08 um at each end as contact
# head, and P+ poly.1a asks 0.35 um of body.
device rdc res_high_po_5p73 w 5.73 l 0.51 nx 2  ;# XRDCkA, XRDCkB

# TIA
device tpa pfet_01v8 w 9 l 0.25 nf 4 viasrc +15
device rta res_high_po_5p73 w 5.73 l 7.5
device tpb pfet_01v8 w 12.5 l 0.25 nf 2 viasrc +15
device sd pfet_01v8 w 12.4 l 0.25 nf 1
device sn nfet_01v8 w 3.7 l 0.5 nf 1
device rsf res_high_po_0p35 w 0.35 l 9.955 nx 20
device csf cap_mim_m3_1 w 22.275 l 22.275 nx 2 ny 2
device rsg res_high_po_0p69 w 0.69 l 9.74
device csg cap_mim_m3_1 w 22 l 22
device t nfet_01v8 w 11 l 0.15 nf 4 viasrc +35
device rd res_high_po_2p85 w 2.85 l 7.62
device h pfet_01v8 w 12.5 l 0.15 nf 8
device rf res_high_po_0p69 w 0.69 l 5.42

# AMPLITUDE CONTROL AND DETECTOR
device ag nfet_01v8 w 4 l 0.15 nf 1
device ra res_high_po_0p35 w 0.35 l 9.955 nx 10
device ca cap_mim_m3_1 w 30 l 30 nx 2
device caq cap_mim_m3_1 w 30 l 30
device cagc cap_mim_m3_1 w 22 l 22
device cd cap_mim_m3_1 w 14 l 14
device det nfet_01v8 w 8 l 1 nf 1
device sk nfet_01v8 w 9.2 l 1 nf 1
device pdb pfet_01v8 w 4.8 l 0.25 nf 1
device rpdb res_high_po_0p69 w 0.69 l 6.8
device pm pfet_01v8 w 8 l 1 nf 4

# GAIN STAGE
device gn nfet_01v8 w 12.5 l 2 nf 4
device gp pfet_01v8 w 10 l 0.25 nf 4
device gr nfet_01v8 w 7.5 l 0.15 nf 1
device grk nfet_01v8 w 18.75 l 2 nf 1
device rgr res_high_po_0p69 w 0.69 l 12.3
device rg res_high_po_0p69 w 0.69 l 9.62 nx 4
device cc cap_mim_m3_1 w 22.3 l 22.3 nx 1 ny 2
device g nfet_01v8 w 10 l 0.15 nf 8 viasrc +25
device gk nfet_01v8 w 20 l 2 nf 10
device rl res_high_po_5p73 w 5.73 l 3.01 nx 2
device rsrc res_high_po_5p73 w 5.73 l 19.9 nx 2
device cs cap_mim_m3_1 w 20 l 20 ny 2

# OUTPUT
load duftia_devices -silent
foreach name $devices {
    box values 0 0 0 0
    getcell $name
}
gds write duftia_devices.gds
quit -noprompt
