# Bounce bench stopped at its first time step

The bounce bench starts from an operating point whose cells are held by .ic. With the drawn core of the 32 um footer, the run at ss_cold stopped at its first time step (about 1e-16 s) with a time step too small at vdd#branch, while ff_hot ran through; the old core had run through at both. A finer first step, trap integration, reltol 1e-3, maxord 2, a smaller gmin and .nodeset in place of .ic all stopped the same way, and an operating point without held cells ran through but left the cells metastable (a split of 5.7 mV). No node of the extracted core lacks a device terminal.

An ngspice rshunt of 1e12 ohm from every node to ground mends it: the run at ss_cold then read 7.85 mV. At 1.08 V each shunt carries about a picoampere, against the milliamperes of a whole-row read, so the figure is not moved by it. The cause of the stop was not found.
