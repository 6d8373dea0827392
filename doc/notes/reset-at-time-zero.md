# Power-on reset held from time zero

The first run of the sequencer testbench reported unknown outputs on every cycle. The bench drove rst_n low from its declaration, so the signal never fell and the `negedge rst_n` branch of the flops never ran, leaving every register at x. A reset that is low from time zero has no edge for the RTL to see, although silicon flops clear on the level.

The bench now starts rst_n unknown and pulls it low at 10 ns, which the RTL takes as a falling edge. Under d_cosim the Icarus shim sets every input to 0 at the start of the run, which also gives a falling edge, and the tt demonstration shows SHORT high within 1 ns.
