# Function run at a trtol lowered by the co-simulated sequencer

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

## KLU and a trtol of 2

The earlier attempts all ran with ngspice's default Sparse 1.3 solver, which factored the macro's matrix in about 15 ms per iteration, a quarter of the analysis time. KLU, which this build of ngspice has, took the same time points and iterations (0 to 460 ns of the tt deck: 1491 accepted points, 5678 and 5677 iterations) and cut the factor time from 69.3 s to 18.3 s and the analysis from 248 s to 177 s. The macro-level benches now load KLU from the harness.

Scratch copies of the decks of the CI run of commit f72601a were then run with KLU, first from 0 to 650 ns at ff_hot (supply ramp, reset and six writes), seven runs at a time:

| Options, all with KLU | Iterations | Accepted | Rejected | Analysis |
|---|---|---|---|---|
| as in CI | 9154 | 2223 | 538 | 284 s |
| chgtol 1e-13 | 6829 | 1608 | 317 | 220 s |
| chgtol 1e-13, vntol 1e-4 | 6756 | 1606 | 323 | 253 s |
| chgtol 1e-13, abstol 1e-10 | 6748 | 1609 | 326 | 245 s |
| maxord 3 | 9154 | 2223 | 538 | 291 s |
| trap | 7164 | 1753 | 367 | 230 s |
| xtrtol 2 | 7696 | 1865 | 401 | 256 s |
| xtrtol 7 | | | | stops at 402 ns |

and then whole, at the five corners at once beside other runs:

| Options, all with KLU | tt | ff_hot | ss_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| chgtol 1e-13 | 31,412 iterations, 1,059 s | 31,256, 1,015 s | stops at 5.0018 ms, in the ninth read | stops at 5.00155 ms, in the fourth read | 31,520, 1,058 s |
| xtrtol 2 | 35,597, 1,110 s | 35,930, 1,112 s | 35,790, 1,117 s | 35,115, 1,090 s | 36,664, 1,139 s |
| xtrtol 3 | 31,409, 984 s | 32,026, 998 s | 32,252, 1,027 s | 31,120, 983 s | 31,942, 998 s |

Every run that ended read all 256 bits. Against the CI run, the READY margins moved by at most 0.05 ns, the wake-up times by at most 0.04 ns and the unaddressed wordline peaks by at most 0.4 mV at xtrtol 2 and 0.9 mV at the other settings. The CI run had taken 43,976 iterations at tt. The macro bench now runs at xtrtol 2, the largest value with some distance from the settings that stopped: xtrtol 3 ran at every corner, but chgtol 1e-13, a relaxation of about the same size, did not. A scratch copy of the access bench at ss_cold stopped at 24.7 ns of its supply ramp at xtrtol 2, because that bench keeps the ramp with a corner every 10 ns, so the access and wake-up benches stay at trtol 1.

## What the stops look like

The stop at ss_cold with chgtol 1e-13 printed a singular matrix at a storage node of one cell (r11c15) twice before the time step too small, although that node carries about 0.47 fF of extracted capacitance. A reading of the ngspice sources (a public copy, not the build on this machine) suggests why no step size mends such a stop: the OSDI devices, every kit transistor here, are evaluated at the last Newton iterate and have no predicted start, and the transient loop does not restore the last accepted solution when it cuts the step after a failed Newton solve. A solve that fails far from the solution would then start every retry from the same bad point. This fits every stop met so far, all at fast edges after a long step, but it is a reading and was not confirmed with a debug build.

## State

The macro bench runs at xtrtol 2 with KLU; the access and wake-up benches keep trtol 1, with KLU. Design review F11 asks for 20 minutes of CPU. In the clean-clone CI of commit 7993fbf, with every core busy, each function run took 1,098 to 1,136 s and the same iterations as the scratch runs (35,115 to 36,664), and CI took 1837 s instead of 3164 s. The five mismatch samples of `make corners` at tt ran through at these settings too (doc/records.md). The 10 minutes of design review R8 are not met.
