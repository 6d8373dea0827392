.include ../spice/dersa.sp
.include surroundings.inc
.include drivers.inc

Xdut VDD VDDH 0 0 IREF VMID ELEC B0 B1 B2 B3 B4 CATH ANOD SHORT VB0 VB1 VB2 VB3 VB4 VCD VPC VNC dersa

* code from one swept source, decoded into bits at the buffer inputs
Vcode code 0 0
Bb0 b0_source 0 V = {vdd}*(floor(V(code)+0.5) - 2*floor((V(code)+0.5)/2))
Bb1 b1_source 0 V = {vdd}*(floor((V(code)+0.5)/2) - 2*floor((V(code)+0.5)/4))
Bb2 b2_source 0 V = {vdd}*(floor((V(code)+0.5)/4) - 2*floor((V(code)+0.5)/8))
Bb3 b3_source 0 V = {vdd}*(floor((V(code)+0.5)/8) - 2*floor((V(code)+0.5)/16))
Bb4 b4_source 0 V = {vdd}*(floor((V(code)+0.5)/16) - 2*floor((V(code)+0.5)/32))
Vshort short_source 0 0

* phase 0 cathodic, 1 anodic
Vphase phase 0 0
Bcath cath_source 0 V = {vdd}*(1 - V(phase))
Banod anod_source 0 V = {vdd}*V(phase)
