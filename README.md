# Budlow

Budlow is a 256-bit (16 words of 16 bits) retention SRAM macro on IHP SG13G2
for the always-on domain of a wearable chip. It keeps its data in sleep at a
fraction of the leakage of a plain 6T array by offset source driving: in sleep
the source line of all pull-down transistors (VSSC) lifts off ground until the
array leakage equals the current of a near-minimum diode-connected clamp. The
access transistors then see a negative gate-source voltage, and the off
pull-downs gain body bias and lose drain bias (Review and future prospects of
low-voltage RAM circuits, Section 4, Offset source driving). The sleep
sequencer, the only synthesised logic, sits behind a PMOS switch that opens in
sleep. Every analog block is hand-written SPICE on the kit's lv MOS. The
datasheet (doc/datasheet.md) describes the macro to a user: its pins, the timing
of an access and of sleep, and its figures over the corners with their runs.

## Block diagram

```
  A[3:0]   CLK CE WE        SLEEP RST_N        WAKE[3:0]
    |       |  |  |           |     |              |
    |    +--v--v--v--+   +----v-----v----+   +-----v--------+
    |    |  control  |<--| sleep_control |<->|  budlow_seq  |
    |    +-----------+   | latch, switch,|   | (kit cells,  |
    |  WLEN| PRE_N|SAE   | isolation     |   |  on VDD_SEQ) |
    |      |      |  |   +---+-------+---+   +--------------+
 +--v------v-+    |  |  SLP_N|       +--> READY
 |row_decoder|    |  |       |
 +-----+-----+    |  |  +----v------------+
       | WL[15:0] |  |  |  source_driver  |
 +-----v----------+--+--+ footer || clamp |
 |  core: 16 x 16 bitcells  (VSSC)        |
 +-----------+----------------------------+
             | BL[15:0] BLB[15:0]
 +-----------v-------------+
 | column x 16: precharge, |<-- D[15:0]
 | equalize, write driver, |
 | sense amp, output latch |--> Q[15:0]
 +-------------------------+
```

## Results

The core (256 cells, a 32 um footer in 32 gates along the bottom edge, the clamp, and a tie row across the middle) is drawn and passes the kit's DRC and LVS (signoff/core.toml). Every macro bench simulates the core's extraction, capacitance only, with the other blocks as schematics with estimated wire loads on their internal nodes. The resistance of the drawn source line and ground return, which the extraction leaves out, is computed by the layout script and put in series at the core's VSS pin in the bounce bench. The snm probes and the load cells of the saoffset and split benches are schematic bitcells. Unless a row says otherwise, each figure comes from the CI run of `make check` on a clean clone of commit bb4c1d0 (the table that signoff wrote in build/signoff/budlow/spec/table.md), with 30 mismatch samples where the row has samples.

