# Hold repair of the sequencer's ports

The first constraints set the input delays against the ideal clock, at least 0 ns. Once the tree was built, every input then had to cover the whole clock latency of the block (about 0.64 ns at the slow corner), the clock uncertainty and the flip-flops' hold or removal time (0.84 ns for RESET_B of sky130_fd_sc_hd__dfrtp_1 in the ss, -40 C, 1.60 V library). With a hold margin of 0.1 ns the flow inserted 91 hold buffers, and with HOLD_SLACK_MARGIN at 0.15 or 0.2 ns it stopped in clock tree synthesis with RSZ-0060 (maximum buffer count reached).

The core logic that drives and reads the ports sits on the same balanced tree, so the port delays now count from the clock at one of the block's registers (`-reference_pin`). Before the tree is built that pin is ideal, and the constraint is the same as before. The flow then inserted 81 hold buffers at a margin of 0.1 ns, and finished at 0.2 ns too.

At 0.1 ns the fast corner kept only 0.06 ns of hold slack once the final layout was extracted with the kit's min rules and the 5% derates applied, on a flip-flop that feeds itself through a multiplexer. The margin is now 0.2 ns, which leaves 0.149 ns at the fast corner and 1.038 ns at the slow one. The derates are also set in the SDC, so the flow repairs against the derates that the check applies.
