# Source line dragged up by the supply ramp

The standby reference of the model bench solves the core alone in sleep as an operating point, with .nodeset on every cell node, on VSSC and on the footer gate. It converged at all five corners with every cell held, and put VSSC at 242.7 mV (tt), 293.7 mV (ss_cold), 236.1 mV (ff_hot), 291.3 mV (sf_cold) and 224.6 mV (fs_hot). The whole macro was then meant to start asleep from that solution and to settle within microseconds.

It does not, because the 50 ns supply ramp of the macro benches drags the floating source line up. At ss_cold VSSC stood near 0.70 V at the end of the ramp and near 0.5 V 300 ns later, for every start tried on the core alone with the same ramp: low nodes at the solved VSSC and high nodes 0.1 V above them, high nodes at 0.7 V or 0.9 V, low nodes at 0 V, VSSC at 0 V or at -0.12 V. The cell nodes rise with VDD and couple into VSSC through the pull-down gates, and the low nodes give up their charge to VSSC as the cells resolve. The clamp is the only way back down. The macro run therefore lasts 600 us. At ss_cold VSSC was 10.2 mV above the core's operating point at 300 us, with a drift of 1.1 mV over the last 20 us, and 2.5 mV above it at 600 us, with a drift of 0.23 mV. At the other corners it ended within 0.02 mV of the operating point. The reference prints the operating point's VSSC beside the final one, so the remaining gap is visible.

The runs with `uic` did not keep the cells' .ic levels. At the first time point the low nodes fell from 0.29 V to between 0.04 V and 0.08 V. The reference runs without `uic`, so the initial operating point at zero supply holds every .ic node exactly. One macro run with `uic` and a 2 us maximum step also stopped at 303 ns with a time step too small at node vdd_package. The present run has breakpoints from 75 ns to 20 us that let the step grow gradually, and it has run through at all five corners.