| Row | Limit | Figure | Worst corner | State |
|---|---|---|---|---|
| standby current, sleep, every bit held | at most 160 nA | 115.7 nA | ff_hot | met, extracted core |
| leakage reduction, array | at least 3 | 11.53 | ff_hot | met, extracted core |
| hold SNM in sleep at the largest offset (367 mV), worst of 30 samples of 32 cells, 1.08 V | at least 100 mV | 249.7 mV | ff_hot | met |
| read SNM, worst of 30 samples of 32 cells, 1.08 V, both bitlines at the precharge's 50 mV overshoot bound (own row) | at least 50 mV | 69.4 mV | ff_hot | met |
| read SNM with both bitlines at the sense amplifier's 200 mV droop bound, worst of 30 samples of 32 cells, 1.08 V (own row) | at least 50 mV | 77.6 mV | ff_hot | met |
| read access time, far row and column, both ways, one kit buffer and 5 fF on each Q | at most 5 ns | 4.336 ns | ss_cold | met, extracted core |
| wake-up, SLEEP fall to VSSC within 20 mV | at most 20 ns | 3.401 ns | ss_cold | met, extracted core |
| sense amplifier offset sigma, 30 samples | at most 15 mV | 6.58 mV | fs_hot | met; 200 samples in make corners give 6.10 mV at fs_hot and 5.91 mV at ff_hot, sample figures (doc/records.md) |
| active power, reads and writes at 20 MHz | at most 60 uW | 46.2 uW | tt | met, extracted core |
| power run's read-back, 5 reads of 16 bits (own rows) | 0 errors, 80 bits | 0 errors, 80 bits | tt | met, extracted core |
| sleep offset start-up spread | at most 10 mV | 0.0001 mV | ss_cold | met, extracted core |
| sleep offset below the probes' largest offset (own row) | at most 367 mV | 293.7 mV | ss_cold | met, extracted core |
| VSSC bounce of a whole-row read, drawn return at high resistance (own row) | at most 30 mV | 14.4 mV | ff_hot | met, extracted core and computed wiring |
| function at tt, 256 bits read back | 0 errors, 256 bits | 0 errors, 256 bits | tt | met, extracted core |
| function at every corner | 0 errors, 256 bits | 0 errors, 256 bits at all five corners | | met, extracted core |
| READY covers wake-up (WAKE = 0, CLK back within one period) | at least 0 ns | 47.09 ns | ss_cold | met, extracted core |
| kit-cell sequencer woken from a collapsed VDD_SEQ, cycles counted with WAKE = 2 (own row) | exactly 2 | 2 at all five corners | | met, extracted core |
| reset release after VDD_SEQ within 2 % of VDD (own row) | at least 0 ns | 6.93 ns | tt | met, extracted core |
| bitline split at SAE (own row) | at least 60 mV | 465.9 mV | sf_cold | met, schematic column |
| droop of the read cell's high-side bitline while SAE and the wordline are high (own row) | at most 200 mV | 163.9 mV | fs_hot | met, schematic column |
| rise above VDD of the read cell's low-side bitline until the wordline closes (own row) | at most 50 mV | 33.9 mV | fs_hot | met, schematic column |
| standby current, stretch | at most 80 nA | 115.7 nA | ff_hot | stretch, not met |
| hold SNM at 0.95 V, stretch | at least 100 mV | 199.9 mV | sf_cold | stretch, met |
| model standby against the settled transistor standby | at most 25 % | 2.02 % | tt | met, model fitted to block runs of the extracted core, transistors with the extracted core |
| model standby in sleep, every bit held (own row) | at most 160 nA | 116.0 nA | ff_hot | met, model |
| sequencer's self-checking bench in the model | 0 failures, at least 16 checks | 0 failures of 746 checks | | met, RTL in the model |
| sequencer's reset test in Icarus | 0 unknown outputs | 0 | | met, RTL |
| routed sequencer, worst setup and hold slack at the slow and fast Liberty with a 5 % derate | at least 0 ns | 13.248 ns setup, 0.106 ns hold | slow for setup, fast for hold | met, routed kit cells |
| routed sequencer, detailed route and antenna violations | at most 0 | 0 | | met, routed kit cells |

Further figures of the same run: sleep offset 236.1 mV at ff_hot and 293.7 mV at ss_cold (offset bench, nominal), VSSC when SLEEP falls within 0.4 mV of that offset at every corner, the control block's share of the standby current 14.0 nA and the sequencer's 1.0 nA, the whole macro's reduction (supply current awake and idle over the same in sleep) 6.48, standby current with CLK at 20 MHz in sleep 115.7 nA, unaddressed wordlines at most 36.0 mV, and a VSSC bounce of 7.2 mV in the access bench's whole-row reads at ss_cold, where the extraction has no wiring resistance. The standby bench held all 256 bits from the awake window to the end of the clocked sleep. The model gave 5.62, 0.61, 116.0, 3.05 and 31.71 nA at tt, ss_cold, ff_hot, sf_cold and fs_hot, against 5.51, 0.60, 115.71, 3.02 and 31.45 nA from the transistors, and offsets within 1.8 mV of theirs. The three planted faults of signoff/budlow.toml were caught: the sequencer switch's gate buffer fed from VDD_SEQ raised the model's standby to 230 nA at ff_hot, the row select gates that decode bit 0 alone raised the read bounce to 34.7 mV at ff_hot, and the wake counter compared one count early gave 29 failures in the sequencer's bench. The layout fault of signoff/core.toml failed LVS as before. The standby current is above the 110 nA design target of the plan, mostly because the two-stage sense amplifier draws about 1 nA more a column in sleep (note on its sleep current). `make corners` on the netlists of commit 2193c1b read all 256 bits in each of 5 function samples at tt, and 29 of 30 standby samples at ff_hot ran through with 114.1 to 128.9 nA and a reduction of 10.09 or more, no cell lost. Sample 23 stopped in the coarse supply ramp, so every macro-level bench now takes the fine one, and rerun with it the sample gave 119.3 nA. The seeded random sequence of 67 accesses read 464 bits at ss_cold and at sf_cold without an error or a stop. Runs outside CI, the crossed corners and the mismatch runs among them, are in doc/records.md. Among them, the retention sweep of `make sweep-vdd`, run in a clean clone of commit 59ef221, found the data held down to 0.21 V at ss_0 and to 0.31 V at ff_70 (worst of 30 samples of 32 probe cells, probes at the model's own offset), where the model draws 66.0 nA at ff_70 against 116 nA at 1.32 V. The model's standby stayed within 4 % of the transistors at 1.32 V at all nine corners of the sweep, and within 6.5 % at 0.84, 0.48 and 0.36 V at tt_27 and ff_70. `make seq` and `make datasheet` ran in a clean clone of commits d153e21 and b295bec, with the same figures as CI where they share a row.

