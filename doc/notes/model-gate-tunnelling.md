# Array current at the cold corners is gate tunnelling

The first fit of the model's array took the three subthreshold currents of a cell: the access
device with its negative gate-source voltage, body effect and lower drain bias, the off pull-down
with body effect and lower drain bias, and the off pull-up with its drain bias alone (Review and
future prospects of low-voltage RAM circuits, Section 4). With the pull-down and pull-up found
together from the array's current, the fit failed at sf_cold, where the slope factor came out at
7.97, and at ss_cold too few access points stood clear of the bitline junctions.

The off pull-ups are now probed one by one in the core's run, and what is left after the access
devices and the pull-ups was read against the supply and the source line at ss_cold. It followed
the voltage across the cell, VDD less VSSC, almost alone: 50, 238, 746 and 1985 pA with VSSC at 0 V
and VDD at 0.6, 0.84, 1.08 and 1.32 V, and 220 pA at 1.08 V with VSSC at 0.25 V, next to 238 pA at
0.84 V with VSSC at 0 V. A lone 0.3/0.13 um lv NMOS with its gate at 1.08 V draws 0.56 pA of gate
current at ss and 0 C, so the tunnelling of the on devices' gates accounts for most of the 256
cells' current there. The offset lowers it only through the lower voltage across the cell.

The model now adds a tunnelling term per cell, gate_i0 * exp(gate_slope*x + gate_curvature*x^2),
x being the cell's voltage less 1.2 V, to the three subthreshold currents, and the access devices
have their own drain-bias coefficient, since the pull-down's left the model 20 % low at 0.6 V with
VSSC at 0 V. Against the block runs of the five corners, the model's array current is within 1.6 %
(tt), 19.7 % (ss_cold, at 0.84 V and VSSC 0.4 V, where it is 7 pA in all), 4.3 % (sf_cold), 2.5 %
(ff_hot) and 3.2 % (fs_hot) at every point.
