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
W=106
L=3.8
nf=4
mult=1
ad=15.37
as=23.055
pd=107.16
ps=160.74
nrd=0.0027 nrs=0.0027
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l11 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} -20 0 2 0 {name=l12 sig_type=std_logic lab=IDAC}
C {devices/lab_pin.sym} 20 30 0 0 {name=l13 sig_type=std_logic lab=DI}
C {devices/lab_pin.sym} 20 0 0 0 {name=l14 sig_type=std_logic lab=VDDH}
T {mirror unit, 403 um2, phase ratio sigma 0.83% over 30 samples at slow_cold} 70 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=MPCI
W=40
L=0.5
nf=4
mult=1
ad=5.8
as=8.7
pd=41.16
ps=61.74
nrd=0.0072 nrs=0.0072
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 0 {name=l15 sig_type=std_logic lab=DI}
C {devices/lab_pin.sym} -20 200 2 0 {name=l16 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 20 230 0 0 {name=l17 sig_type=std_logic lab=IDAC}
C {devices/lab_pin.sym} 20 200 0 0 {name=l18 sig_type=std_logic lab=VDDH}
T {cascode unit, W/L 80 for 0.11 V vdsat} 70 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 0 0 0 {name=MPA0
W=106
L=3.8
nf=4
mult=1
ad=15.37
as=23.055
pd=107.16
ps=160.74
nrd=0.0027 nrs=0.0027
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l19 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 480 0 2 0 {name=l20 sig_type=std_logic lab=IDAC}
C {devices/lab_pin.sym} 520 30 0 0 {name=l21 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 520 0 0 0 {name=l22 sig_type=std_logic lab=VDDH}
T {mirror unit, 403 um2, phase ratio sigma 0.83% over 30 samples at slow_cold} 570 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 200 0 0 {name=MPCA0
W=40
L=0.5
nf=4
mult=1
ad=5.8
as=8.7
pd=41.16
ps=61.74
nrd=0.0072 nrs=0.0072
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 520 170 0 0 {name=l23 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 480 200 2 0 {name=l24 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 520 230 0 0 {name=l25 sig_type=std_logic lab=ELEC}
C {devices/lab_pin.sym} 520 200 0 0 {name=l26 sig_type=std_logic lab=VDDH}
T {cascode unit, W/L 80 for 0.11 V vdsat} 570 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=MPA1
W=106
L=3.8
nf=4
mult=1
ad=15.37
as=23.055
pd=107.16
ps=160.74
nrd=0.0027 nrs=0.0027
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l27 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 980 0 2 0 {name=l28 sig_type=std_logic lab=IDAC}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l29 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l30 sig_type=std_logic lab=VDDH}
T {mirror unit, 403 um2, phase ratio sigma 0.83% over 30 samples at slow_cold} 1070 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 200 0 0 {name=MPCA1
W=40
L=0.5
nf=4
mult=1
ad=5.8
as=8.7
pd=41.16
ps=61.74
nrd=0.0072 nrs=0.0072
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l31 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 980 200 2 0 {name=l32 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l33 sig_type=std_logic lab=ELEC}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l34 sig_type=std_logic lab=VDDH}
T {cascode unit, W/L 80 for 0.11 V vdsat} 1070 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 0 0 0 {name=MPA2
W=106
L=3.8
nf=4
mult=1
ad=15.37
as=23.055
pd=107.16
ps=160.74
nrd=0.0027 nrs=0.0027
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l35 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 1480 0 2 0 {name=l36 sig_type=std_logic lab=IDAC}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l37 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l38 sig_type=std_logic lab=VDDH}
T {mirror unit, 403 um2, phase ratio sigma 0.83% over 30 samples at slow_cold} 1570 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 200 0 0 {name=MPCA2
W=40
L=0.5
nf=4
mult=1
ad=5.8
as=8.7
pd=41.16
ps=61.74
nrd=0.0072 nrs=0.0072
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l39 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 1480 200 2 0 {name=l40 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l41 sig_type=std_logic lab=ELEC}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l42 sig_type=std_logic lab=VDDH}
T {cascode unit, W/L 80 for 0.11 V vdsat} 1570 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 0 0 0 {name=MPA3
W=106
L=3.8
nf=4
mult=1
ad=15.37
as=23.055
pd=107.16
ps=160.74
nrd=0.0027 nrs=0.0027
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l43 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 1980 0 2 0 {name=l44 sig_type=std_logic lab=IDAC}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l45 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l46 sig_type=std_logic lab=VDDH}
T {mirror unit, 403 um2, phase ratio sigma 0.83% over 30 samples at slow_cold} 2070 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 200 0 0 {name=MPCA3
W=40
L=0.5
nf=4
mult=1
ad=5.8
as=8.7
pd=41.16
ps=61.74
nrd=0.0072 nrs=0.0072
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l47 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 1980 200 2 0 {name=l48 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l49 sig_type=std_logic lab=ELEC}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l50 sig_type=std_logic lab=VDDH}
T {cascode unit, W/L 80 for 0.11 V vdsat} 2070 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 0 0 0 {name=MPK
W=106
L=3.8
nf=4
mult=1
ad=15.37
as=23.055
pd=107.16
ps=160.74
nrd=0.0027 nrs=0.0027
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l51 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 2480 0 2 0 {name=l52 sig_type=std_logic lab=IDAC}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l53 sig_type=std_logic lab=DK}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l54 sig_type=std_logic lab=VDDH}
T {mirror unit, 403 um2, phase ratio sigma 0.83% over 30 samples at slow_cold} 2570 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 200 0 0 {name=MPCK
W=40
L=0.5
nf=4
mult=1
ad=5.8
as=8.7
pd=41.16
ps=61.74
nrd=0.0072 nrs=0.0072
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 170 0 0 {name=l55 sig_type=std_logic lab=DK}
C {devices/lab_pin.sym} 2480 200 2 0 {name=l56 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 2520 230 0 0 {name=l57 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 2520 200 0 0 {name=l58 sig_type=std_logic lab=VDDH}
T {cascode unit, W/L 80 for 0.11 V vdsat} 2570 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=MNCI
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 0 0 {name=l59 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} -20 600 2 0 {name=l60 sig_type=std_logic lab=VNC}
C {devices/lab_pin.sym} 20 630 0 0 {name=l61 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 20 600 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {cascode unit, W/L 40 for 0.08 V vdsat} 70 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 800 0 0 {name=MNI
W=56
L=6
nf=4
mult=1
ad=8.12
as=12.18
pd=57.16
ps=85.74
nrd=0.0052 nrs=0.0052
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 0 0 {name=l63 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} -20 800 2 0 {name=l64 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 20 830 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 800 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {mirror unit, 336 um2, phase ratio sigma 0.83% over 30 samples at slow_cold} 70 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 600 0 0 {name=MNCK0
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 520 570 0 0 {name=l67 sig_type=std_logic lab=ELEC}
C {devices/lab_pin.sym} 480 600 2 0 {name=l68 sig_type=std_logic lab=GK}
C {devices/lab_pin.sym} 520 630 0 0 {name=l69 sig_type=std_logic lab=SK}
C {devices/lab_pin.sym} 520 600 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {cascode unit, W/L 40 for 0.08 V vdsat} 570 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 800 0 0 {name=MNK0
W=56
L=6
nf=4
mult=1
ad=8.12
as=12.18
pd=57.16
ps=85.74
nrd=0.0052 nrs=0.0052
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 520 770 0 0 {name=l71 sig_type=std_logic lab=SK}
C {devices/lab_pin.sym} 480 800 2 0 {name=l72 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 520 830 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 800 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {mirror unit, 336 um2, phase ratio sigma 0.83% over 30 samples at slow_cold} 570 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 600 0 0 {name=MNCK1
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l75 sig_type=std_logic lab=ELEC}
C {devices/lab_pin.sym} 980 600 2 0 {name=l76 sig_type=std_logic lab=GK}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l77 sig_type=std_logic lab=SK}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {cascode unit, W/L 40 for 0.08 V vdsat} 1070 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 800 0 0 {name=MNK1
W=56
L=6
nf=4
mult=1
ad=8.12
as=12.18
pd=57.16
ps=85.74
nrd=0.0052 nrs=0.0052
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l79 sig_type=std_logic lab=SK}
C {devices/lab_pin.sym} 980 800 2 0 {name=l80 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {mirror unit, 336 um2, phase ratio sigma 0.83% over 30 samples at slow_cold} 1070 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 600 0 0 {name=MNCK2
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l83 sig_type=std_logic lab=ELEC}
C {devices/lab_pin.sym} 1480 600 2 0 {name=l84 sig_type=std_logic lab=GK}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l85 sig_type=std_logic lab=SK}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {cascode unit, W/L 40 for 0.08 V vdsat} 1570 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 800 0 0 {name=MNK2
W=56
L=6
nf=4
mult=1
ad=8.12
as=12.18
pd=57.16
ps=85.74
nrd=0.0052 nrs=0.0052
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 770 0 0 {name=l87 sig_type=std_logic lab=SK}
C {devices/lab_pin.sym} 1480 800 2 0 {name=l88 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1520 830 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 800 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {mirror unit, 336 um2, phase ratio sigma 0.83% over 30 samples at slow_cold} 1570 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 600 0 0 {name=MNCK3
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l91 sig_type=std_logic lab=ELEC}
C {devices/lab_pin.sym} 1980 600 2 0 {name=l92 sig_type=std_logic lab=GK}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l93 sig_type=std_logic lab=SK}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {cascode unit, W/L 40 for 0.08 V vdsat} 2070 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 800 0 0 {name=MNK3
W=56
L=6
nf=4
mult=1
ad=8.12
as=12.18
pd=57.16
ps=85.74
nrd=0.0052 nrs=0.0052
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l95 sig_type=std_logic lab=SK}
C {devices/lab_pin.sym} 1980 800 2 0 {name=l96 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {mirror unit, 336 um2, phase ratio sigma 0.83% over 30 samples at slow_cold} 2070 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 0 0 0 {name=MSAN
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
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l99 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 2980 0 2 0 {name=l100 sig_type=std_logic lab=ANOD_H}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l101 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {gate switch, a few ns into four cascode gates} 3070 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 200 0 0 {name=MSAP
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 170 0 0 {name=l103 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 2980 200 2 0 {name=l104 sig_type=std_logic lab=ANOD_HB}
C {devices/lab_pin.sym} 3020 230 0 0 {name=l105 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 3020 200 0 0 {name=l106 sig_type=std_logic lab=VDDH}
T {gate switch, PMOS half passes VPC} 3070 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 400 0 0 {name=MSAU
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 370 0 0 {name=l107 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 2980 400 2 0 {name=l108 sig_type=std_logic lab=ANOD_H}
C {devices/lab_pin.sym} 3020 430 0 0 {name=l109 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 3020 400 0 0 {name=l110 sig_type=std_logic lab=VDDH}
T {off state, gates to VDDH} 3070 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3500 0 0 0 {name=MSKN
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
C {devices/lab_pin.sym} 3520 -30 0 0 {name=l111 sig_type=std_logic lab=VNC}
C {devices/lab_pin.sym} 3480 0 2 0 {name=l112 sig_type=std_logic lab=CATH_H}
C {devices/lab_pin.sym} 3520 30 0 0 {name=l113 sig_type=std_logic lab=GK}
C {devices/lab_pin.sym} 3520 0 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {gate switch, NMOS half passes VNC} 3570 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3500 200 0 0 {name=MSKP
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 170 0 0 {name=l115 sig_type=std_logic lab=GK}
C {devices/lab_pin.sym} 3480 200 2 0 {name=l116 sig_type=std_logic lab=CATH_HB}
C {devices/lab_pin.sym} 3520 230 0 0 {name=l117 sig_type=std_logic lab=VNC}
C {devices/lab_pin.sym} 3520 200 0 0 {name=l118 sig_type=std_logic lab=VDDH}
T {gate switch, a few ns into four cascode gates} 3570 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3500 400 0 0 {name=MSKD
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
C {devices/lab_pin.sym} 3520 370 0 0 {name=l119 sig_type=std_logic lab=GK}
C {devices/lab_pin.sym} 3480 400 2 0 {name=l120 sig_type=std_logic lab=CATH_HB}
C {devices/lab_pin.sym} 3520 430 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3520 400 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {off state, gates to VSS} 3570 440 0 0 0.2 0.2 {}