### CPU time

The CI run took 1624 s on eight cores, and both configurations ended with SIGNOFF PASS. Each bench's runs took the CPU minutes below, from the times that signoff wrote each run's deck or command line and its log (scripts/run_times.py, which .ci/run prints), the runs of the three planted faults of signoff/budlow.toml included. A machine with two cores would need about half the sum in wall time. The clean-clone run of commit 2dc945f, before the read disturb and overshoot checks, took 1507 s and 174.1 minutes in all. Between the two runs, benches that did not change moved by up to 20 % either way (access 6.0 against 7.5 minutes, saoffset 11.0 against 9.4), so the sum moves by several percent from run to run. The snm bench's third sweep and the split bench's run at fs_hot are new in the table below.

| Bench | Runs | CPU minutes |
|---|---|---|
| macro | 5 | 85.4 |
| seqwake | 5 | 14.4 |
| model | 5 | 14.0 |
| snm | 300 | 13.2 |
| power | 1 | 10.6 |
| saoffset | 150 | 9.4 |
| access | 1 | 7.5 |
| standby | 1 | 7.2 |
| split | 3 | 5.7 |
| bounce, fault decoder_select_stack | 5 | 4.5 |
| bounce | 5 | 4.4 |
| wakeup | 1 | 3.6 |
| model, fault sequencer_switch_gate_supply | 1 | 3.0 |
| flow | 1 | 1.4 |
| offset | 5 | 1.1 |
| core_leakage | 1 | 0.3 |
| seq | 1 | 0.0 |
| seq, fault wake_count_early | 1 | 0.0 |
| all | 492 | 185.8 |

## Model

