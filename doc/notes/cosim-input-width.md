# Co-simulation input wider than 32 bits

The first sequencer_cosim wrapper took all 41 inputs (clk, rst_n, start, abort, code and the four widths) in one port. ngspice stalled at the first time step with that wrapper: a 41-bit pass-through module under d_cosim ran past a 60 s limit without a single step, while the same module at 32 bits finished in under 0.1 s. The Icarus shim (ivlng) carries each Verilog port in one 32-bit word, so a wider port is not handled.

The inputs now sit in two ports, `control[8:0]` and `widths[31:0]`. d_cosim still sees one 41-node input vector, made of the ports in their declared order, with the first node of each port on its most significant bit. A tt run of the sequencer include with code 6 and widths 3, 2, 3 and 17 confirmed that order bit by bit.
