# Sequencer outputs unknown under a reset held from time zero

The first Icarus reset test failed with all three outputs at x. The testbench declares SEQ_RST_N low from time zero, which gives no negedge event, so the asynchronous reset of the flip-flops never ran until the first clock edge. In silicon the reset is a level, so the test showed a modelling gap rather than a timing fault. The outputs are now ANDed with SEQ_RST_N in rtl/budlow_seq.sv, so they are defined while reset is low in RTL and in the gate-level simulation with the kit's Verilog models. It costs one and2 cell. The reset test (rtl/bench/budlow_seq_reset_bench.sv) passes in both, run by tests/test_seq_rtl.py.
