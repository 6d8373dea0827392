DERSA multibias array bit weights against the input branch

.include ../build/xschem/bias_reference.spice

* supplies, 1 ohm each
Vdd vdd_source 0 {vdd}
Rdd vdd_source VDD 1
Vddh vddh_source 0 {vddh}
Rddh vddh_source VDDH 1

* reference, hung from the core supply
Iref VDD IREF 25u
Rref VDD IREF 10meg
Cref VDD IREF 1p

Xdut VDD 0 0 IARR PC VB0 VB1 VB2 VB3 VB4 multibias_array

* the reference feeds the array's input, read through varr, and sets PC and VCD
Xreference VDD VDDH 0 IREF reference_iarr PC VCD VPC VNC bias_reference
Varr IARR reference_iarr 0

* one channel unit on each line, all five into the channel's own cascode at VCD,
* whose drain sits where the driver's input diode puts IDAC
Vm0 sum d0 0
Vm1 sum d1 0
Vm2 sum d2 0
Vm3 sum d3 0
Vm4 sum d4 0
Xu0 d0 VB0 0 0 sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xu1 d1 VB1 0 0 sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xu2 d2 VB2 0 0 sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xu3 d3 VB3 0 0 sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xu4 d4 VB4 0 0 sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xcascode idac VCD sum 0 sky130_fd_pr__nfet_g5v0d10v5 W=25 L=0.5 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
Xinput idac idac VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=44 L=1.6 nf=4 ad=6.38 as=9.57 pd=45.16 ps=67.74

* the same unit with its drain copied from its line, which carries the diode's own current,
* so the array's share of the error reads apart from the drain-voltage share
Er0 dr0 0 VB0 0 1
Er1 dr1 0 VB1 0 1
Er2 dr2 0 VB2 0 1
Er3 dr3 0 VB3 0 1
Er4 dr4 0 VB4 0 1
Vr0 dr0 r0 0
Vr1 dr1 r1 0
Vr2 dr2 r2 0
Vr3 dr3 r3 0
Vr4 dr4 r4 0
Xr0 r0 VB0 0 0 sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xr1 r1 VB1 0 0 sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xr2 r2 VB2 0 0 sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xr3 r3 VB3 0 0 sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xr4 r4 VB4 0 0 sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* the shared lines as the rest of an array loads them
.include array_lines.inc

.control
set num_threads=1
op
let input = i(varr)
let worst = 0
let worst_ratio = 0
foreach bit 0 1 2 3 4
  let weight = input*(2^$bit)/32
  let error_$bit = 100*(i(vm$bit)/weight - 1)
  let ratio_$bit = 100*(i(vr$bit)/weight - 1)
  if abs(error_$bit) > worst
    let worst = abs(error_$bit)
  end
  if abs(ratio_$bit) > worst_ratio
    let worst_ratio = abs(ratio_$bit)
  end
end
let input_ua = 1e6*input
let worst_error_pct = worst
let worst_ratio_pct = worst_ratio
let sum_v = v(sum)
print v(IARR) v(PC) v(VB0) v(VB4) v(VCD) input_ua sum_v
print error_0 error_1 error_2 error_3 error_4
print ratio_0 ratio_1 ratio_2 ratio_3 ratio_4
print worst_error_pct worst_ratio_pct
.endc
