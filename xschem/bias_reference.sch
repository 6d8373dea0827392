v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VDDH}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=IREF}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=IARR}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=PC}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=VCD}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=VPC}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=VNC}
T {reference input, 8 stacks} 0 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MKIN[7:0]
W=32
L=2
nf=1
mult=1
ad=9.28
as=9.28
pd=64.58
ps=64.58
nrd=0.009062 nrs=0.009062
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 270 0 0 {name=l1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -20 300 2 0 {name=l2 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 330 0 0 {name=l3 sig_type=std_logic lab=tap_in}
C {devices/lab_pin.sym} 20 300 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {self-cascode at IREF, W/L 16 holds the unit near saturation, 64 um2 for matching} 60 315 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MRIN[7:0]
W=4
L=8
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 470 0 0 {name=l5 sig_type=std_logic lab=tap_in}
C {devices/lab_pin.sym} -20 500 2 0 {name=l6 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 530 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 500 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {reference unit, 3.125 uA, 32 um2 for the IARR copy} 60 515 0 0 0.15 0.15 {}
T {IARR sink for the array, 8 stacks} 500 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MKARR[7:0]
W=32
L=2
nf=1
mult=1
ad=9.28
as=9.28
pd=64.58
ps=64.58
nrd=0.009062 nrs=0.009062
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 270 0 0 {name=l9 sig_type=std_logic lab=IARR}
C {devices/lab_pin.sym} 480 300 2 0 {name=l10 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 520 330 0 0 {name=l11 sig_type=std_logic lab=tap_arr}
C {devices/lab_pin.sym} 520 300 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {self-cascode at IREF, W/L 16 holds the unit near saturation, 64 um2 for matching} 560 315 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 500 0 0 {name=MRARR[7:0]
W=4
L=8
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 470 0 0 {name=l13 sig_type=std_logic lab=tap_arr}
C {devices/lab_pin.sym} 480 500 2 0 {name=l14 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 520 530 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 500 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {reference unit, 3.125 uA, 32 um2 for the IARR copy} 560 515 0 0 0.15 0.15 {}
T {array cascode gate} 1000 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MKPC
W=32
L=2
nf=1
mult=1
ad=9.28
as=9.28
pd=64.58
ps=64.58
nrd=0.009062 nrs=0.009062
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l17 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 980 300 2 0 {name=l18 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l19 sig_type=std_logic lab=tap_pc}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {self-cascode at IREF, W/L 16 holds the unit near saturation, 64 um2 for matching} 1060 315 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=MRPC
W=4
L=8
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l21 sig_type=std_logic lab=tap_pc}
C {devices/lab_pin.sym} 980 500 2 0 {name=l22 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {reference unit, 3.125 uA, 32 um2 for the IARR copy} 1060 515 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPC
W=1
L=1.2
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
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 0 2 0 {name=l26 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l27 sig_type=std_logic lab=PC}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {W/L 0.8 diode, puts the array units 0.12 V past vdsat} 1060 15 0 0 0.15 0.15 {}
T {VPC replica} 1500 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MKVPC
W=32
L=2
nf=1
mult=1
ad=9.28
as=9.28
pd=64.58
ps=64.58
nrd=0.009062 nrs=0.009062
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l29 sig_type=std_logic lab=shield_vpc}
C {devices/lab_pin.sym} 1480 300 2 0 {name=l30 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l31 sig_type=std_logic lab=tap_vpc}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {self-cascode at IREF, W/L 16 holds the unit near saturation, 64 um2 for matching} 1560 315 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=MRVPC
W=4
L=8
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l33 sig_type=std_logic lab=tap_vpc}
C {devices/lab_pin.sym} 1480 500 2 0 {name=l34 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 500 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {reference unit, 3.125 uA, 32 um2 for the IARR copy} 1560 515 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 100 0 0 {name=MSVPC
W=2
L=0.5
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l37 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 1480 100 2 0 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l39 sig_type=std_logic lab=shield_vpc}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {shield, keeps VDDH off the core devices} 1560 115 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -200 0 0 {name=MPVC
W=2.58
L=0.5
nf=1
mult=1
ad=0.7482
as=0.7482
pd=5.74
ps=5.74
nrd=0.1124 nrs=0.1124
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -230 0 0 {name=l41 sig_type=std_logic lab=drop_vpc}
C {devices/lab_pin.sym} 1480 -200 2 0 {name=l42 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 1520 -170 0 0 {name=l43 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 1520 -200 0 0 {name=l44 sig_type=std_logic lab=VDDH}
T {replica of the driver cascode, W/L 5.16 at 3.125 uA} 1560 -185 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -400 0 0 {name=MPVB
W=2.3
L=2.8
nf=1
mult=1
ad=0.667
as=0.667
pd=5.18
ps=5.18
nrd=0.1261 nrs=0.1261
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -430 0 0 {name=l45 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 1480 -400 2 0 {name=l46 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 1520 -370 0 0 {name=l47 sig_type=std_logic lab=drop_vpc}
C {devices/lab_pin.sym} 1520 -400 0 0 {name=l48 sig_type=std_logic lab=VDDH}
T {W/L 0.82, drops the driver unit vdsat plus 0.1 V} 1560 -385 0 0 0.15 0.15 {}
T {VDDH mirror for the VNC and VCD replicas} 2000 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MKMIR
W=32
L=2
nf=1
mult=1
ad=9.28
as=9.28
pd=64.58
ps=64.58
nrd=0.009062 nrs=0.009062
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l49 sig_type=std_logic lab=shield_mirror}
C {devices/lab_pin.sym} 1980 300 2 0 {name=l50 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l51 sig_type=std_logic lab=tap_mir}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {self-cascode at IREF, W/L 16 holds the unit near saturation, 64 um2 for matching} 2060 315 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 500 0 0 {name=MRMIR
W=4
L=8
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 470 0 0 {name=l53 sig_type=std_logic lab=tap_mir}
C {devices/lab_pin.sym} 1980 500 2 0 {name=l54 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2020 530 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 500 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {reference unit, 3.125 uA, 32 um2 for the IARR copy} 2060 515 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 100 0 0 {name=MSMIR
W=2
L=0.5
nf=1
mult=1
ad=0.58
as=0.58
pd=4.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 70 0 0 {name=l57 sig_type=std_logic lab=gate_mirror}
C {devices/lab_pin.sym} 1980 100 2 0 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 130 0 0 {name=l59 sig_type=std_logic lab=shield_mirror}
C {devices/lab_pin.sym} 2020 100 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {shield, keeps VDDH off the core devices} 2060 115 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -400 0 0 {name=MPMIR
W=4
L=4
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -430 0 0 {name=l61 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 1980 -400 2 0 {name=l62 sig_type=std_logic lab=gate_mirror}
C {devices/lab_pin.sym} 2020 -370 0 0 {name=l63 sig_type=std_logic lab=gate_mirror}
C {devices/lab_pin.sym} 2020 -400 0 0 {name=l64 sig_type=std_logic lab=VDDH}
T {1:1 mirror, L 4 for output resistance} 2060 -385 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 -400 0 0 {name=MPNC
W=4
L=4
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -430 0 0 {name=l65 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 2480 -400 2 0 {name=l66 sig_type=std_logic lab=gate_mirror}
C {devices/lab_pin.sym} 2520 -370 0 0 {name=l67 sig_type=std_logic lab=VNC}
C {devices/lab_pin.sym} 2520 -400 0 0 {name=l68 sig_type=std_logic lab=VDDH}
T {1:1 mirror, L 4 for output resistance} 2560 -385 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 -400 0 0 {name=MPCD
W=4
L=4
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 -430 0 0 {name=l69 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 2980 -400 2 0 {name=l70 sig_type=std_logic lab=gate_mirror}
C {devices/lab_pin.sym} 3020 -370 0 0 {name=l71 sig_type=std_logic lab=VCD}
C {devices/lab_pin.sym} 3020 -400 0 0 {name=l72 sig_type=std_logic lab=VDDH}
T {1:1 mirror, L 4 for output resistance} 3060 -385 0 0 0.15 0.15 {}
T {VNC replica} 3000 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 -100 0 0 {name=MNNC
W=1.29
L=0.5
nf=1
mult=1
ad=0.3741
as=0.3741
pd=3.16
ps=3.16
nrd=0.2248 nrs=0.2248
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 -130 0 0 {name=l73 sig_type=std_logic lab=VNC}
C {devices/lab_pin.sym} 2980 -100 2 0 {name=l74 sig_type=std_logic lab=VNC}
C {devices/lab_pin.sym} 3020 -70 0 0 {name=l75 sig_type=std_logic lab=drop_vnc}
C {devices/lab_pin.sym} 3020 -100 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {replica of the driver cascode, W/L 2.58 at 3.125 uA} 3060 -85 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 100 0 0 {name=MNNB
W=1
L=3.6
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 70 0 0 {name=l77 sig_type=std_logic lab=drop_vnc}
C {devices/lab_pin.sym} 2980 100 2 0 {name=l78 sig_type=std_logic lab=VNC}
C {devices/lab_pin.sym} 3020 130 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3020 100 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {W/L 0.28, drops the driver unit vdsat plus 0.11 V} 3060 115 0 0 0.15 0.15 {}
T {VCD replica} 3500 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3500 -100 0 0 {name=MNCD
W=3.23
L=0.5
nf=1
mult=1
ad=0.9367
as=0.9367
pd=7.04
ps=7.04
nrd=0.08978 nrs=0.08978
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 -130 0 0 {name=l81 sig_type=std_logic lab=VCD}
C {devices/lab_pin.sym} 3480 -100 2 0 {name=l82 sig_type=std_logic lab=VCD}
C {devices/lab_pin.sym} 3520 -70 0 0 {name=l83 sig_type=std_logic lab=drop_vcd}
C {devices/lab_pin.sym} 3520 -100 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {replica of the channel cascode, W/L 6.5 at 3.125 uA} 3560 -85 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 100 0 0 {name=MNDB
W=0.5
L=7.5
nf=1
mult=1
ad=0.145
as=0.145
pd=1.58
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 70 0 0 {name=l85 sig_type=std_logic lab=drop_vcd}
C {devices/lab_pin.sym} 3480 100 2 0 {name=l86 sig_type=std_logic lab=VCD}
C {devices/lab_pin.sym} 3520 130 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3520 100 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {triode, W/L 0.067 puts SUM at 0.39 V at slow_cold, unit CLM under 2%} 3560 115 0 0 0.15 0.15 {}
