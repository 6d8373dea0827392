* sequencer controls after 1 ms of idle: reset released at 1.2 us, 1 MHz clock from 1000.5 us, one start sampled at 1002.5 us
* The sequencer only holds IDLE until the start, so the clock waits for the end of the idle.

Vclk clk_source 0 pulse(0 {vdd} 1000.5u 1n 1n 499n 1u)
Rclk clk_source CLK 1k
Vreset reset_source 0 pwl(0 0 1.2u 0 1.201u {vdd})
Rreset reset_source RST_N 1k
Vstart start_source 0 pwl(0 0 1002.2u 0 1002.201u {vdd} 1003.2u {vdd} 1003.201u 0)
Rstart start_source START 1k
Vabort abort_source 0 0
Rabort abort_source ABORT 1k
