# Function run held at trtol 1 by the co-simulated sequencer

One function run of the CI of commit 896a213 took about 2,680 s of analysis at tt for 9,101 accepted and 2,957 rejected time points and 43,357 Newton iterations. Each 50 ns access cost about 230 time points, most of them in the 5 ns after the rising CLK edge. Earlier attempts at trtol 7, 20 and 60 had left the iteration count unchanged. The log explains why: ngspice prints "Reducing trtol to 1 for xspice 'A' devices". Any XSPICE device lowers trtol to 1 for the whole circuit, and the d_cosim sequencer and its bridges are XSPICE devices. Every analog step of the macro was therefore limited by a truncation error tolerance seven times tighter than the default. The control variable xtrtol overrides the lowering.

## Runs

Scratch copies of the tt function deck of that CI run were stopped at 650 ns (supply ramp, reset, and the first six writes) and run one thread each, seven at a time.

| Options | Iterations | Accepted | Rejected | Result |
|---|---|---|---|---|
| as in CI (trtol 1, gear) | 8595 | 1864 | 573 | passes |
| trap | 6498 | 1376 | 390 | passes |
| chgtol 1e-13 | 5984 | 1190 | 335 | passes |
| chgtol 1e-12 | | | | stops at 22.8 ns |
| chgtol 1e-13, trap | | | | stops at 27.1 ns |
| xtrtol 2 | 6944 | 1484 | 431 | passes |
| xtrtol 3 | | | | stops at 32 ns |
| xtrtol 7 | | | | stops at 32.1 ns |
| xtrtol 7, trap | | | | stops at 27.5 ns |
| xtrtol 7, ramp corners every 0.5 ns | 5677 | 1395 | 207 | passes |
| xtrtol 7, ramp corners every 0.5 ns, trap | 4955 | 1181 | 135 | passes |

Every stop was a time step too small during the supply ramp. A dump of every node up to the stop at 32.1 ns showed the 256 cells resolving together from about 0.45 V as the footer grounded the source line, with the last accepted step at 0.7 ns. A corner of the ramp every 0.5 ns is a breakpoint every 0.5 ns, which keeps the step short over that stretch and costs a few hundred time points once.

## Whole runs

The whole function sequence was then run with signoff sim on the drawn core with footer fingers along the edge, five corners at once with other runs beside them.

| Options | Corner | Result |
|---|---|---|
| xtrtol 7, fine ramp | sf_cold | passes: 0 errors of 256 bits, READY margin 48.0 ns, 24,707 iterations, 1,203 s of analysis |
| xtrtol 7, fine ramp | tt | stops at 5.00205 ms, at the CLK edge of the fourteenth read |
| xtrtol 7, fine ramp | ff_hot | stops at 502 ns, in the fourth write |
| xtrtol 7, fine ramp, rshunt 1e12 | ss_cold | stops at 5.0014 ms, in the first read |
| xtrtol 7, fine ramp, rshunt 1e12 | ff_hot | stops at 402 ns, in the second write |

The passing run needed 43 % fewer iterations than the sf_cold run of the CI of commit 896a213 (43,270), which would meet the 20 minutes of CPU of design review F11. Every stop is a time step too small that no step size down to 1e-17 s mends, during a fast edge inside an access, and most logs name no node.

A scratch copy of the access bench at ss_cold at xtrtol 7 stopped the same way at 653.3 ns, while the sixteen sense amplifiers regenerated together. The same copy stopped at the same point with itl4 at 100, with rshunt at 1e11, and with the sequencer replaced by fixed sources (no XSPICE device, so trtol 7 by default), and ran on with rshunt at 1e9 or 1e12. The stops follow the trajectory of the run rather than one device or option, and their cause has not been found.

## State

The macro bench stays at trtol 1. It keeps the fine ramp, which mends a stop at power-up of its own (note on the function run with mismatch at power-up). The function run keeps its CPU time of about 45 minutes in CI, and design review F11 stays open on the pending list with these attempts.