The real-number model (model/budlow_model.sv) is the analog macro at the level of spice/macro.spice without its sequencer. It writes and reads like the macro, blocks every access while ACC_EN is low, and carries the sleep latch, the footer, the sequencer's reset release and its supply switch. In sleep it solves the source line where the array's current equals that of the clamp and the footer, and draws the sum of the array's current, the core's other current (the footer's gate buffer and the junctions) and the periphery's. It has no source-line dynamics and draws no dynamic current.

The array's current per cell is the sum of four terms, with vs the source line, vc = VDD - vs and D(v) = 1 - exp(-v/vt):

| Term | Current |
|---|---|
| access device, low side | access_i0 exp((-(1 + body_effect + access_dibl) vs + access_dibl (VDD - 1.2 V)) / (n vt)) D(vc) |
| off pull-down | pulldown_i0 exp((-(body_effect + dibl) vs + dibl (VDD - 1.2 V)) / (n vt)) D(vc) |
| off pull-up | pullup_i0 exp(pullup_dibl (vc - 1.2 V) / vt) D(vc) |
| gate tunnelling of the on devices | gate_i0 exp(gate_slope (vc - 1.2 V) + gate_curvature (vc - 1.2 V)^2) |

The clamp draws clamp_i0 ln^2(1 + exp((vs - clamp_threshold_v) / (2 n vt))) D(vs), from weak into moderate inversion, and the footer footer_i0 exp(footer_dibl (vs - 0.3 V) / vt) D(vs). The periphery is tabulated by state, asleep and awake, against VDD, with the sequencer's supply where its switch's off current meets the sequencer's own leakage. At the cold corners the tunnelling term carries most of the array's current (note Array current at the cold corners is gate tunnelling).

The model bench (`python3 -m model.bench`, a command bench of signoff/budlow.toml) fits these at each corner from block runs of the same netlists. The extracted core runs in sleep with its source line held from 0 V to half the supply, at most 0.45 V, in 50 mV steps, at 1.32, 1.08, 0.84 and 0.6 V and at the corner's own supply, with probes on the clamp, the footer and every off pull-up. The periphery runs without the core, asleep and awake, as a DC sweep of the supply from 1.32 V down to 0.6 V in 0.12 V steps, started from the nodes of a run from power-up (note Periphery currents for the model, from transients and from lone operating points). The bench then runs the model in Icarus with the sequencer's RTL, and compares its standby current with a transistor standby of the whole macro. That run starts from the core's own operating point in sleep, with every cell and the source line set by .ic and the sleep latch set, and lasts until the source line drifts less than 1 mV in 20 us (note Source line dragged up by the supply ramp). `make model` runs it at all five corners and records the figures in doc/records.md.

## Use

| Command | What it does |
|---|---|
| `make typ` | builds the sequencer and the stimulus, then runs the whole macro at tt with the sequencer in co-simulation: checkerboard written, writes tried in sleep, 5 ms of sleep, wake and read-back |
| `make check` | builds everything from source, runs the tests and `signoff run` on each configuration in signoff/ |
| `make corners` | the rows that are too long for CI, from signoff/sweeps/corners.toml: the function sequence at tt with 5 samples, the standby bench at ff_hot with 30, the sense amplifier offset at fs_hot and ff_hot with 200 each, and a seeded random sequence of 67 accesses at ss_cold and sf_cold; about 50 minutes on eight cores and 370 minutes of CPU, recorded in doc/records.md |
| `make model` | the model bench at all five corners: block runs, fit, the model in Icarus and the settled transistor standby, recorded in doc/records.md (about 90 s of CPU a corner) |
| `make seq` | the sequencer's bench in the model, its reset test and the flow, as CI runs them, recorded in doc/records.md (about 1.5 CPU minutes) |
| `make datasheet` | the standby, access, power and wake-up benches at all five corners, a clock running in sleep at ff_hot and fs_hot, and the snm bench at ff_hot for the butterfly plot, recorded in doc/records.md with the plots of doc/datasheet.md (about 170 CPU minutes) |
| `make flow` | the sequencer's RTL through the stock OpenROAD flow on sg13g2_stdcell up to routing and the final report, in build/flow, then OpenSTA at the slow and fast Liberty with a 5 % derate, and the slacks and route violations that the flow bench prints (about 1.5 CPU minutes) |
| `make sweep-vdd` | the retention sweep of signoff/sweeps/retention.toml: the model bench at tt, ss and ff at 0, 27 and 70 C and 1.32 V, the fitted model in Icarus every 20 mV from 1.32 V down, the model bench with its transistor standby at 0.84, 0.48 and 0.36 V at tt_27 and ff_70, and a bisection on VDD with the snm bench's 30 samples for the data-loss supply, recorded in doc/records.md with CSV files for plotting in build/sweep |
| `make crossed` | each block's shortest bench at the crossed corners of signoff/sweeps/crossed.toml, recorded in doc/records.md |
| `make layout drc lvs pex` | draws the core with layout/core.py into build/layout/core.gds, with the resistance of its source line and ground return in build/layout/core_return.sp, then runs the kit's DRC, LVS and the capacitance extraction through signoff/core.toml |
| `make -f layout/layout.mk ties` | the worst distance on the GDS from a diffusion to its substrate or well tie, which the kit deck's LU.b test can't give |
| `signoff sim signoff/sweeps/studies.toml BENCH --corner NAME` | decks of single design questions: the control block's sleep current (control_sleep) and one column read back at the function bench's solver settings (readback) |

`make check` is the test command, and .ci/run calls it after installing what it needs.

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog (for the co-simulated sequencer and the model), Yosys (with read_slang built in), KLayout with its Python module (`$PYTHON_EXE`), Magic and Netgen, OpenROAD-flow-scripts under `$FLOW_HOME` with its platform ihp-sg13g2, OpenROAD and OpenSTA (`sta`), Python 3 with pytest and NumPy (and matplotlib for the plots of `make datasheet`), GNU make, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of the project. `signoff` simulates every row of the specification at its corners and samples and prints one verdict as its last line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: bitcell, source_driver, core, row_decoder, column_driver, sense_amp, column, control, sleep_control, macro, budlow |
| layout/ | the core's layout script, the tie-distance measure, the plot and the make targets (layout/layout.mk) |
| rtl/ | the sleep sequencer budlow_seq, its co-simulation wrapper, its build (rtl/seq.mk), and its benches in the model and for the reset test (rtl/bench) |
| flow/ | the sequencer's configuration, constraints and track and route settings for the stock OpenROAD flow, the script that runs it, and the OpenSTA script of its corner timing |
| benches/ | ngspice decks of the rows and of single design questions, the harness that every macro bench shares, the settled-source-line guard of the wake-up bench, and the model's block decks (benches/model) |
| scripts/ | the retention sweep, the stimulus programs, the per-cell blocks of the array benches, the converter of the synthesised sequencer to a SPICE netlist, the finder of the source-line and supply devices in a netlist, the CPU minutes of a signoff run, and the reader of the flow's timing and route reports |
| measure/ | hold and read SNM, access time, standby current, active power, the function read-back and the data-loss supply, in Python |
| model/ | the real-number model of the macro and its bench in SystemVerilog, and the model bench in Python: block runs, fit, the transistor standby and the record |
| tests/ | tests of the measurements, generators, layout measures, the model and its fit, and the sequencer; tests/cases holds their inputs and tests/faults the planted faults, one in the layout, two in circuits and one in the logic |
| signoff/ | the macro's configuration, the drawn core's configuration (core.toml), the copy of the locked limits, the pending list, and the configurations run outside CI (signoff/sweeps) |
| doc/ | the design review table, the records of runs outside CI, the layout plot, and doc/notes, one note for every design failure met on the way |
