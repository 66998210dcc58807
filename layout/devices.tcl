proc device {name type args} {
    load $name -silent
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type ${name}_0 {*}$args
    lappend ::devices $name
}

set devices {}

# A viasrc below 100 leaves metal on only one end of the generator's odd fingers, which are the
# drains of XCG, XMD, XMO, XN1, XN2, XTPA, XTPB, XT and XG. It cuts their coupling to the sources.

# MIRROR
device mn0 nfet_01v8 w 5 l 0.5 nf 1
device mn1 nfet_01v8 w 5 l 0.5 nf 1
device mp0 pfet_01v8 w 6 l 0.25 nf 1
device mp1 pfet_01v8 w 4.2 l 0.25 nf 1
device mr nfet_01v8 w 6 l 0.15 nf 2
device rn res_high_po_0p69 w 0.69 l 9.575 nx 2
device rpf res_high_po_0p69 w 0.69 l 9.575 nx 2
device rp0 res_high_po_1p41 w 1.41 l 11.93
device rp1 res_high_po_0p69 w 0.69 l 7.96
device rr res_high_po_0p69 w 0.69 l 8.065 nx 2
device cn cap_mim_m3_1 w 22 l 22
device cp cap_mim_m3_1 w 22 l 22

# PRE-AMPLIFIER
device cg nfet_01v8 w 10 l 0.15 nf 24 viasrc +35
device rs res_high_po_2p85 w 2.85 l 2.54
device cb cap_mim_m3_1 w 22.425 l 22.425 nx 2 ny 2
device mpair pfet_01v8 w 8 l 0.15 nf 2 viasrc +35
device npair nfet_01v8 w 5 l 0.25 nf 2 viasrc -55
device re res_high_po_5p73 w 5.73 l 6.72 nx 3
device ce cap_mim_m3_1 w 12.5 l 12.5 nx 3 ny 3

# TIA
device tpa pfet_01v8 w 14.25 l 0.25 nf 8 viasrc +15
device rta res_high_po_5p73 w 5.73 l 4.37 nx 2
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
device gn nfet_01v8 w 6.25 l 0.5 nf 2
device gp pfet_01v8 w 10 l 0.25 nf 4
device gr nfet_01v8 w 7.5 l 0.15 nf 1
device rgr res_high_po_0p69 w 0.69 l 7.31
device rg res_high_po_0p69 w 0.69 l 9.62 nx 4
device cc cap_mim_m3_1 w 22.3 l 22.3 nx 1 ny 2
device g nfet_01v8 w 10 l 0.15 nf 15 viasrc +25
device rl res_high_po_5p73 w 5.73 l 3.01 nx 2
device rsrc res_high_po_5p73 w 5.73 l 12.9 nx 4
device cs cap_mim_m3_1 w 24.4 l 24.4 nx 2 ny 2

# OUTPUT
load duftia_devices -silent
foreach name $devices {
    box values 0 0 0 0
    getcell $name
}
gds write duftia_devices.gds
quit -noprompt
