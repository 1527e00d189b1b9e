# Clock tree dummy load below the minimum capacitance

OpenSTA's check report of the first routed sequencer listed one min capacitance violation, on the output of clkload0, a sg13g2_buf_2 that the clock tree builder had added as a dummy load to balance the two leaf nets. Its output drives nothing, below the 1 fF minimum capacitance that the kit's Liberty gives every output, and the same pin was the one endpoint that no clock constrains. flow/config.mk now passes the tree builder's arguments itself (CTS_ARGS, with leaf clusters of at most 8 and a buffer distance of 100 um) and adds -dont_use_dummy_load. With seven registers the tree needs no balancing load, and the worst hold slack, at the fast corner, is 0.106 ns with the 5 % derate.
