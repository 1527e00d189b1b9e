`timescale 1ns / 10ps

module budlow_seq_model_bench;

    localparam real PERIOD = 50.0;
    localparam real SETTLE = 1.0;
    localparam real VDD = 1.2;
    localparam integer STOPPED_CYCLES = 100;
    localparam integer SPARE_CYCLES = 8;

    logic        CLK = 1'b0;
    logic        CE = 1'b0;
    logic        WE = 1'b0;
    logic [3:0]  A = 4'd0;
    logic [15:0] D = 16'd0;
    logic        SLEEP = 1'b0;
    logic        RST_N = 1'b0;
    logic [3:0]  WAKE = 4'd3;
    wire  [15:0] Q;
    wire         READY, SLEEP_ACK, ACC_EN_SEQ, READY_SEQ, SEQ_RST_N;
    real         vdd = VDD;
    real         vssc, vdd_seq, i_supply;

    bit          running = 1'b1;
    integer      failures = 0;
    integer      checks = 0;
    integer      rises = 0;
    integer      sleeps = 0;
    integer      unknown_events = 0;
    integer      high_phase_events = 0;
    logic [15:0] expected [0:15];
    event        fall;

    budlow_model_system system (
        .CLK(CLK), .CE(CE), .WE(WE), .A(A), .D(D), .Q(Q), .SLEEP(SLEEP), .RST_N(RST_N), .WAKE(WAKE),
        .READY(READY), .SLEEP_ACK(SLEEP_ACK), .ACC_EN_SEQ(ACC_EN_SEQ), .READY_SEQ(READY_SEQ),
        .SEQ_RST_N(SEQ_RST_N), .vdd(vdd), .vssc(vssc), .vdd_seq(vdd_seq), .i_supply(i_supply)
    );

    // 20 MHz clock, held low while stopped
    // The fall event keeps its time while CLK is stopped, so every input change stays on the clock grid.
    always begin
        #(PERIOD / 2) CLK = running;
        #(PERIOD / 2) CLK = 1'b0;
        -> fall;
    end

    // monitors
    always @(posedge CLK)
        if (SEQ_RST_N === 1'b1)
            rises++;

    always @(posedge system.macro.latch)
        sleeps++;

    // an XOR reduction, because Icarus 13 reads known bits as unknown in $isunknown of a concatenation
    always @(READY, system.macro.ACC_EN, system.macro.SLP_N, SEQ_RST_N, SLEEP_ACK, READY_SEQ, ACC_EN_SEQ)
        if ($time > 0) begin
            if (^{READY, system.macro.ACC_EN, system.macro.SLP_N, SEQ_RST_N, SLEEP_ACK, READY_SEQ, ACC_EN_SEQ} === 1'bx)
                unknown_events++;
            if (CLK === 1'b1)
                high_phase_events++;
        end

    function automatic logic [15:0] pattern(input integer word);
        return word % 2 ? 16'hAAAA : 16'h5555;
    endfunction

    // WAKE = 0 counts as one cycle
    function automatic integer wake_cycles(input logic [3:0] wake);
        return wake == 4'd0 ? 1 : wake;
    endfunction

    task automatic check(input bit good, input string what);
        checks++;
        if (!good) begin
            failures++;
            $display("miss at %0t: %s", $realtime, what);
        end
    endtask

    task automatic check_asleep(input string where);
        check(system.macro.latch === 1'b1 && system.macro.SLP_N === 1'b0, {where, ": sleep latch set, footer off"});
        check(READY === 1'b0 && system.macro.ACC_EN === 1'b0, {where, ": READY and ACC_EN low"});
        check(SEQ_RST_N === 1'b0 && SLEEP_ACK === 1'b0, {where, ": sequencer held in reset"});
        check(vssc > 0.05 && vdd_seq < 0.1 * VDD, {where, ": source line at its offset, sequencer supply off"});
    endtask

    task automatic check_footer_on(input string where);
        check(system.macro.latch === 1'b0 && system.macro.SLP_N === 1'b1 && vssc == 0.0 && vdd_seq == VDD,
            {where, ": latch clear, footer on, sequencer supplied"});
    endtask

    task automatic require_clock(input string where);
        if (!running)
            $fatal(1, "budlow_seq_model_bench: %s needs CLK running", where);
    endtask

    // READY must stay low until the falling edge after the count-th counted rising edge, then stay high
    task automatic expect_ready(input integer count, input string where);
        integer start, elapsed, early, dropped, unequal;
        bit on_time, seen;
        start = rises;
        early = 0;
        dropped = 0;
        unequal = 0;
        on_time = 1'b0;
        seen = 1'b0;
        for (int cycle = 0; rises - start < count + 2; cycle++) begin
            if (cycle == count + SPARE_CYCLES)
                $fatal(1, "budlow_seq_model_bench: %s: %0d counted edges in %0d cycles", where, rises - start, cycle);
            @(fall);
            #(SETTLE);
            elapsed = rises - start;
            if (elapsed < count && READY !== 1'b0)
                early++;
            if (elapsed == count && !seen) begin
                on_time = READY === 1'b1;
                seen = 1'b1;
            end
            if (elapsed > count && READY !== 1'b1)
                dropped++;
            if (READY !== system.macro.ACC_EN)
                unequal++;
        end
        check(early == 0, $sformatf("%s: READY low through %0d cycles, high in %0d", where, count, early));
        check(on_time, $sformatf("%s: READY high after exactly %0d rising edges", where, count));
        check(dropped == 0, $sformatf("%s: READY held high, dropped in %0d cycles", where, dropped));
        check(unequal == 0, $sformatf("%s: ACC_EN follows READY, differed in %0d cycles", where, unequal));
    endtask

    task automatic enter_sleep(input string where, input bit stop_clock);
        require_clock(where);
        @(fall);
        SLEEP = 1'b1;
        @(posedge CLK);
        #(SETTLE);
        check(READY === 1'b1 && system.macro.SLP_N === 1'b1, {where, ": READY held until the falling edge"});
        @(fall);
        #(SETTLE);
        if (stop_clock)
            running = 1'b0;
        check_asleep(where);
    endtask

    task automatic wake_up(input string where);
        require_clock(where);
        @(fall);
        SLEEP = 1'b0;
        #(SETTLE);
        check_footer_on({where, ", SLEEP low"});
        check(READY === 1'b0, {where, ": READY low until the count"});
        expect_ready(wake_cycles(WAKE), where);
    endtask

    task automatic write_all(input string where);
        for (int word = 0; word < 16; word++) begin
            @(fall);
            CE = 1'b1;
            WE = 1'b1;
            A = word;
            D = expected[word];
        end
        @(fall);
        CE = 1'b0;
        WE = 1'b0;
        for (int word = 0; word < 16; word++)
            check(system.macro.memory[word] === expected[word], $sformatf("%s: word %0d written", where, word));
    endtask

    task automatic read_all(input string where);
        for (int word = 0; word <= 16; word++) begin
            @(fall);
            if (word > 0)
                check(Q === expected[word - 1],
                    $sformatf("%s: word %0d read %h, expected %h", where, word - 1, Q, expected[word - 1]));
            CE = word < 16;
            WE = 1'b0;
            A = word;
        end
    endtask

    // a write of inverse data, then a read of a word that differs from Q
    task automatic access_asleep(input integer word, input string where);
        logic [15:0] held;
        integer other;
        held = Q;
        other = -1;
        for (int i = 15; i >= 0; i--)
            if (expected[i] !== held)
                other = i;
        if (other < 0)
            $fatal(1, "budlow_seq_model_bench: %s: no word differs from Q", where);

        @(fall);
        CE = 1'b1;
        WE = 1'b1;
        A = word;
        D = ~expected[word];
        @(fall);
        WE = 1'b0;
        A = other;
        #(SETTLE);
        check(system.macro.memory[word] === expected[word], $sformatf("%s: write of word %0d blocked", where, word));
        @(fall);
        CE = 1'b0;
        #(SETTLE);
        check(Q === held, $sformatf("%s: read of word %0d blocked, Q held at %h", where, other, held));
        check_asleep({where, " after the accesses"});
    endtask

    initial begin
        integer entries;

        $timeformat(-9, 1, " ns", 10);
        for (int word = 0; word < 16; word++)
            expected[word] = pattern(word);

        // power-up reset from time zero
        #(SETTLE);
        check(READY === 1'b0 && system.macro.ACC_EN === 1'b0 && SEQ_RST_N === 1'b0 && SLEEP_ACK === 1'b0,
            "reset from time zero: outputs low, sequencer in reset");
        check_footer_on("reset from time zero");
        repeat (3) @(fall);
        #(SETTLE);
        check(READY === 1'b0 && SEQ_RST_N === 1'b0, "reset held with CLK running");

        @(fall);
        RST_N = 1'b1;
        expect_ready(wake_cycles(WAKE), "reset release");
        write_all("checkerboard");
        read_all("checkerboard");

        // every wake count, with blocked accesses in each sleep
        for (int wake = 0; wake < 16; wake++) begin
            enter_sleep($sformatf("sleep %0d", wake), 1'b0);
            access_asleep(wake, $sformatf("sleep %0d", wake));
            // WAKE changes only under reset, since a change on a falling edge races the ready flip-flop
            @(fall);
            WAKE = wake;
            wake_up($sformatf("wake %0d", wake));
            read_all($sformatf("after wake %0d", wake));
        end

        // short SLEEP pulse, with a write in the cycle that samples it
        entries = sleeps;
        @(fall);
        SLEEP = 1'b1;
        CE = 1'b1;
        WE = 1'b1;
        A = 2;
        D = 16'h1234;
        expected[2] = D;
        @(fall);
        SLEEP = 1'b0;
        CE = 1'b0;
        WE = 1'b0;
        #(SETTLE);
        check(sleeps == entries, "short SLEEP pulse: latch never set");
        check_footer_on("short SLEEP pulse");
        check(READY === 1'b0, "short SLEEP pulse: one wake count, READY low");
        check(system.macro.memory[2] === expected[2], "short SLEEP pulse: write in the sampling cycle kept");
        expect_ready(wake_cycles(WAKE), "after a short SLEEP pulse");
        read_all("after a short SLEEP pulse");

        // CLK stopped after the sleep entry edge, restarted in sleep
        enter_sleep("sleep, CLK stopped", 1'b1);
        @(fall);
        WAKE = 4'd7;
        repeat (STOPPED_CYCLES) @(fall);
        #(SETTLE);
        check_asleep("CLK stopped");
        for (int word = 0; word < 16; word++)
            check(system.macro.memory[word] === expected[word], $sformatf("CLK stopped: word %0d held", word));
        @(fall);
        running = 1'b1;
        repeat (4) @(fall);
        #(SETTLE);
        check_asleep("CLK restarted in sleep");
        wake_up("wake after CLK stopped");
        read_all("after CLK stopped");

        // SLEEP falling with CLK stopped
        enter_sleep("sleep before a stopped wake", 1'b1);
        @(fall);
        WAKE = 4'd2;
        repeat (10) @(fall);
        SLEEP = 1'b0;
        #(SETTLE);
        check_footer_on("SLEEP low, CLK stopped");
        repeat (10) @(fall);
        #(SETTLE);
        check(SEQ_RST_N === 1'b1, "SLEEP low, CLK stopped: sequencer released");
        check(READY === 1'b0 && system.macro.ACC_EN === 1'b0 && SLEEP_ACK === 1'b0,
            "SLEEP low, CLK stopped: READY waits for CLK");
        @(fall);
        running = 1'b1;
        expect_ready(wake_cycles(WAKE), "CLK resumed after a stopped wake");
        read_all("after a stopped wake");

        // RST_N low while asleep, released with SLEEP held
        enter_sleep("sleep before reset", 1'b0);
        @(fall);
        RST_N = 1'b0;
        WAKE = 4'd5;
        #(SETTLE);
        check_footer_on("reset in sleep");
        check(READY === 1'b0 && system.macro.ACC_EN === 1'b0 && SEQ_RST_N === 1'b0, "reset in sleep: sequencer in reset");
        @(fall);
        CE = 1'b1;
        WE = 1'b1;
        A = 3;
        D = ~expected[3];
        @(fall);
        CE = 1'b0;
        WE = 1'b0;
        #(SETTLE);
        check(system.macro.memory[3] === expected[3], "reset in sleep: write blocked");
        check(READY === 1'b0 && SEQ_RST_N === 1'b0, "reset in sleep: READY low with CLK running");
        @(fall);
        RST_N = 1'b1;
        entries = sleeps;
        repeat (3) @(fall);
        #(SETTLE);
        check(sleeps == entries + 1, "reset released with SLEEP held: asleep again");
        check_asleep("reset released with SLEEP held");
        wake_up("wake after a reset in sleep");
        read_all("after a reset in sleep");

        // RST_N low while asleep, SLEEP falling under reset
        enter_sleep("sleep before a reset wake", 1'b0);
        @(fall);
        RST_N = 1'b0;
        WAKE = 4'd9;
        repeat (2) @(fall);
        SLEEP = 1'b0;
        repeat (3) @(fall);
        #(SETTLE);
        check_footer_on("SLEEP low under reset");
        check(READY === 1'b0 && SEQ_RST_N === 1'b0, "SLEEP low under reset: READY low");
        @(fall);
        RST_N = 1'b1;
        expect_ready(wake_cycles(WAKE), "reset released awake");
        read_all("after a reset wake");

        // monitors
        check(unknown_events == 0, $sformatf("no unknown output after time zero, %0d seen", unknown_events));
        check(high_phase_events == 0, $sformatf("outputs still while CLK is high, %0d changes", high_phase_events));
        check(sleeps == 21, $sformatf("21 sleep entries, %0d seen", sleeps));

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
