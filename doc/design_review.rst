Design review
=============

The plan was reviewed before design work by reading the requirements and the
architecture, with cases worked by hand (R1 to R10), and a second reading of the
plan added A1. The first cut was then read as a design review: its netlists,
benches, measurement code and the results of its CI run at every corner and
sample (F1 to F13). The drawn core was read the same way, with its layout
script and GDS and a few scratch decks (F14 to F26). Each finding holds for the
design as it was, and the design carries its fix. The last column gives the
state from one run, the clean-clone CI run of commit bb4c1d0
(build/signoff/budlow/spec/table.md), unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Now
   * - R1
     - Inputs that change at the falling CLK edge reach the bitlines while the
       wordline and the write drivers of the previous word are still on, so a
       write of inverse data to the next row corrupts the open row.
     - serious
     - The access is a self-timed pulse inside the high phase of CLK (5 loaded
       delay stages). The precharge restarts before CLK falls, which sets the
       minimum CLK high time.
     - Macro bench at every corner: the checkerboard is written to consecutive
       rows with A, D and WE changing exactly at the falling edge, the peak of
       every unaddressed wordline is printed (wl_unaddressed_peak_mv), and all
       256 bits are read back.
     - passes at all five corners: 0 bit errors of 256, unaddressed wordlines
       peak at 23.7 to 36.0 mV on the extracted core
   * - R2
     - A system that stops CLK when READY falls removes the edge that turns the
       footer off, and the array leaks with its source line grounded.
     - serious
     - SLEEP_ACK rises on the falling edge that drops READY and sets an always-
       on sleep latch, which turns the footer off.
     - Standby bench: CLK stops right after the falling edge of the cycle that
       samples SLEEP, and the source line settles at the offset (offset_mv).
       The macro bench stops CLK two cycles later, after the writes tried in
       sleep.
     - passes: offset_mv 236.1 mV at ff_hot with CLK stopped right after the
       edge
   * - R3
     - With a pull-up at a quarter of the NMOS leakage the offset settles near
       0.22 V and the leakage reduction is 2.85 to 3.1 at ff_hot.
     - serious
     - Pull-up 0.15/1.2 um, which leaks 1/67 of the cell's grounded NMOS
       leakage at ff_hot. Clamp 0.30/0.13 um.
     - Standby bench at ff_hot prints reduction and offset_mv. The 30-sample
       mismatch run of the standby bench is in make corners.
     - reduction 11.53 and offset 236.1 mV on the extracted core; over 30
       samples of make corners (doc/records.md, the netlists of commit
       2193c1b) 10.09 to 14.23 and 197.0 to 261.9 mV, with 114.1 to 128.9
       nA; sample 23 stopped in the coarse supply ramp and, rerun with
       the fine ramp that the bench now has, gave 119.3 nA and 12.05
   * - R4
     - Probe cells on the core's own source line lift it during the sweep.
     - serious
     - The probes sit on their own source node, held by a bench source at the
       largest offset. The core has left the snm deck (note SNM bench without
       the core), so no probe current can reach its source line. Each
       corner's own offset is judged against the probes' offset by the row
       offset_below_largest on the offset bench.
     - The snm deck holds no core. offset_below_largest at every corner.
     - passes: the snm deck holds no core, and offset_below_largest is met at
       every corner, 224.6 to 293.7 mV against 367 mV
   * - R5
     - Seven powered kit flip-flops add 100 to 145 nA at ff_hot, which no run
       counts.
     - serious
     - The sequencer is fed through a PMOS switch that opens in sleep, with an
       always-on latch, isolation of its outputs and a reset on wake.
     - Standby bench on the macro with the synthesised sequencer prints
       i_sleep_na and the sequencer's share i_seq_na.
     - i_seq_na 1.0 nA in a 115.7 nA standby current
   * - R6
     - At the cold corners the source line needs milliseconds to settle, so a
       clocked sleep of microseconds never reaches the offset.
     - serious
     - The macro bench stops CLK and sleeps 5 ms at every corner, with a
       maximum step of 10 us. The standby bench starts from the data that the
       array powers up with instead of writing it, and checks that every cell
       holds it to the end. The model bench's transistor standby starts the
       whole macro from the core's own operating point in sleep and runs
       until VSSC drifts less than 1 mV in 20 us.
     - Macro bench prints vssc_at_wake_mv at every corner, to be within 10 mV
       of offset.offset_mv. Standby bench prints cells_lost and stops unless
       all 256 cells held.
     - passes: VSSC at the release within 0.4 mV of the offset bench at every
       corner; no cell lost at ff_hot; no cell lost in the 30 standby
       samples of make corners; the model bench's transistor standby ended
       within 2.5 mV of the core's operating point at every corner
   * - R7
     - A clock running in sleep costs microamperes in a powered sequencer.
     - serious
     - The sequencer is unpowered in sleep, the clock reaches only the first
       gate of the control block, and a falling SLEEP wakes the macro without
       the clock.
     - Standby bench prints i_sleep_clk_na with CLK at 20 MHz in sleep. The
       macro bench keeps CLK stopped until 25 ns after SLEEP falls.
     - i_sleep_clk_na 115.71 nA, the same as with CLK stopped to the printed
       digits
   * - R8
     - The benches at the plan's CPU limits miss the 30-minute CI target.
     - serious
     - One snm or saoffset sample at most 5 s, the macro bench at most 10
       minutes. The snm deck no longer holds the core, and the power program
       is shorter.
     - CI prints its run time and the CPU minutes of each bench's runs.
     - not met (pending): an snm sample takes 2.6 s and a saoffset sample 3.8 s,
       within 5 s, but one function run takes 17.3 minutes against 10,
       and power, access, standby and wake-up take 10.6, 7.5, 7.2 and 3.6
       minutes against 3. CI took 1624 s, within the 30-minute aim, and
       186 CPU minutes with the model bench (14.0), the sequencer's bench
       and flow (1.4) and the three planted faults (7.5)
   * - R9
     - The inverter row of the kit notes was labelled with the wrong input.
     - minor
     - Corrected in the kit notes.
     - none needed
     - closed
   * - R10
     - Thirty-two probes reach only about 2 sigma in one sample.
     - minor
     - The row takes the worst over 30 samples of 32 probes.
     - snm row as locked
     - passes
   * - A1
     - A cell that reads correctly at nominal can flip at a few sigma when its
       wordline opens, and hold SNM is taken with the wordline low, so no row
       sees it.
     - serious
     - The snm bench also sweeps the probes with the wordline at VDD, both
       bitlines at the 50 mV bound of the precharge's overshoot above VDD
       and VSSC at the 30 mV bound of the read bounce. The access device is
       0.15/0.25 um for read stability.
     - The project's row read_snm, at least 50 mV for the worst of 30 samples
       at every corner. The access bench prints the bounce of a whole-row read.
     - passes: read SNM 69.4 mV at ff_hot, read bounce 7.9 to 14.4 mV in the
       bounce bench, overshoot 31.5 to 33.9 mV in the split bench
   * - F1
     - The sense amplifier offset sigma is 14.0 mV at ff_hot, close to the 15
       mV limit, and the latch NMOS pair gives 72 % of the variance.
     - serious
     - A two-stage amplifier: a preamplifier with a weak tail feeds the latch
       through a PMOS pair, so the latch is isolated from the input pair until
       the preamplifier has gained. The variance shares before and after are in
       the note on the offset variance.
     - saoffset row at every corner with 30 samples, and the project's row
       bitline_split, at least six times the 10 mV target at ss_cold and
       sf_cold.
     - passes: sigma 5.20 to 6.58 mV (fs_hot) over the five corners, split 465.9
       mV at sf_cold
   * - F2
     - The hold SNM bench held its probes at its own corner's offset, not at
       the largest.
     - serious
     - The probes are held at 367 mV at every corner, the offset at ss_cold and
       1.08 V with the clamp 4.5 sigma high, a value written once in the deck.
       The bench prints its own offset and fails when that is higher.
     - snm row at every corner.
     - passes: hold SNM 249.7 mV at ff_hot; the offset bench's own offsets are
       at most 293.7 mV
   * - F3
     - ready_covers_wake could not fail for a sequencer fault, because CLK
       stayed stopped 200 ns after SLEEP fell.
     - serious
     - The macro bench runs with WAKE = 0 and restarts CLK 25 ns after SLEEP
       falls.
     - Macro bench, ready_margin_ns at every corner.
     - passes: 47.09 to 48.66 ns, about one period less the wake-up
   * - F4
     - The kit-cell sequencer was never woken from a collapsed VDD_SEQ.
     - serious
     - A bench on budlow with the synthesised sequencer, asleep from power-up
       with VDD_SEQ at 0 V, woken with CLK at 20 MHz and WAKE = 2.
     - The project's rows seq_wake_count and seq_release_margin at every
       corner.
     - passes: 2 cycles at all five corners, release margin 6.93 ns or more
   * - F5
     - The function run at sf_cold stopped with a time step too small where
       READY rose.
     - serious
     - The macro decks run at reltol 1e-3 and wake with WAKE = 0. The stop at
       sf_cold itself was not reproduced. Stops of the same kind were found
       where many latches switch in one step (the array at power-up, the
       sleep control's release of the sequencer's reset), and breakpoints
       there mend them: the macro bench ramps its supply with a corner every
       0.5 ns and the standby bench places breakpoints from 100 to 250 ns.
       Their deeper cause is not confirmed: a reading of the ngspice sources
       suggests that a failed Newton solve of the OSDI transistors leaves every
       retry at the same bad start (note Function run at a trtol lowered by
       the co-simulated sequencer).
     - function_corners, function_corners_coverage and ready_covers_wake at
       every corner.
     - passes at all five corners, and in the 5 mismatch samples of make corners
       at tt
   * - F6
     - The access measure took the first crossing of Q, and the far cell was
       read only as a one.
     - serious
     - The measure takes the last crossing towards the level before the next
       edge. The access program reads the far cell as a one and as a zero.
     - Test case of a bouncing output, and the access bench.
     - passes: the bouncing case gives 3.0 ns, access time 4.336 ns at ss_cold
   * - F7
     - Guards were computed and dropped in the wake-up and offset benches.
     - moderate
     - The wake-up bench quits when VSSC is not above 100 mV before the
       release, and the offset bench when a start value or a count of held
       cells is off.
     - The benches themselves.
     - no guard fired in the run
   * - F8
     - The review table claimed passes from runs it did not name.
     - moderate
     - Each state is restated from the one run named above this table.
     - this table
     - done
   * - F9
     - The standby windows were typed by hand in the configuration.
     - moderate
     - The bench copies the stimulus program's marks and the measurement takes
       its windows by name, with a check that SLEEP and CLK hold inside each
       window.
     - A test that fails when a window leaves its state.
     - passes
   * - F10
     - Branches of the measurement code were untested and the SNM cases had no
       generator.
     - minor
     - Tests of the zero threshold, a window with one sample, sweeps from VSSC
       and unpaired probe columns, and a generator of the SNM cases.
     - pytest
     - passes: 196 tests
   * - F11
     - CI took about 60 minutes because the function runs started late and took
       40 minutes each.
     - serious
     - The lock lists the function rows first. The function program has five
       fewer cycles and the decks run at reltol 1e-3. The standby bench no
       longer writes the array. The macro-level benches factor with KLU
       instead of Sparse 1.3, and the function bench runs at xtrtol 2 instead
       of the trtol of 1 that XSPICE devices impose, which takes 18 % fewer
       Newton iterations; trtol 7 and chgtol 1e-13 stopped runs at some
       corners, so they are not used.
     - CI prints its run time.
     - passes: each function run took at most 17.3 minutes, within 20, and CI 1624 s
   * - F12
     - The leakage reduction owes much to the lengthened access device, which
       leaks more with the source line grounded.
     - minor
     - No change to the cell. The datasheet gives the idle current awake beside
       the reduction.
     - datasheet
     - done: the datasheet gives the idle current awake, 20.5 nA at tt and
       750 nA at ff_hot, beside the array's reduction of 5.18 and 11.53 and
       the macro's of 3.72 and 6.48 (make datasheet runs of b295bec)
   * - F13
     - The wake-up time was quantized to 1 ns.
     - minor
     - One trig and targ measure gives the delay in full precision. The macro
       bench takes its READY margin and wake time the same way.
     - wakeup and macro benches
     - passes: wake-up 3.401 ns at ss_cold, READY margin from one measure
   * - F14
     - The footer's ground return was as resistive as the footer: 16 finger
       sources on a 0.20 um Metal1 rail 64 um long, one via stack at its end
       and a 40 um Metal3 strap to the VSS pin, about 39 ohm (65 ohm high)
       beside the footer's 65 ohm at ss_cold. A whole-row read bounced VSSC by
       47 to 55 mV with the wiring, against read SNM probes held at 30 mV.
     - serious
     - Metal2 over the footer's source rail with via arrays at every finger,
       four cuts at every strap crossing, the VSS pin beside the footer, and a
       footer of 32 um in 32 gates (note The footer's ground return and the
       middle tie row). layout/core.py computes the return and the source
       line's resistance from its own rails and vias: 0.935 and 0.760 ohm
       typical, 1.206 and 1.342 ohm high, 2.55 ohm in all against a tenth of
       the footer's 27.4 ohm at ss_cold.
     - The bounce bench: extracted core, a whole row read through the
       columns' own precharge and the decoder's own driver, both high
       resistances at the core's VSS pin, quitting unless all 16 pairs split
       by 100 mV. The project's row read_bounce, at most 30 mV at every
       corner. The layout fault, remade on the repaired script.
     - passes: bounce 7.9 to 14.4 mV over the five corners (ff_hot worst) with
       2.55 ohm at the VSS pin; signoff/core.toml passes DRC, LVS and the
       remade layout fault
   * - F15
     - The power bench checked no function, and its window was typed by hand.
     - serious
     - The power bench writes Q and CLK, and measure.power runs the read check
       of measure.function over its program and averages the power over the
       window between the program's two marks. The program has one warm-up
       pair and WAKE = 0, so the run is 0.855 us long instead of 1.1 us.
     - The project's rows power_function (at most 0 bit errors) and
       power_function_coverage (80 bits, the program's five reads) at tt.
     - passes: 0 bit errors of 80 at tt, active power 46.2 uW over the marked
       window
   * - F16
     - The periphery drew two thirds of the standby current, and five control
       drivers whose outputs sit low in sleep had single minimum-length
       pull-ups, about 13 nA at ff_hot.
     - serious
     - xstart, xpulseb, xlate1, xpre and xpred take stacked pull-ups, wider so
       their edges keep their speed (note Single pull-ups of the control
       drivers that sit low in sleep). The control block alone fell from 21.0
       to 14.5 nA at ff_hot. The sleep header of the periphery for the 80 nA
       stretch is later work.
     - The standby bench prints the control block's share (i_control_na, the
       channel current of every control device with a diffusion on VDD) and
       the whole macro's reduction (macro_reduction, supply current awake and
       idle over the same in sleep) beside the array's.
     - i_control_na 14.0 nA at ff_hot (21.0 nA before), whole macro's reduction
       6.48, standby 115.7 nA; access time 4.336 ns and split 465.9 mV.
       The 80 nA stretch is not met
   * - F17
     - The wake-up guard passed a source line a third of the way up, and the
       READY margin took READY's last rise.
     - moderate
     - The wake-up bench extrapolates VSSC's settled value from three samples
       1 ms apart and quits where the release finds it below 95 % of that
       (benches/settled.ctl, tested in ngspice). The macro bench takes READY's
       first rise after the release.
     - wakeup and macro benches; pytest of the guard
     - passes: VSSC 293.69 mV at the release against a settled 293.70 mV at
       ss_cold; READY margin 47.09 ns or more
   * - F18
     - core_leakage printed settle_mv and checked nothing.
     - moderate
     - It quits where the source line moved by more than 1 mV over its last
       two windows, or where fewer than 256 cells hold their data (note Core
       leakage bench without guards).
     - core_leakage bench, in signoff/core.toml
     - passes: the guards did not fire (settled within 1 mV, 256 cells held)
   * - F19
     - The 256-cell blocks of four decks were typed in by hand.
     - minor
     - scripts/array_blocks.py writes them beside the start states into
       build/stim from the stimulus program's power-up pattern.
     - pytest of the generator
     - passes in pytest; the offset, core_leakage and split figures are the same
       with the generated blocks
   * - F20
     - saoffset held its bitlines from sources, so the input pair's kickback
       was left out.
     - minor
     - The bitlines are released 0.1 ns before SAE and float on the
       column's capacitance (an inner bitline's 8.44 fF of wire and 16 cells)
       while SAE is high (note Sense amplifier offset with floating
       bitlines). The kickback showed two more cases. The edge columns' BL
       carried 1.1 to 1.2 fF less wire than BLB, a systematic offset of up to
       10.9 mV, so edge tracks now run beside BL0 and BL15 (note Edge column
       bitline balance). In a read the kickback droops the open cell's
       high-side bitline, so the snm bench also sweeps its probes with both
       bitlines 200 mV below VDD (note Read disturb from the sense
       amplifier's kickback).
     - saoffset row at every corner, read_disturb_snm and read_droop_held
     - passes: sigma 5.20 to 6.58 mV (fs_hot) over the five corners, edge
       bitlines 8.45 fF against 8.44 fF, read SNM with the droop 77.6 mV at
       ff_hot, droop at most 163.9 mV (fs_hot)
   * - F21
     - The 10 mV design target was claimed from 30 samples.
     - minor
     - The README gives the sample figure, and make corners records 200
       samples at fs_hot and ff_hot.
     - doc/records.md
     - passes: 200 samples give 6.10 mV at fs_hot and 5.91 mV at ff_hot, sample
       figures (make corners, doc/records.md)
   * - F22
     - The kit deck's LU.b test passes any strip that touches a tie, and the
       worst N+ lay 19.80 um and the worst P+ 18.87 um from a tie.
     - minor
     - A tie row across the middle of the array. layout/ties.py measures the
       worst distances on the GDS.
     - pytest runs layout/ties.py on the drawn core; signoff/pending keeps a
       'tool:' row while the kit deck can't check it
     - passes: 10.45 um from N+ to a substrate tie and 9.51 um from P+ to a well
       tie, against 20 um
   * - F23
     - Q's cross-coupling wire was straight and QB's jogged, 0.79 against
       0.87 fF.
     - minor
     - Q gets a stub that climbs as high as QB's route.
     - LVS and the function rows
     - passes LVS and the function rows; Q 0.908 fF and QB 0.924 fF in the
       extraction
   * - F24
     - Stale figures and statements in notes and comments, usage summaries
       at the head of the measurement and script files.
     - minor
     - Restated from the runs named in each note, and trimmed.
     - reading
     - done: the wire-load, LVS, footer and sequencer notes and the clamp,
       gate buffer and latch comments restated from the runs they name, and
       the usage summaries trimmed from the measure and script files
   * - F25
     - The time-step stops were not gone, and the schematic blocks had no
       wire loads on their internal nodes.
     - serious
     - Estimated wire loads on the internal nodes of every schematic block
       (note Estimated wire loads of the schematic blocks). A minimal deck
       (benches/readback.sp) stops at ss_cold and tt with and without them,
       where a long time step ends exactly on a CLK edge. Breakpoints 2, 1,
       0.5 and 0.25 ns before every rising CLK edge mend it there, and every
       macro-level bench now has them (note Time step too small at the first
       access after idle cycles). The cause inside ngspice is not found.
     - a seeded random sequence of 67 accesses over all rows at ss_cold and
       sf_cold in make corners (doc/records.md)
     - the wire loads are in; the seeded sequence ran through at ss_cold and
       sf_cold with 0 errors of 464 bits each (make corners,
       doc/records.md); the cause inside ngspice is not found, so a stop
       stays possible
   * - F26
     - The datasheet named no load on Q, though the access time grows with
       it.
     - minor
     - The datasheet and README name the output load of the macro benches.
     - reading
     - done
