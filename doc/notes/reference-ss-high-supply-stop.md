# Transistor standby stops after the supply ramp at ss and 1.32 V

The model bench's transistor standby (the whole macro asleep from the core's operating point, note
Source line dragged up by the supply ramp) ran through at the five locked corners and at tt, ff and
ss_70 at 1.32 V in the retention sweep. At ss_0 and ss_27 with VDD at 1.32 V, a pairing of slow
process and high supply that no locked corner has, ngspice stopped with a time step too small at
node vdd_package at 67.0 ns and 63.0 ns. That lies between the end of the 50 ns supply ramp and the
run's first breakpoint at 75 ns.

## Cause

The ramp drags the source line up to about 0.75 V at ss_0, and for the next 20 ns every cell and
the source line relax together (VSSC 0.750 V at 50 ns, 0.685 V at 67 ns). With no breakpoint between
50 and 75 ns the time step grew through that relaxation until a solve failed. A copy of the ss_0
deck run to 66.8 ns with its step held at 0.1 ns passed the point where the run had stopped. What
inside the solver turns the large step into a stop has not been looked for.

## Fix

model/reference.py puts breakpoints at 55, 60, 65 and 70 ns as well, so the step grows in stages
through the relaxation. The model bench at ss_0 and ss_27 of signoff/sweeps/retention.toml then ran
through: 1.552 nA and 325.1 mV at ss_0, 1.973 nA and 299.7 mV at ss_27, with the model within 2.47
and 3.81 % (`signoff sim signoff/sweeps/retention.toml model --corner ss_0` and `--corner ss_27`,
before the commit that added the breakpoints, with the change in the working tree).

`make sweep-vdd`, run from a clean clone of commit 59ef221, then gave a transistor standby at all
nine corners of the sweep at 1.32 V, 1.55 nA at ss_0 and 1.97 nA at ss_27, with no run stopped
(doc/records.md, Retention sweep).
