DERSA multibias array bit weights against the input branch

Vdd vdd_source 0 {vdd}
Rdd vdd_source VDD 1

Xdut VDD 0 0 IARR PC VB0 VB1 VB2 VB3 VB4 multibias_array

* array input, sunk as the reference's IARR sink would, current read through varr
Varr IARR sink 0
Iarr sink 0 25u
Rarr sink 0 10meg
Carr sink 0 1p

* cascode gate from a diode as the reference's, fed 3.125 uA
Xpc PC PC VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1.2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ipc PC 0 3.125u
Rpc PC 0 10meg
Cpc PC 0 1p

* one channel unit on each line, drain held near the channel's summing node
Vhold hold 0 0.35
Vm0 hold d0 0
Vm1 hold d1 0
Vm2 hold d2 0
Vm3 hold d3 0
Vm4 hold d4 0
Xu0 d0 VB0 0 0 sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xu1 d1 VB1 0 0 sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xu2 d2 VB2 0 0 sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xu3 d3 VB3 0 0 sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xu4 d4 VB4 0 0 sky130_fd_pr__nfet_01v8 W=6 L=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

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

* 1023 further channels on each line
.include vb_lines.inc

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
print v(IARR) v(PC) v(VB0) v(VB4) input_ua
print error_0 error_1 error_2 error_3 error_4
print ratio_0 ratio_1 ratio_2 ratio_3 ratio_4
print worst_error_pct worst_ratio_pct
.endc
