v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input diode, 32 units for the 25 uA of IARR} -40 -120 0 0 0.2 0.2 {}
T {bit 4, 16 units} 360 -120 0 0 0.2 0.2 {}
T {bit 3, 8 units} 760 -120 0 0 0.2 0.2 {}
T {bit 2, 4 units} 1160 -120 0 0 0.2 0.2 {}
T {bit 1, 2 units} 1560 -120 0 0 0.2 0.2 {}
T {bit 0, 1 unit} 1960 -120 0 0 0.2 0.2 {}
T {array dummies, the ring of 36 and one in the core, each as the unit} 2360 -120 0 0 0.2 0.2 {}
T {units, 32 um2 at W/L 2 for matching and moderate inversion} -40 60 0 0 0.15 0.15 {}
T {cascodes at PC, W/L 8 for under 0.1 V of saturation} -40 360 0 0 0.15 0.15 {}
T {bias diodes, each the channel unit for the same VBk, sources on the quiet return} -40 540 0 0 0.2 0.2 {}
T {as the channel unit, 24 um2 for matching} -40 760 0 0 0.15 0.15 {}
T {diode dummies at the row ends, as the unit} 1960 760 0 0 0.15 0.15 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=VSSA}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=IARR}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=PC}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=VB0}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=VB1}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=VB2}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=VB3}
C {devices/opin.sym} -400 360 0 0 {name=p10 lab=VB4}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MUIN[31:0]
W=8
L=4
nf=1
mult=1
ad=2.32
as=2.32
pd=16.58
ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 2 0 {name=l2 sig_type=std_logic lab=IARR}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=tap_in}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MCIN[31:0]
W=4
L=0.5
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 270 0 0 {name=l5 sig_type=std_logic lab=tap_in}
C {devices/lab_pin.sym} -20 300 2 0 {name=l6 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 20 330 0 0 {name=l7 sig_type=std_logic lab=IARR}
C {devices/lab_pin.sym} 20 300 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MU4[15:0]
W=8
L=4
nf=1
mult=1
ad=2.32
as=2.32
pd=16.58
ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 0 2 0 {name=l10 sig_type=std_logic lab=IARR}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=tap_4}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MC4[15:0]
W=4
L=0.5
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 270 0 0 {name=l13 sig_type=std_logic lab=tap_4}
C {devices/lab_pin.sym} 380 300 2 0 {name=l14 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 420 330 0 0 {name=l15 sig_type=std_logic lab=VB4}
C {devices/lab_pin.sym} 420 300 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MU3[7:0]
W=8
L=4
nf=1
mult=1
ad=2.32
as=2.32
pd=16.58
ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 0 2 0 {name=l18 sig_type=std_logic lab=IARR}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=tap_3}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MC3[7:0]
W=4
L=0.5
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 270 0 0 {name=l21 sig_type=std_logic lab=tap_3}
C {devices/lab_pin.sym} 780 300 2 0 {name=l22 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 820 330 0 0 {name=l23 sig_type=std_logic lab=VB3}
C {devices/lab_pin.sym} 820 300 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MU2[3:0]
W=8
L=4
nf=1
mult=1
ad=2.32
as=2.32
pd=16.58
ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 0 2 0 {name=l26 sig_type=std_logic lab=IARR}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l27 sig_type=std_logic lab=tap_2}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MC2[3:0]
W=4
L=0.5
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l29 sig_type=std_logic lab=tap_2}
C {devices/lab_pin.sym} 1180 300 2 0 {name=l30 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l31 sig_type=std_logic lab=VB2}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MU1[1:0]
W=8
L=4
nf=1
mult=1
ad=2.32
as=2.32
pd=16.58
ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 0 2 0 {name=l34 sig_type=std_logic lab=IARR}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l35 sig_type=std_logic lab=tap_1}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MC1[1:0]
W=4
L=0.5
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l37 sig_type=std_logic lab=tap_1}
C {devices/lab_pin.sym} 1580 300 2 0 {name=l38 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l39 sig_type=std_logic lab=VB1}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MU0
W=8
L=4
nf=1
mult=1
ad=2.32
as=2.32
pd=16.58
ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 0 2 0 {name=l42 sig_type=std_logic lab=IARR}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l43 sig_type=std_logic lab=tap_0}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MC0
W=4
L=0.5
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l45 sig_type=std_logic lab=tap_0}
C {devices/lab_pin.sym} 1980 300 2 0 {name=l46 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l47 sig_type=std_logic lab=VB0}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MDP[36:0]
W=8
L=4
nf=1
mult=1
ad=2.32
as=2.32
pd=16.58
ps=16.58
nrd=0.03625 nrs=0.03625
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2380 0 2 0 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MN0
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
C {devices/lab_pin.sym} 20 670 0 0 {name=l53 sig_type=std_logic lab=VB0}
C {devices/lab_pin.sym} -20 700 2 0 {name=l54 sig_type=std_logic lab=VB0}
C {devices/lab_pin.sym} 20 730 0 0 {name=l55 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 20 700 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=MN1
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
C {devices/lab_pin.sym} 420 670 0 0 {name=l57 sig_type=std_logic lab=VB1}
C {devices/lab_pin.sym} 380 700 2 0 {name=l58 sig_type=std_logic lab=VB1}
C {devices/lab_pin.sym} 420 730 0 0 {name=l59 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 420 700 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=MN2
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
C {devices/lab_pin.sym} 820 670 0 0 {name=l61 sig_type=std_logic lab=VB2}
C {devices/lab_pin.sym} 780 700 2 0 {name=l62 sig_type=std_logic lab=VB2}
C {devices/lab_pin.sym} 820 730 0 0 {name=l63 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 820 700 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=MN3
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
C {devices/lab_pin.sym} 1220 670 0 0 {name=l65 sig_type=std_logic lab=VB3}
C {devices/lab_pin.sym} 1180 700 2 0 {name=l66 sig_type=std_logic lab=VB3}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l67 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 700 0 0 {name=MN4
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
C {devices/lab_pin.sym} 1620 670 0 0 {name=l69 sig_type=std_logic lab=VB4}
C {devices/lab_pin.sym} 1580 700 2 0 {name=l70 sig_type=std_logic lab=VB4}
C {devices/lab_pin.sym} 1620 730 0 0 {name=l71 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 1620 700 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 700 0 0 {name=MDN[1:0]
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
C {devices/lab_pin.sym} 2020 670 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 700 2 0 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 730 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 700 0 0 {name=l76 sig_type=std_logic lab=VSS}
