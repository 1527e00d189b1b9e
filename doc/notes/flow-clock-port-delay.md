# Input delay on the clock port

OpenSTA warned twice (Warning 441, set_input_delay relative to a clock defined on the same port) while reading the first constraint file of the sequencer. The input list had been collected with `all_inputs -no_clocks` before `create_clock`, so CLK was still an ordinary input and was given the input delays. The tools dropped those two lines with a warning only. The constraint file now creates the clock first and collects the inputs after it, and the timing runs read it without a warning.
