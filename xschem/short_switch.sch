v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDDH}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=ELEC}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=VMID}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=SHORT_H}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=SHORT_HB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MN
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l7 sig_type=std_logic lab=ELEC}
C {devices/lab_pin.sym} -20 0 2 0 {name=l8 sig_type=std_logic lab=SHORT_H}
C {devices/lab_pin.sym} 20 30 0 0 {name=l9 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 20 0 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {W/L 20, 0.9 kOhm with the PMOS at VMID, slow_cold} 70 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=MP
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l11 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 280 0 2 0 {name=l12 sig_type=std_logic lab=SHORT_HB}
C {devices/lab_pin.sym} 320 30 0 0 {name=l13 sig_type=std_logic lab=ELEC}
C {devices/lab_pin.sym} 320 0 0 0 {name=l14 sig_type=std_logic lab=VDDH}
T {W/L 20, carries the upper half of the swing} 370 40 0 0 0.2 0.2 {}
