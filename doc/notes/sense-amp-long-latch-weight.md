# Longer latch NMOS pair raises its weight

A longer latch NMOS pair in the single-stage latch was expected to cut its share of the offset. The lv NMOS loses threshold as it gets longer (reverse short-channel effect), so the longer pair turns on earlier, while the input pair has integrated less on its drains. A 10 mV gate step on one latch NMOS moved the offset by 18.5 mV at 1.5/0.5 um and by 20.0 mV at 1.0/1.0, 1.5/1.0 and 2.0/1.0 um (saoffset scratch runs, ff_hot, nominal MOS models, 12-step bisection). At 1.5/1.5 um the latch did not decide within the 1.2 ns SAE window and the bisection ran out of its range. Even a 2.0/1.0 um pair left a predicted sigma near 10 mV at ff_hot, so the amplifier became a two-stage latch (the note on the sense amplifier offset variance gives the design).

A weaker tail lowers the weight only a little: 1.69 at 0.6 um, 1.55 at 0.4 um and 1.41 at 0.3 um with the 1.5/0.5 um pair (same runs), and the single-stage latch then stalls at tt (the note on the sense amplifier stall with a weak tail).
