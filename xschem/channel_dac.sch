v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 560 0 0 {name=p15 lab=VSSA}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=VB0}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=VB1}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=VB2}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=VB3}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=VB4}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=VCD}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=B0}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=B1}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=B2}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=B3}
C {devices/ipin.sym} -400 480 0 0 {name=p13 lab=B4}
C {devices/iopin.sym} -400 520 0 0 {name=p14 lab=IDAC}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -300 0 0 {name=MC
W=25
L=0.5
nf=5
mult=1
ad=4.35
as=4.35
pd=31.74
ps=31.74
nrd=0.0116 nrs=0.0116
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l15 sig_type=std_logic lab=IDAC}
C {devices/lab_pin.sym} -20 -300 2 0 {name=l16 sig_type=std_logic lab=VCD}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l17 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {cascode, W/L 50 keeps Vgs near 0.9 V below VCD} 70 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MCS
W=2.7
L=5.9
nf=1
mult=1
ad=0.783
as=0.783
pd=5.98
ps=5.98
nrd=0.1074 nrs=0.1074
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l139 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 580 -300 2 0 {name=l140 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l141 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l142 sig_type=std_logic lab=VSS}
T {summing node capacitor, 16 um2 of gate keeps SUM under 1.6 V as the idle units turn on} 670 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MU0
W=6
L=4
nf=1
mult=1
ad=1.74
as=1.74
pd=12.58
ps=12.58
nrd=0.0483 nrs=0.0483
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l19 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} -20 0 2 0 {name=l20 sig_type=std_logic lab=G0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l21 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 20 0 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {unit, W/L 1.5 puts VB4 near 0.8 V, 24 um2 for matching} 70 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MTN0
W=1
L=0.15
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 0 {name=l23 sig_type=std_logic lab=VB0}
C {devices/lab_pin.sym} -20 200 2 0 {name=l24 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 sig_type=std_logic lab=G0}
C {devices/lab_pin.sym} 20 200 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {gate switch, charges the 0.2 pF unit gate in a few ns} 70 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MTP0
W=1
L=0.15
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 0 {name=l27 sig_type=std_logic lab=G0}
C {devices/lab_pin.sym} -20 400 2 0 {name=l28 sig_type=std_logic lab=BN0}
C {devices/lab_pin.sym} 20 430 0 0 {name=l29 sig_type=std_logic lab=VB0}
C {devices/lab_pin.sym} 20 400 0 0 {name=l30 sig_type=std_logic lab=VDD}
T {gate switch, PMOS half for the upper VB lines} 70 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MPD0
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 0 0 {name=l31 sig_type=std_logic lab=G0}
C {devices/lab_pin.sym} -20 600 2 0 {name=l32 sig_type=std_logic lab=BN0}
C {devices/lab_pin.sym} 20 630 0 0 {name=l33 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 20 600 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {pull-down to the quiet return, holds the unit off, minimum size} 70 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MIP0
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 800 2 0 {name=l36 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 20 830 0 0 {name=l37 sig_type=std_logic lab=BN0}
C {devices/lab_pin.sym} 20 800 0 0 {name=l38 sig_type=std_logic lab=VDD}
T {inverter, drives two minimum gates} 70 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MIN0
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 970 0 0 {name=l39 sig_type=std_logic lab=BN0}
C {devices/lab_pin.sym} -20 1000 2 0 {name=l40 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {inverter, minimum size} 70 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MU1
W=6
L=4
nf=1
mult=1
ad=1.74
as=1.74
pd=12.58
ps=12.58
nrd=0.0483 nrs=0.0483
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l43 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} 580 0 2 0 {name=l44 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 620 30 0 0 {name=l45 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 620 0 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {unit, W/L 1.5 puts VB4 near 0.8 V, 24 um2 for matching} 670 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MTN1
W=1
L=0.15
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 170 0 0 {name=l47 sig_type=std_logic lab=VB1}
C {devices/lab_pin.sym} 580 200 2 0 {name=l48 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 620 230 0 0 {name=l49 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 620 200 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {gate switch, charges the 0.2 pF unit gate in a few ns} 670 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MTP1
W=1
L=0.15
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 370 0 0 {name=l51 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 580 400 2 0 {name=l52 sig_type=std_logic lab=BN1}
C {devices/lab_pin.sym} 620 430 0 0 {name=l53 sig_type=std_logic lab=VB1}
C {devices/lab_pin.sym} 620 400 0 0 {name=l54 sig_type=std_logic lab=VDD}
T {gate switch, PMOS half for the upper VB lines} 670 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MPD1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 570 0 0 {name=l55 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 580 600 2 0 {name=l56 sig_type=std_logic lab=BN1}
C {devices/lab_pin.sym} 620 630 0 0 {name=l57 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 620 600 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {pull-down to the quiet return, holds the unit off, minimum size} 670 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MIP1
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 770 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 800 2 0 {name=l60 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 620 830 0 0 {name=l61 sig_type=std_logic lab=BN1}
C {devices/lab_pin.sym} 620 800 0 0 {name=l62 sig_type=std_logic lab=VDD}
T {inverter, drives two minimum gates} 670 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MIN1
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 970 0 0 {name=l63 sig_type=std_logic lab=BN1}
C {devices/lab_pin.sym} 580 1000 2 0 {name=l64 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {inverter, minimum size} 670 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MU2
W=6
L=4
nf=1
mult=1
ad=1.74
as=1.74
pd=12.58
ps=12.58
nrd=0.0483 nrs=0.0483
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l67 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} 1180 0 2 0 {name=l68 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l69 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {unit, W/L 1.5 puts VB4 near 0.8 V, 24 um2 for matching} 1270 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MTN2
W=1
L=0.15
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l71 sig_type=std_logic lab=VB2}
C {devices/lab_pin.sym} 1180 200 2 0 {name=l72 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l73 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {gate switch, charges the 0.2 pF unit gate in a few ns} 1270 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MTP2
W=1
L=0.15
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l75 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 1180 400 2 0 {name=l76 sig_type=std_logic lab=BN2}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l77 sig_type=std_logic lab=VB2}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l78 sig_type=std_logic lab=VDD}
T {gate switch, PMOS half for the upper VB lines} 1270 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MPD2
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l79 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 1180 600 2 0 {name=l80 sig_type=std_logic lab=BN2}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l81 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {pull-down to the quiet return, holds the unit off, minimum size} 1270 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MIP2
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 800 2 0 {name=l84 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l85 sig_type=std_logic lab=BN2}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l86 sig_type=std_logic lab=VDD}
T {inverter, drives two minimum gates} 1270 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MIN2
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l87 sig_type=std_logic lab=BN2}
C {devices/lab_pin.sym} 1180 1000 2 0 {name=l88 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {inverter, minimum size} 1270 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MU3
W=6
L=4
nf=1
mult=1
ad=1.74
as=1.74
pd=12.58
ps=12.58
nrd=0.0483 nrs=0.0483
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l91 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} 1780 0 2 0 {name=l92 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l93 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {unit, W/L 1.5 puts VB4 near 0.8 V, 24 um2 for matching} 1870 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MTN3
W=1
L=0.15
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l95 sig_type=std_logic lab=VB3}
C {devices/lab_pin.sym} 1780 200 2 0 {name=l96 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l97 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {gate switch, charges the 0.2 pF unit gate in a few ns} 1870 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MTP3
W=1
L=0.15
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l99 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 1780 400 2 0 {name=l100 sig_type=std_logic lab=BN3}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l101 sig_type=std_logic lab=VB3}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l102 sig_type=std_logic lab=VDD}
T {gate switch, PMOS half for the upper VB lines} 1870 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MPD3
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l103 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 1780 600 2 0 {name=l104 sig_type=std_logic lab=BN3}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l105 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {pull-down to the quiet return, holds the unit off, minimum size} 1870 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=MIP3
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 770 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 800 2 0 {name=l108 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 1820 830 0 0 {name=l109 sig_type=std_logic lab=BN3}
C {devices/lab_pin.sym} 1820 800 0 0 {name=l110 sig_type=std_logic lab=VDD}
T {inverter, drives two minimum gates} 1870 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=MIN3
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 970 0 0 {name=l111 sig_type=std_logic lab=BN3}
C {devices/lab_pin.sym} 1780 1000 2 0 {name=l112 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 1820 1030 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 1000 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {inverter, minimum size} 1870 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MU4
W=6
L=4
nf=1
mult=1
ad=1.74
as=1.74
pd=12.58
ps=12.58
nrd=0.0483 nrs=0.0483
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l115 sig_type=std_logic lab=SUM}
C {devices/lab_pin.sym} 2380 0 2 0 {name=l116 sig_type=std_logic lab=G4}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l117 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {unit, W/L 1.5 puts VB4 near 0.8 V, 24 um2 for matching} 2470 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=MTN4
W=1
L=0.15
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 170 0 0 {name=l119 sig_type=std_logic lab=VB4}
C {devices/lab_pin.sym} 2380 200 2 0 {name=l120 sig_type=std_logic lab=B4}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l121 sig_type=std_logic lab=G4}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {gate switch, charges the 0.2 pF unit gate in a few ns} 2470 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 400 0 0 {name=MTP4
W=1
L=0.15
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 370 0 0 {name=l123 sig_type=std_logic lab=G4}
C {devices/lab_pin.sym} 2380 400 2 0 {name=l124 sig_type=std_logic lab=BN4}
C {devices/lab_pin.sym} 2420 430 0 0 {name=l125 sig_type=std_logic lab=VB4}
C {devices/lab_pin.sym} 2420 400 0 0 {name=l126 sig_type=std_logic lab=VDD}
T {gate switch, PMOS half for the upper VB lines} 2470 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=MPD4
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l127 sig_type=std_logic lab=G4}
C {devices/lab_pin.sym} 2380 600 2 0 {name=l128 sig_type=std_logic lab=BN4}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l129 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {pull-down to the quiet return, holds the unit off, minimum size} 2470 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 800 0 0 {name=MIP4
W=0.84
L=0.15
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 770 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2380 800 2 0 {name=l132 sig_type=std_logic lab=B4}
C {devices/lab_pin.sym} 2420 830 0 0 {name=l133 sig_type=std_logic lab=BN4}
C {devices/lab_pin.sym} 2420 800 0 0 {name=l134 sig_type=std_logic lab=VDD}
T {inverter, drives two minimum gates} 2470 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1000 0 0 {name=MIN4
W=0.42
L=0.15
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 970 0 0 {name=l135 sig_type=std_logic lab=BN4}
C {devices/lab_pin.sym} 2380 1000 2 0 {name=l136 sig_type=std_logic lab=B4}
C {devices/lab_pin.sym} 2420 1030 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 1000 0 0 {name=l138 sig_type=std_logic lab=VSS}
T {inverter, minimum size} 2470 1040 0 0 0.2 0.2 {}
