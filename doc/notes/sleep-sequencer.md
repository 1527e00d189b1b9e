# Sleep sequencer and sleep control

## Sequencer

budlow_seq (rtl/budlow_seq.sv) has seven flip-flops. Five work on the rising edge of CLK: the sampled SLEEP and a four-bit wake counter. Two work on the falling edge: the ready and acknowledge outputs. SEQ_RST_N clears all seven asynchronously and also gates the three outputs, so they are low while reset is low.

| State | SLEEP_ACK | READY_SEQ, ACC_EN_SEQ | Left when |
|---|---|---|---|
| waking | 0 | 0 | the counter reaches WAKE (0 counts as 1), READY_SEQ rises on the next falling edge |
| ready | 0 | 1 | SLEEP is sampled high |
| acknowledged | 1 | 0 | SLEEP is sampled low (back to waking) or the latch resets the sequencer |

Every rising edge that samples SLEEP low in the waking state counts, including the first one after reset and the one that ends a short SLEEP pulse. SLEEP sampled high clears the counter in any state.

The netlist in build/seq/budlow_seq.spice is made by `make -f rtl/seq.mk seq-build` (Yosys onto the typical sg13g2_stdcell Liberty, then scripts/seq_netlist.py). Its ports are `CLK SEQ_RST_N SLEEP WAKE0 WAKE1 WAKE2 WAKE3 ACC_EN_SEQ READY_SEQ SLEEP_ACK VDD VSS`, and each instance lists its pins in the order of the kit's sg13g2_stdcell.spice subcircuit.

## Co-simulation

rtl/budlow_seq_cosim.sv wraps the sequencer in one input and one output vector for d_cosim. d_cosim fills a vector most significant bit first, so the instance lists its nodes as `[WAKE3 WAKE2 WAKE1 WAKE0 SLEEP SEQ_RST_N CLK]` and `[SLEEP_ACK READY_SEQ ACC_EN_SEQ]`. The wrapper holds each input at its last known level, so an adc_bridge with a gap between in_low and in_high gives one edge a transition. A deck names the image as `$ROOT/build/seq/budlow_seq_cosim.vvp`.

## Sleep control

spice/sleep_control.spice is on the always-on VDD.

| Part | Devices | Reason |
|---|---|---|
| sleep latch | complex gate LATCH_N and inverter LATCH | set by SLEEP_ACK while SEQ_RST_N is high, cleared by a low SLEEP or RST_N, which wins. Pull-ups are 0.5 um long because they are off in sleep |
| footer enable | inverter LATCH to SLP_N, PMOS 0.3/0.4 | off PMOS in sleep, still 0.7 ns from latch to SLP_N at ss_cold |
| supply switch | PMOS 6/0.4, two fingers | drop at the clock edge under 10 % of VDD, off current inside the sequencer's share |
| decoupling | kit MIM capacitor, 20 um by 20 um (about 0.6 pF), on VDD_SEQ | supplies about 100 fC at each clock edge, draws nothing once VDD_SEQ has collapsed |
| isolation | NAND with a two-high SLP_N stack, then inverter | a floating input finds its pull-down stack off and its pull-up in parallel with an on device |
| reset release | NAND HOLD, slow inverter (PMOS 0.15/4 into an NMOS gate 1.5/1.5), inverter, NOR | asserts SEQ_RST_N through the NOR at once, releases it after the slow stage |

SLEEP_ACK is ANDed with SEQ_RST_N inside the latch because the sequencer's outputs are undefined while VDD_SEQ ramps (SLEEP_ACK reached 0.19 V at ss_cold in build/scratch/seq/seq_wake_ss.sp). Without it, a wake by RST_N with SLEEP still high could set the latch again.

## Results

Scratch runs under build/scratch/seq, made by mkdeck.py there, with the synthesised netlist on VDD_SEQ and CLK at 20 MHz. The ramp is measured from the fall of LATCH to VDD_SEQ at 98 % of VDD, starting from VDD_SEQ at 0 V (the wake decks set it by .ic with the latch set).

| Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| VDD_SEQ ramp to 98 % | 5.6 ns | 6.5 ns | 5.2 ns | seq_wake_* |
| SEQ_RST_N release after LATCH falls | 11.9 ns | 14.9 ns | 11.6 ns | seq_wake_* |
| release margin over the ramp | 6.4 ns | 8.5 ns | 6.4 ns | seq_wake_* |
| lowest VDD_SEQ while clocked | 1.121 V | 1.016 V | 1.219 V | seq_wake_* |
| sleep current, sleep_control and sequencer | | | 2.60 nA | seq_leak_ff |
| VDD_SEQ in sleep, settled | | | 3.4 mV | seq_leak_ff |

The whole sequence ran at tt (seq_full_tt.sp, 20 us of sleep) and at ss_cold (seq_full_ss2.sp, 5 us of sleep) with WAKE = 2: reset release, READY two rising edges later, SLEEP sampled, SLEEP_ACK and the latch on the same falling edge, SEQ_RST_N low 1.3 ns (tt) and 2.0 ns (ss_cold) after SLEEP_ACK, CLK stopped, SLEEP falling, VDD_SEQ ramp, release and READY two rising edges after CLK restarts. VDD_SEQ fell only to 0.89 V (tt) and 0.98 V (ss_cold) in those sleeps, because the unpowered cells leak a few nanoamperes or less there. The wake decks above start from 0 V to cover the longest ramp.

## Bench around the macro model

rtl/bench/budlow_seq_model_bench.sv places budlow_seq inside the real-number model of the macro (model/budlow_model.sv), wired as in spice/budlow.spice, and runs in Icarus. CLK runs at 20 MHz and every other input changes when CLK falls, as in the macro benches. WAKE changes only while the sequencer is held in reset, because the counter compares with it on every edge. The bench expects READY to rise on the falling edge after the max(WAKE, 1)-th rising edge that the sequencer sees out of reset, and to stay low until then.

| Case | Checked |
|---|---|
| reset from time zero, then release | outputs low and known under reset, READY after the count (WAKE = 3) |
| sleep entry and exit, WAKE = 0 to 15 | READY held until the falling edge after SLEEP is sampled, latch set, footer off, sequencer in reset, source line at its offset, footer on at once when SLEEP falls, READY and ACC_EN after exactly the count, all 16 words read back |
| accesses in sleep | a write of inverse data leaves the word unchanged, a read leaves Q unchanged |
| SLEEP high for one cycle | latch never set, a write in the sampling cycle kept, READY back after one wake count |
| CLK stopped after the entry edge | asleep for 100 cycles with every word held, still asleep when CLK restarts |
| SLEEP falling with CLK stopped | footer on and sequencer released at once, READY low until CLK resumes, then after exactly the count |
| RST_N low in sleep | latch cleared, sequencer in reset, writes blocked; released with SLEEP still high, the macro sleeps again |
| RST_N low in sleep, SLEEP falling under reset | READY after the count from the release |
| whole run | no unknown output after time zero, no output change while CLK is high, 21 sleep entries |

rtl/bench/budlow_seq_reset_bench.sv holds the sequencer in reset through a sleep entry, carries on to READY, and counts every unknown output bit one nanosecond after each CLK edge and at each check. `python3 scripts/seq_bench.py` compiles and runs both benches and prints failures and checks summed over the two, and the reset bench's reset_unknowns. It is the bench seq in signoff/budlow.toml, and tests/test_seq_rtl.py runs the reset bench on the RTL and on the synthesised kit-cell netlist.

`signoff sim signoff/budlow.toml seq --corner tt` printed failures = 0, checks = 746 and reset_unknowns = 0, in 0.3 CPU seconds for the command (1.4 s with signoff itself). The planted fault tests/faults/wake_count_early.patch, which compares the counter with WAKE less one, gave failures = 29 in a patched copy (READY one cycle early wherever WAKE is 2 or more, and 15 cycles late for WAKE = 0).
