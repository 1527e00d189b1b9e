# Global placement CPU on eight threads

The first complete flow run of the sequencer (52 instances) took 5.1 CPU minutes for 1.75 minutes of wall time. The two global placement steps took 22 s each at 450 to 580 % CPU for 353 iterations on an 8 by 8 bin grid, far more than the work of 52 instances needs. With NUM_CORES = 1 in flow/config.mk each placement takes under a second, the layout is the same (the stage databases have the same checksums), and the whole flow with both timing corners takes about 1.5 CPU minutes.
