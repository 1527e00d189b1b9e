# Latch head size

The PMOS head that feeds the latch sets how soon the latch follows D1 and D2. With a 1.0/0.3 um head the offset sigma at fs_hot was 21.9 mV and SAE to Q took 1.67 ns at ss_cold for a 300 mV input (saoffset scratch runs, 30 samples at fs_hot, and a nominal single run at ss_cold). A 2.0/0.2 um head gave 10.8 mV at fs_hot in the same scratch runs. The head is a single 2.0/0.13 um device, which gave 9.72 mV at fs_hot in the signoff saoffset run of 30 samples and 1.30 ns at ss_cold in the nominal run. A stack of two 3.0/0.13 um head devices cut the sleep current of one amplifier by only 0.16 nA at ff_hot.
