# Hold SNM taken at the corner's own offset

The snm bench held its probe source at the VSSC that the core settled to at the bench's own corner, 223 mV at ff_hot. The hold SNM row asks for the clamp offset at its largest, and 30 draws at ss_cold had already reached 327 mV, so the fast corners were judged with about 100 mV less offset than a cell can see.

The probes now sit at one fixed offset at every corner, `largest_offset` in benches/snm.sp. It is the sleep offset at ss_cold and 1.08 V with the clamp's threshold 4.5 sigma high and every other device nominal. The clamp (0.30/0.13) has a threshold sigma of 19.8 mV from the kit's A_VT of 3.9 mV um, so the shift is 89 mV, applied as a series gate offset in a scratch copy of the snm deck (build/scratch/largest_0889). That run gave 366.6 mV against 294.9 mV with the clamp nominal (build/scratch/largest_0), and the bench holds 367 mV. The hold sweep starts at the 5 mV grid point below it.

The core then still set its own VSSC in a first phase, and a corner or sample whose own offset was above the held value ended the run with an error. That check is now the offset bench's row offset_below_largest at every corner (note SNM bench without the core). With two samples at ss_cold and ff_hot (build/scratch/snm_f2), the worst hold SNM at 1.08 V fell from 334.6 to 294.3 mV at ss_cold and from about 284 to 252.0 mV at ff_hot.
