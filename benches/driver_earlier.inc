* The driver as it was before the steered design, for the comparison runs of the driver study only.
* shrink scales the area of every mirror unit at constant W/L; 1 gives the earlier sizes.
.subckt driver_earlier VDDH VSS IDAC VPC VNC ANOD_H ANOD_HB CATH_H CATH_HB ELEC params: shrink=1
.param wpu={106*sqrt(shrink)} lpu={3.8*sqrt(shrink)} wnu={56*sqrt(shrink)} lnu={6*sqrt(shrink)}

* PMOS input, 1:4 anodic outputs and the cathodic copy, each cascoded
XMPI DI IDAC VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W={wpu} L={lpu} nf=4 ad={0.145*wpu} as={0.2175*wpu} pd={4*(wpu/4+0.29)} ps={6*(wpu/4+0.29)}
XMPCI IDAC VPC DI VDDH sky130_fd_pr__pfet_g5v0d10v5 W=40 L=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMPA0 DA IDAC VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W={wpu} L={lpu} nf=4 ad={0.145*wpu} as={0.2175*wpu} pd={4*(wpu/4+0.29)} ps={6*(wpu/4+0.29)}
XMPA1 DA IDAC VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W={wpu} L={lpu} nf=4 ad={0.145*wpu} as={0.2175*wpu} pd={4*(wpu/4+0.29)} ps={6*(wpu/4+0.29)}
XMPA2 DA IDAC VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W={wpu} L={lpu} nf=4 ad={0.145*wpu} as={0.2175*wpu} pd={4*(wpu/4+0.29)} ps={6*(wpu/4+0.29)}
XMPA3 DA IDAC VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W={wpu} L={lpu} nf=4 ad={0.145*wpu} as={0.2175*wpu} pd={4*(wpu/4+0.29)} ps={6*(wpu/4+0.29)}
XMPCA0 ELEC GA DA VDDH sky130_fd_pr__pfet_g5v0d10v5 W=40 L=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMPCA1 ELEC GA DA VDDH sky130_fd_pr__pfet_g5v0d10v5 W=40 L=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMPCA2 ELEC GA DA VDDH sky130_fd_pr__pfet_g5v0d10v5 W=40 L=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMPCA3 ELEC GA DA VDDH sky130_fd_pr__pfet_g5v0d10v5 W=40 L=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMPK DK IDAC VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W={wpu} L={lpu} nf=4 ad={0.145*wpu} as={0.2175*wpu} pd={4*(wpu/4+0.29)} ps={6*(wpu/4+0.29)}
XMPCK GN VPC DK VDDH sky130_fd_pr__pfet_g5v0d10v5 W=40 L=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* NMOS cascoded diode and 1:4 cathodic outputs
XMNCI GN VNC SN VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMNI SN GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={wnu} L={lnu} nf=4 ad={0.145*wnu} as={0.2175*wnu} pd={4*(wnu/4+0.29)} ps={6*(wnu/4+0.29)}
XMNK0 SK GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={wnu} L={lnu} nf=4 ad={0.145*wnu} as={0.2175*wnu} pd={4*(wnu/4+0.29)} ps={6*(wnu/4+0.29)}
XMNK1 SK GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={wnu} L={lnu} nf=4 ad={0.145*wnu} as={0.2175*wnu} pd={4*(wnu/4+0.29)} ps={6*(wnu/4+0.29)}
XMNK2 SK GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={wnu} L={lnu} nf=4 ad={0.145*wnu} as={0.2175*wnu} pd={4*(wnu/4+0.29)} ps={6*(wnu/4+0.29)}
XMNK3 SK GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={wnu} L={lnu} nf=4 ad={0.145*wnu} as={0.2175*wnu} pd={4*(wnu/4+0.29)} ps={6*(wnu/4+0.29)}
XMNCK0 ELEC GK SK VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMNCK1 ELEC GK SK VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMNCK2 ELEC GK SK VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMNCK3 ELEC GK SK VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* phase switches on the output cascode gates
XMSAN VPC ANOD_H GA VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSAP VPC ANOD_HB GA VDDH sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSAU GA ANOD_H VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSKN VNC CATH_H GK VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSKP VNC CATH_HB GK VDDH sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSKD GK CATH_HB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* The earlier driver's cascode gate lines, as its bias_reference made them, mirrored from the
* generator's IREF input.
.subckt earlier_cascode_bias VDD VDDH VSS IREF VPC VNC
XMKVPC shield_vpc IREF tap_vpc VSS sky130_fd_pr__nfet_01v8 W=32 L=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMRVPC tap_vpc IREF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSVPC VPC VDD shield_vpc VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPVC VPC VPC drop_vpc VDDH sky130_fd_pr__pfet_g5v0d10v5 W=5.16 L=0.5 nf=1 ad=1.4964 as=1.4964 pd=10.9 ps=10.9
XMPVB drop_vpc VPC VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=2.3 L=2 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18
XMKMIR shield_mirror IREF tap_mir VSS sky130_fd_pr__nfet_01v8 W=32 L=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMRMIR tap_mir IREF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSMIR gate_mirror VDD shield_mirror VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPMIR gate_mirror gate_mirror VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPNC VNC gate_mirror VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNNC VNC VNC drop_vnc VSS sky130_fd_pr__nfet_g5v0d10v5 W=2.58 L=0.5 nf=1 ad=0.7482 as=0.7482 pd=5.74 ps=5.74
XMNNB drop_vnc VNC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=2.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* the earlier lines' loads from 1023 further channels
.subckt earlier_line_loads VDDH VPC VNC
Xload_vpc VDDH VPC VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=40 L=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 m=2046
Xload_vnc 0 VNC 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 m=1023
Cline_vpc VPC 0 2p
Cline_vnc VNC 0 2p
.ends
