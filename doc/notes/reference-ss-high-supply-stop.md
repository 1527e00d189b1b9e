# Transistor standby stops after the supply ramp at ss and 1.32 V

The model bench's transistor standby (the whole macro asleep from the core's operating point, note
Source line dragged up by the supply ramp) ran through at the five locked corners and at tt, ff and
ss_70 at 1.32 V in the retention sweep. At ss_0 and ss_27 with VDD at 1.32 V, a pairing of slow
process and high supply that no locked corner has, ngspice stopped with a time step too small at
node vdd_package at 67.0 ns and 63.0 ns, between the end of the 50 ns supply ramp and the first
breakpoint of the run at 75 ns (build/sweep/model/spec/model/ss_0 and ss_27, standby.log).

The cause has not been looked for yet. The block runs and the fit had already finished at both
corners, so the retention sweep takes their fitted models, and the record gives no transistor
standby at 1.32 V there. No change was made to the run's breakpoints or tolerances.
