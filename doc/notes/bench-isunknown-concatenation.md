# Unknown outputs counted where every output was known

The first run of the sequencer bench around the macro model (rtl/bench/budlow_seq_model_bench.sv) counted 194 unknown output events, while a trace of the same signals showed only 0 and 1 after time zero. Icarus 13 returns 1 from $isunknown of a concatenation of variables whose bits are all known, and the bench tested the seven outputs through one such concatenation. A two-line test gave 1 for `$isunknown({a, b})` with a = 1 and b = 0. The bench now tests the XOR reduction of the outputs against 1'bx, and the reset bench tests each output bit alone against x and z. Neither bench calls $isunknown. Both report 0 unknown outputs on the design, and the reset bench reports 2 when the ready flip-flop resets to x.
