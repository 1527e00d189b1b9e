# Time step too small at the first access after idle cycles

A function run at ss_cold that wrote rows 2, 5, 10 and 13 and read them back had stopped with a time step too small 3.3 ns after the CLK edge of the read of row 10, while the sense amplifiers resolved. The question was whether the missing wire loads on the internal nodes of the schematic blocks caused it.

## Minimal deck

benches/readback.sp holds one column with its sense amplifier and 16 cells, the control block and the row decoder as in the split bench, and the other 15 columns with their cells on the four accessed rows, so that every sense amplifier resolves as in the macro. It runs two idle cycles, writes 1, 0, 1 and 0 to rows 2, 5, 10 and 13, reads them back, and checks Q and the written cells. The period is 50 ns and the inputs change when CLK falls, as in the function bench, with the supply through the package network of the macro benches and the function bench's solver settings: reltol 1e-3, trtol 2 (the value that xtrtol gives the function bench), KLU, Gear and a 10 ns maximum step. The deck is run with `signoff sim signoff/sweeps/studies.toml readback --corner NAME`, and each run took between 20 s (a stop) and about 2 minutes (a whole run) of CPU. The variants below were scratch copies of the deck under build/.

| Netlist and deck | Corner | Result |
|---|---|---|
| new control, no wire loads | ss_cold | stops at 150 ns, the CLK edge of the first write |
| new control, wire loads | ss_cold | stops at 150 ns |
| new control, wire loads | tt | stops at 150 ns |
| new control, wire loads | sf_cold, ff_hot | runs through, 0 errors |
| no wire loads, Sparse instead of KLU | ss_cold | stops at 150 ns |
| no wire loads, ideal supply with 0.5 ohm | ss_cold | stops at 150 ns |
| wire loads, plain 1 kOhm resistors in place of the rppd input resistors | ss_cold | stops at 150 ns |
| no wire loads, 1 ns maximum step | ss_cold | runs through, every read and write right |
| wire loads, breakpoints before each CLK edge | ss_cold, tt | runs through, 0 errors |
| no wire loads, breakpoints before each CLK edge | ss_cold | runs through, 0 errors |

The wire loads do not remove the stop: the deck stops with and without them. It stops at the first access after two idle cycles, not while the sense amplifiers resolve, and the KLU runs print a singular matrix at a node that changes from run to run (a bitline of a load column, a stack midpoint of the delay chain, an internal gate node of a PMOS) with the rppd input resistors warning of voltages beyond their model range. These are the signs of a Newton solve that has left the solution far behind.

The accepted time points before the stop are 136.5, 145.0 and 150.0 ns: an 8.5 ns step and a 5 ns step that ends exactly on the CLK edge. ngspice then tries a 10 ps step into the edge, fails, and cuts the step by eight down to 1.25e-20 s without converging. From the last accepted solution a step that small should converge within a few iterations, so the retries appear to start from somewhere else. This agrees with the reading given in the note Function run at a trtol lowered by the co-simulated sequencer (the OSDI devices start each retry from the last Newton iterate), which still has not been confirmed in the ngspice sources on this machine. The trigger is a long step that ends at a fast edge, and the cause inside the simulator was not found.

## Fix

The deck now carries a zero-valued pulse source whose corners fall 2, 1, 0.5 and 0.25 ns before every rising CLK edge. Each corner is a breakpoint, so the time step shrinks before every edge instead of ending a long step on it. The runs that stopped then ran through with every read right, at ss_cold with and without the wire loads and at tt. This is a change of the bench's time points, not of a tolerance, but a passing case proves no fix.

Every macro-level bench now has the same breakpoints: scripts/stimulus.py writes a zero-valued PWL source (vedges) into each program's sources, with corners 2, 1, 0.5 and 0.25 ns before every rising CLK edge of the program, so a long sleep adds no time points. The function bench with them read all 256 bits at ss_cold and sf_cold (`signoff sim signoff/budlow.toml macro --corner ss_cold,sf_cold`), with 39,891 and 39,696 Newton iterations against 38,471 and 38,287 without them in the CI run of d6a08c9, and 918 and 950 s of analysis against 972 and 956 s.

## Seeded random sequence

benches/sequence.sp runs the macro with the sequencer in co-simulation and the function bench's harness and settings, without the sleep, through the program 'sequence' of scripts/stimulus.py: 38 writes and 29 reads (67 accesses) and idle cycles over all 16 rows, drawn with random.Random(1931), each row written before it is read. measure.function checks every read against the last write to its row.

| Corner | Result | Bits checked | Bit errors | Unaddressed wordline peak | Iterations | CPU |
|---|---|---|---|---|---|---|
| ss_cold | runs through | 464 | 0 | 25.7 mV | 72,794 | 29.9 min |
| sf_cold | runs through | 464 | 0 | 29.4 mV | 72,754 | 28.2 min |

Both runs were made with `signoff sim signoff/sweeps/corners.toml sequence --corner NAME` on the netlists with the stacked control pull-ups and the wire loads, before the breakpoints and on the drawn core with the 14 um footer, two at a time. The records of make corners give the runs on the present netlists. Neither stopped, which shows only that this sequence passes at these settings, not that a stop is impossible.
