DERSA delivered code, codes 21, 10 and 4 through the co-simulated sequencer

.include ../spice/dersa.sp
.include surroundings.inc
.include sequencer.inc

* pulse timing
* The charge of a phase that does not scale with its code, turn-on and the tail
* after the enable falls, is under 1 pC, a small part of one code's 15.6 pC in a
* 5 us phase, so the delivered values sit within 0.04 code of the codes given.
* Longer phases only add run time. The interphase and short widths of 2 us
* hold the 2 us tail that is measured after each phase.
.param phase_us=5 interphase_us=2 short_us=2
.param period={(5+2*phase_us+interphase_us+short_us)*1u}
.param second_start={2.5u+period}
.param third_start={2.5u+2*period}
.param stop_time={1.5u+3*period}

Xdut VDD VDDH 0 0 IREF VMID ELEC B0 B1 B2 B3 B4 CATH ANOD SHORT VB0 VB1 VB2 VB3 VB4 VCD VPC VNC dersa

* The code changes to 10 halfway through the first cathodic phase and to 4
* halfway through the second, so a sequencer that did not hold the code it
* sampled at the start would show it. Codes 21 and 10 see every bit high and
* low and set the scale; code 4 has bit 2 high and bit 4 low, which no pulse
* of the other two has, so a swap of those two bits shows too.
Xsequencer VDD 0 CLK RST_N START ABORT B0 B1 B2 B3 B4 CATH ANOD SHORT BUSY REFUSED sequencer
+ code=21 cathodic_width={phase_us} interphase_width={interphase_us} anodic_width={phase_us}
+ short_width={short_us} code_after=10 code_change={(6.5+phase_us/2)*1u}
+ code_last=4 last_change={(6.5+phase_us/2)*1u+period}

* controls: 1 MHz clock, reset released at 1.2 us, starts sampled at 2.5 us
* and one cycle after each pulse ends
Vclk clk_source 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
Rclk clk_source CLK 1k
Vreset reset_source 0 pwl(0 0 1.2u 0 1.201u {vdd})
Rreset reset_source RST_N 1k
Vstart start_source 0 pwl(0 0 2.2u 0 2.201u {vdd} 3.2u {vdd} 3.201u 0
+ {second_start-0.3u} 0 {second_start-0.299u} {vdd} {second_start+0.7u} {vdd}
+ {second_start+0.701u} 0 {third_start-0.3u} 0 {third_start-0.299u} {vdd}
+ {third_start+0.7u} {vdd} {third_start+0.701u} 0)
Rstart start_source START 1k
Vabort abort_source 0 0
Rabort abort_source ABORT 1k

.tran 10n {stop_time}

.control
run
let i_elec = i(velec)
let cath = v(CATH)
let anod = v(ANOD)
set wr_singlescale
set wr_vecnames
wrdata delivered_code.dat i_elec cath anod
.endc
