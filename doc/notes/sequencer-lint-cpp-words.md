# Sequencer ports named as C++ words

Verilator's lint (`verilator --lint-only -Wall`) of `rtl/pulse_sequencer.sv` on its own gave two SYMRSVDWORD warnings, one for the input `abort` and one for the output `short`, because both names are C++ words. The warning matters only when Verilator builds a C++ model with this module on top, since its ports then become C++ members. Linted under `sequencer_cosim`, the same file gave no warning.

The names are kept, because the co-simulation wrapper and the benches use them, and the warning is waived with `lint_off SYMRSVDWORD` around the port list only. The lint of both tops is now clean, and any further warning counts as a failure of the logic bench.
