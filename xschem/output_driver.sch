v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDDH}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=IDAC}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=VPC}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=VNC}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=ANOD_H}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=ANOD_HB}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=CATH_H}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=CATH_HB}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=ELEC}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPI
W=44
L=1.6
nf=2
mult=1
ad=6.38
as=12.76
pd=44.58
ps=89.16
nrd=0.00659091 nrs=0.00659091
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l11 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} -20 0 2 0 {name=l12 sig_type=std_logic lab=IDAC}
C {devices/lab_pin.sym} 20 30 0 0 {name=l13 sig_type=std_logic lab=DI}
C {devices/lab_pin.sym} 20 0 0 0 {name=l14 sig_type=std_logic lab=VDDH}
T {input unit, W/L 27.5 as the outputs, its mismatch moves full scale only} 70 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=MPCI
W=20
L=0.5
nf=2
mult=1
ad=2.9
as=5.8
pd=20.58
ps=41.16
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 0 {name=l15 sig_type=std_logic lab=DI}
C {devices/lab_pin.sym} -20 200 2 0 {name=l16 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 20 230 0 0 {name=l17 sig_type=std_logic lab=IDAC}
C {devices/lab_pin.sym} 20 200 0 0 {name=l18 sig_type=std_logic lab=VDDH}
T {cascode, W/L 40 at the VPC replica's density} 70 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 0 0 0 {name=MPA[3:0]
W=44
L=1.6
nf=2
mult=1
ad=6.38
as=12.76
pd=44.58
ps=89.16
nrd=0.00659091 nrs=0.00659091
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l19 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 480 0 2 0 {name=l20 sig_type=std_logic lab=IDAC}
C {devices/lab_pin.sym} 520 30 0 0 {name=l21 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 520 0 0 0 {name=l22 sig_type=std_logic lab=VDDH}
T {output units, 70 um2, shared by both phases so their mismatch leaves the phase ratio} 570 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 200 0 0 {name=MPCE[3:0]
W=20
L=0.5
nf=5
mult=1
ad=3.48
as=3.48
pd=25.74
ps=25.74
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 520 170 0 0 {name=l23 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 480 200 2 0 {name=l24 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 520 230 0 0 {name=l25 sig_type=std_logic lab=ELEC}
C {devices/lab_pin.sym} 520 200 0 0 {name=l26 sig_type=std_logic lab=VDDH}
T {steering cascode to ELEC, anodic phase} 570 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 200 0 0 {name=MPCN[3:0]
W=20
L=0.5
nf=5
mult=1
ad=3.48
as=3.48
pd=25.74
ps=25.74
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l27 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 980 200 2 0 {name=l28 sig_type=std_logic lab=GS}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l29 sig_type=std_logic lab=GX}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l30 sig_type=std_logic lab=VDDH}
T {steering cascode to the NMOS diodes, equal to the ELEC side so DA holds} 1070 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 400 0 0 {name=MPX
W=40
L=0.5
nf=4
mult=1
ad=5.8
as=8.7
pd=41.16
ps=61.74
nrd=0.00725 nrs=0.00725
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l31 sig_type=std_logic lab=GX}
C {devices/lab_pin.sym} 980 400 2 0 {name=l32 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l33 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l34 sig_type=std_logic lab=VDDH}
T {level drop, holds GX near the anodic ELEC at full scale, so DA moves under 15 mV between phases} 1070 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 600 0 0 {name=MNCI[3:0]
W=10
L=0.5
nf=2
mult=1
ad=1.45
as=2.9
pd=10.58
ps=21.16
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l35 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 980 600 2 0 {name=l36 sig_type=std_logic lab=VNC}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l37 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {diode cascode, W/L 20 at the VNC replica's density} 1070 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 800 0 0 {name=MND[3:0]
W=17.4
L=2.9
nf=1
mult=1
ad=5.046
as=5.046
pd=35.38
ps=35.38
nrd=0.0166667 nrs=0.0166667
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l39 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 980 800 2 0 {name=l40 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {diode units, W/L 6, 50 um2 for 0.86% sigma at slow_cold, phase ratio sigma near 0.5%} 1070 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 800 0 0 {name=MNK[3:0]
W=17.4
L=2.9
nf=1
mult=1
ad=5.046
as=5.046
pd=35.38
ps=35.38
nrd=0.0166667 nrs=0.0166667
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 520 770 0 0 {name=l43 sig_type=std_logic lab=SK}
C {devices/lab_pin.sym} 480 800 2 0 {name=l44 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 520 830 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 800 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {output units, equal to the diodes} 570 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 600 0 0 {name=MNCE[3:0]
W=10
L=0.5
nf=2
mult=1
ad=1.45
as=2.9
pd=10.58
ps=21.16
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 520 570 0 0 {name=l47 sig_type=std_logic lab=ELEC}
C {devices/lab_pin.sym} 480 600 2 0 {name=l48 sig_type=std_logic lab=GK}
C {devices/lab_pin.sym} 520 630 0 0 {name=l49 sig_type=std_logic lab=SK}
C {devices/lab_pin.sym} 520 600 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {output cascode to ELEC, cathodic phase} 570 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=MNCD[3:0]
W=10
L=0.5
nf=2
mult=1
ad=1.45
as=2.9
pd=10.58
ps=21.16
nrd=0.029 nrs=0.029
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 0 0 {name=l51 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} -20 600 2 0 {name=l52 sig_type=std_logic lab=GD}
C {devices/lab_pin.sym} 20 630 0 0 {name=l53 sig_type=std_logic lab=SK}
C {devices/lab_pin.sym} 20 600 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {dump cascode, keeps SK at its level while the cathodic phase is off} 70 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 0 0 0 {name=MSAN
W=6
L=0.5
nf=1
mult=1
ad=1.74
as=1.74
pd=12.58
ps=12.58
nrd=0.0483333 nrs=0.0483333
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l55 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 1480 0 2 0 {name=l56 sig_type=std_logic lab=ANOD_H}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l57 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {gate switch, GA to VPC within a few ns} 1570 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 200 0 0 {name=MSAP
W=6
L=0.5
nf=1
mult=1
ad=1.74
as=1.74
pd=12.58
ps=12.58
nrd=0.0483333 nrs=0.0483333
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l59 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 1480 200 2 0 {name=l60 sig_type=std_logic lab=ANOD_HB}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l61 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l62 sig_type=std_logic lab=VDDH}
T {gate switch, PMOS half passes VPC on the fast edge} 1570 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 400 0 0 {name=MSAU
W=0.42
L=4
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l63 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 1480 400 2 0 {name=l64 sig_type=std_logic lab=ANOD_H}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l65 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l66 sig_type=std_logic lab=VDDH}
T {off pull, L 4 so the other cascode turns on first} 1570 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 0 0 0 {name=MSSN
W=6
L=0.5
nf=1
mult=1
ad=1.74
as=1.74
pd=12.58
ps=12.58
nrd=0.0483333 nrs=0.0483333
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l67 sig_type=std_logic lab=GS}
C {devices/lab_pin.sym} 1980 0 2 0 {name=l68 sig_type=std_logic lab=ANOD_HB}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l69 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {gate switch, GS to VPC within a few ns} 2070 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 200 0 0 {name=MSSP
W=6
L=0.5
nf=1
mult=1
ad=1.74
as=1.74
pd=12.58
ps=12.58
nrd=0.0483333 nrs=0.0483333
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l71 sig_type=std_logic lab=GS}
C {devices/lab_pin.sym} 1980 200 2 0 {name=l72 sig_type=std_logic lab=ANOD_H}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l73 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l74 sig_type=std_logic lab=VDDH}
T {gate switch, PMOS half passes VPC on the fast edge} 2070 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 400 0 0 {name=MSSU
W=0.42
L=4
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l75 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 1980 400 2 0 {name=l76 sig_type=std_logic lab=ANOD_HB}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l77 sig_type=std_logic lab=GS}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l78 sig_type=std_logic lab=VDDH}
T {off pull, L 4 so the other cascode turns on first} 2070 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 0 0 0 {name=MSKN
W=6
L=0.5
nf=1
mult=1
ad=1.74
as=1.74
pd=12.58
ps=12.58
nrd=0.0483333 nrs=0.0483333
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l79 sig_type=std_logic lab=GK}
C {devices/lab_pin.sym} 2480 0 2 0 {name=l80 sig_type=std_logic lab=CATH_H}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l81 sig_type=std_logic lab=VNC}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {gate switch, GK to VNC within a few ns} 2570 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 200 0 0 {name=MSKP
W=6
L=0.5
nf=1
mult=1
ad=1.74
as=1.74
pd=12.58
ps=12.58
nrd=0.0483333 nrs=0.0483333
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 170 0 0 {name=l83 sig_type=std_logic lab=GK}
C {devices/lab_pin.sym} 2480 200 2 0 {name=l84 sig_type=std_logic lab=CATH_HB}
C {devices/lab_pin.sym} 2520 230 0 0 {name=l85 sig_type=std_logic lab=VNC}
C {devices/lab_pin.sym} 2520 200 0 0 {name=l86 sig_type=std_logic lab=VDDH}
T {gate switch, PMOS half} 2570 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 400 0 0 {name=MSKD
W=0.42
L=4
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 370 0 0 {name=l87 sig_type=std_logic lab=GK}
C {devices/lab_pin.sym} 2480 400 2 0 {name=l88 sig_type=std_logic lab=CATH_HB}
C {devices/lab_pin.sym} 2520 430 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 400 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {off pull, L 4 so the other cascode turns on first} 2570 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 0 0 0 {name=MSDN
W=6
L=0.5
nf=1
mult=1
ad=1.74
as=1.74
pd=12.58
ps=12.58
nrd=0.0483333 nrs=0.0483333
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l91 sig_type=std_logic lab=GD}
C {devices/lab_pin.sym} 2980 0 2 0 {name=l92 sig_type=std_logic lab=CATH_HB}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l93 sig_type=std_logic lab=VNC}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {gate switch, GD to VNC within a few ns} 3070 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 200 0 0 {name=MSDP
W=6
L=0.5
nf=1
mult=1
ad=1.74
as=1.74
pd=12.58
ps=12.58
nrd=0.0483333 nrs=0.0483333
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 170 0 0 {name=l95 sig_type=std_logic lab=GD}
C {devices/lab_pin.sym} 2980 200 2 0 {name=l96 sig_type=std_logic lab=CATH_H}
C {devices/lab_pin.sym} 3020 230 0 0 {name=l97 sig_type=std_logic lab=VNC}
C {devices/lab_pin.sym} 3020 200 0 0 {name=l98 sig_type=std_logic lab=VDDH}
T {gate switch, PMOS half} 3070 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 400 0 0 {name=MSDD
W=0.42
L=4
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.690476 nrs=0.690476
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 370 0 0 {name=l99 sig_type=std_logic lab=GD}
C {devices/lab_pin.sym} 2980 400 2 0 {name=l100 sig_type=std_logic lab=CATH_H}
C {devices/lab_pin.sym} 3020 430 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3020 400 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {off pull, L 4 so the other cascode turns on first} 3070 440 0 0 0.2 0.2 {}
