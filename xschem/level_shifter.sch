v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VDDH}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=IN}
C {devices/opin.sym} -400 160 2 0 {name=p5 lab=OUT}
C {devices/opin.sym} -400 200 2 0 {name=p6 lab=OUTB}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIP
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 2 0 {name=l8 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l9 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l10 sig_type=std_logic lab=VDD}
T {inverter, drives one pull-down gate} 70 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MIN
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
C {devices/lab_pin.sym} 20 170 0 0 {name=l11 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} -20 200 2 0 {name=l12 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 230 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 200 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {inverter, minimum size} 70 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MP1
W=0.42
L=1
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l15 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 380 0 2 0 {name=l16 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 420 30 0 0 {name=l17 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 420 0 0 0 {name=l18 sig_type=std_logic lab=VDDH}
T {latch, W/L 0.42 so the pull-down wins at VDD 1.62 V} 470 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 0 0 0 {name=MP2
W=0.42
L=1
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l19 sig_type=std_logic lab=VDDH}
C {devices/lab_pin.sym} 680 0 2 0 {name=l20 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 720 30 0 0 {name=l21 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 720 0 0 0 {name=l22 sig_type=std_logic lab=VDDH}
T {latch, W/L 0.42 so the pull-down wins at VDD 1.62 V} 770 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 200 0 0 {name=MN1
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
C {devices/lab_pin.sym} 420 170 0 0 {name=l23 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 380 200 2 0 {name=l24 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 420 230 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 200 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {pull-down, W/L 4 against the latch with a core-level gate} 470 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 200 0 0 {name=MN2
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
C {devices/lab_pin.sym} 720 170 0 0 {name=l27 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 680 200 2 0 {name=l28 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} 720 230 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 200 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {pull-down, W/L 4 against the latch with a core-level gate} 770 240 0 0 0.2 0.2 {}
