Design review
=============

The plan was reviewed before design work by reading the requirements and the
architecture, with cases worked by hand (R1 to R10), and a second reading of the
plan added A1. The first cut was then read as a design review: its netlists,
benches, measurement code and the results of its CI run at every corner and
sample (F1 to F13). Each finding holds for the design as it was, and the design
carries its fix. The last column gives the state from one run, the clean-clone
CI run of commit {CI_COMMIT} (build/signoff/budlow/spec/table.md), unless the
row names another run.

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
       delay stages, about 6.5 ns from CLK to the precharge restart at
       ss_cold). The precharge restarts before CLK falls, which sets the
       minimum CLK high time.
     - Macro bench at every corner: the checkerboard is written to consecutive
       rows with A, D and WE changing exactly at the falling edge, the peak of
       every unaddressed wordline is printed (wl_unaddressed_peak_mv), and all
       256 bits are read back.
     - passes at tt, ss_cold, ff_hot and fs_hot in the CI run: 0 bit errors of
       256, unaddressed wordlines peak at 11.6 to 19.1 mV. The sf_cold run
       stops at 5.00173 ms with a time step too small (pending)
   * - R2
     - A system that stops CLK when READY falls removes the edge that turns the
       footer off, and the array leaks with its source line grounded.
     - serious
     - SLEEP_ACK rises on the falling edge that drops READY and sets an
       always-on sleep latch, which turns the footer off.
     - Macro bench stops CLK two cycles after that edge and prints VSSC when
       SLEEP falls (vssc_at_wake_mv).
     - passes: vssc_at_wake_mv 232.8 to 294.9 mV at tt, ss_cold, ff_hot and
       fs_hot (CI run) and 293.0 mV at sf_cold (an earlier sim macro)
   * - R3
     - With a pull-up at a quarter of the NMOS leakage the offset settles near
       0.22 V and the leakage reduction is 2.85 to 3.1 at ff_hot.
     - serious
     - Pull-up 0.15/1.2 um, which leaks 1/67 of the cell's grounded NMOS
       leakage at ff_hot. Clamp 0.30/0.13 um.
     - Standby bench at ff_hot prints reduction and offset_mv. The 30-sample
       mismatch run of the standby bench has not been run yet.
     - reduction 11.65 and offset 243 mV (sim standby ff_hot)
   * - R4
     - Probe cells on the core's own source line lift it during the sweep.
     - serious
     - The probes sit on their own source node, which a bench follower holds
       at the core's VSSC.
     - snm bench prints VSSC at the start, trip point and end of the sweep. One
       probe against 32 for the same cell was compared once (351.443 against
       351.446 mV hold SNM, ss_cold, seed 1).
     - passes
   * - R5
     - Seven powered kit flip-flops add 100 to 145 nA at ff_hot, which no run
       counts.
     - serious
     - The sequencer is fed through a PMOS switch that opens in sleep, with an
       always-on latch, isolation of its outputs and a reset on wake.
     - Standby bench on the macro with the synthesised sequencer prints
       i_sleep_na and the sequencer's share i_seq_na.
     - i_seq_na 1.0 nA in a 104.5 nA standby current
   * - R6
     - At the cold corners the source line needs milliseconds to settle, so a
       clocked sleep of microseconds never reaches the offset.
     - serious
     - The macro bench stops CLK and sleeps 5 ms at every corner, with a
       maximum step of 10 us.
     - Macro bench prints vssc_at_wake_mv at every corner; ready_margin_ns has
       no value where VSSC never passed 20 mV.
     - passes: vssc_at_wake_mv within 0.02 mV of offset_mv at every corner
       (CI run, and an earlier sim macro at sf_cold); the earlier low values
       came from the zero-width edges of the stimulus
   * - R7
     - A clock running in sleep costs microamperes in a powered sequencer.
     - serious
     - The sequencer is unpowered in sleep, the clock reaches only the first
       gate of the control block, and a falling SLEEP wakes the macro without
       the clock.
     - Standby bench prints i_sleep_clk_na with CLK at 20 MHz in sleep. The
       macro bench wakes with CLK stopped until 200 ns after SLEEP falls.
     - i_sleep_clk_na 104.6 nA against 104.5 nA with CLK stopped
   * - R8
     - The benches at the plan's CPU limits miss the 30-minute CI target.
     - serious
     - One snm or saoffset sample at most 5 s, the macro bench at most 10
       minutes.
     - CI prints its run time; signoff's logs give the time of each run.
     - not met: snm about 11 s a sample, function bench about 38 minutes,
       power 11, standby 16 and access 7 (wall time of sim runs with eight
       simulations sharing eight cores)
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
     - The snm bench also sweeps the probes with wordline and bitlines at VDD
       and VSSC at the 30 mV bound of the read bounce. The access device was
       lengthened to 0.15/0.25 um for read stability. The project's own row
       read_snm asks at least 50 mV for the worst of 30 samples at every corner.
     - snm bench, read_snm_mv
     - passes
