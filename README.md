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
sleep. Every analog block is hand-written SPICE on the kit's lv MOS.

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

Every figure is simulated on the schematic with estimated wire loads; the core is not drawn yet. Unless a row says otherwise, each figure comes from the CI run of `make check` on a clean clone of commit 826e8e1 (the table that signoff wrote in build/signoff/budlow/spec/table.md), with 30 mismatch samples where the row has samples.

| Row | Limit | Figure | Worst corner | State |
|---|---|---|---|---|
| standby current, sleep, checkerboard held | at most 160 nA | 105.0 nA | ff_hot | met on the schematic, extracted core pending |
| leakage reduction, array | at least 3 | 11.65 | ff_hot | met on the schematic, extracted core pending |
| hold SNM in sleep, worst of 30 samples of 32 cells, 1.08 V | at least 100 mV | 283.9 mV | ff_hot | met |
| read SNM, worst of 30 samples of 32 cells, 1.08 V (own row) | at least 50 mV | 74.8 mV | ff_hot | met |
| read access time, far row and column | at most 5 ns | 3.78 ns | ss_cold | met on the schematic, extracted core pending |
| wake-up, SLEEP fall to VSSC within 20 mV | at most 20 ns | 2 ns | ss_cold | met |
| sense amplifier offset sigma, 30 samples | at most 15 mV | 14.0 mV | ff_hot | met (design target 10 mV missed at the fast corners) |
| active power, reads and writes at 20 MHz | at most 60 uW | 35.8 uW | tt | met |
| sleep offset start-up spread | at most 10 mV | 0.0003 mV | ss_cold | met |
| function at tt, 256 bits read back | 0 errors, 256 bits | 0 errors, 256 bits | tt | met |
| function at every corner | 0 errors, 256 bits | 0 errors, 256 bits at tt, ss_cold, ff_hot and fs_hot | sf_cold | pending: the sf_cold run stops at 5.00173 ms with a time step too small |
| READY covers wake-up | at least 0 ns | 348 ns | tt, ss_cold, ff_hot and fs_hot | pending for sf_cold, as above |
| standby current, stretch | at most 80 nA | 105.0 nA | ff_hot | stretch, not met |
| hold SNM at 0.95 V, stretch | at least 100 mV | 239.1 mV | sf_cold | stretch, met |
| model agreement, sequencer bench, reset test, flow | | not built | | pending |

Further figures of the same run: sleep offset 243.0 mV at ff_hot and 294.9 mV at ss_cold, the sequencer's share of the standby current 1.0 nA, standby current with CLK at 20 MHz in sleep 105.0 nA, VSSC when SLEEP falls within 0.02 mV of the offset bench at tt, ss_cold, ff_hot and fs_hot, and unaddressed wordlines at most 19.1 mV. The CI run took 3200 s on 8 cores, above its 45-minute target (pending). The VSSC bounce of a whole-row read, 20.6 mV at ss_cold, comes from a scratch run of the core.

## Use

| Command | What it does |
|---|---|
| `make typ` | builds the sequencer and the stimulus, then runs the whole macro at tt with the sequencer in co-simulation: checkerboard written, writes tried in sleep, 5 ms of sleep, wake and read-back |
| `make check` | builds everything from source, runs the tests and `signoff run` on each configuration in signoff/ |
| `make corners` | every row at its corners and samples, with the long mismatch runs: the function sequence at tt with 5 samples and the standby bench at ff_hot with 30 (signoff/sweeps/corners.toml), about 10 hours of CPU |
| `make crossed` | each block's shortest bench at the crossed corners of signoff/sweeps/crossed.toml, recorded in doc/records.md |
| `make layout drc lvs pex` | draws the core with layout/core.py into build/layout/core.gds, then runs the kit's DRC, LVS and the capacitance extraction through signoff/core.toml |

`make check` is the test command, and .ci/run calls it after installing what it needs.

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, Yosys (with read_slang built in), KLayout with its Python module (`$PYTHON_EXE`), Magic and Netgen, Python 3 with pytest and NumPy, GNU make, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of the project. `signoff` simulates every row of the specification at its corners and samples and prints one verdict as its last line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: bitcell, source_driver, core, row_decoder, column_driver, sense_amp, column, control, sleep_control, macro, budlow |
| layout/ | the core's layout script, its plot and its make targets (layout/layout.mk) |
| rtl/ | the sleep sequencer budlow_seq, its co-simulation wrapper and its build (rtl/seq.mk) |
| benches/ | ngspice decks of the rows, and the harness that every macro bench shares |
| scripts/ | the stimulus programs, the converter of the synthesised sequencer to a SPICE netlist and the finder of the source-line devices in a netlist |
| measure/ | hold and read SNM, access time, standby current and the function read-back, in Python |
| tests/ | tests of the measurements and of the sequencer; tests/cases holds their inputs |
| signoff/ | the macro's configuration, the drawn core's configuration (core.toml), the copy of the locked limits, the pending list, and the sweeps run outside CI |
| doc/ | the design review table, the records of runs outside CI, the layout plot, and doc/notes, one note for every design failure met on the way |
