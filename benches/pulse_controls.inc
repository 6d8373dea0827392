* sequencer controls: 1 MHz clock, reset released at 1.2 us, one start sampled at 2.5 us

Vclk clk_source 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
Rclk clk_source CLK 1k
Vreset reset_source 0 pwl(0 0 1.2u 0 1.201u {vdd})
Rreset reset_source RST_N 1k
Vstart start_source 0 pwl(0 0 2.2u 0 2.201u {vdd} 3.2u {vdd} 3.201u 0)
Rstart start_source START 1k
Rabort abort_source ABORT 1k
