`timescale 1ns / 10ps

module budlow_model_tb;

    localparam real PERIOD = 50.0;
    localparam logic [3:0] WAKE = 4'd3;
    localparam integer TIMEOUT_CYCLES = 40;

    logic        CLK = 1'b0;
    logic        CE = 1'b0;
    logic        WE = 1'b0;
    logic [3:0]  A = 4'd0;
    logic [15:0] D = 16'd0;
    logic        SLEEP = 1'b0;
    logic        RST_N = 1'b0;
    wire  [15:0] Q;
    wire         READY, SLEEP_ACK, ACC_EN_SEQ, READY_SEQ, SEQ_RST_N;
    real         vdd, vssc, vdd_seq, i_supply;

    bit     running = 1'b1;
    integer failures = 0;
    integer checks = 0;
    event   fall;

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

    function automatic logic [15:0] pattern(input integer word);
        return word % 2 ? 16'hAAAA : 16'h5555;
    endfunction

    task automatic check(input bit good);
        checks++;
        if (!good)
            failures++;
    endtask

    task automatic check_asleep(input string where);
        check(READY === 1'b0);
        check(system.macro.ACC_EN === 1'b0);
        check(system.macro.SLP_N === 1'b0);
        if (READY !== 1'b0 || system.macro.ACC_EN !== 1'b0 || system.macro.SLP_N !== 1'b0)
            $display("asleep %s: READY %b ACC_EN %b SLP_N %b", where, READY, system.macro.ACC_EN, system.macro.SLP_N);
    endtask

    task automatic wait_ready(input string where);
        for (int cycle = 0; cycle < TIMEOUT_CYCLES; cycle++) begin
            @(fall);
            if (READY === 1'b1)
                return;
        end
        $fatal(1, "budlow_model_tb: READY never rose %s", where);
    endtask

    task automatic show(input string name, input real value);
        $display("%s = %.6g", name, value);
    endtask

    initial begin
        real awake_current;

        if (!$value$plusargs("vdd=%f", vdd))
            $fatal(1, "budlow_model_tb: no supply, give +vdd=VOLTS");
        if (!(vdd > 0.0))
            $fatal(1, "budlow_model_tb: supply %g V out of range", vdd);

        // reset for two cycles, then wake
        repeat (2) @(fall);
        RST_N = 1'b1;
        wait_ready("after reset");

        // checkerboard
        for (int word = 0; word < 16; word++) begin
            CE = 1'b1;
            WE = 1'b1;
            A = word;
            D = pattern(word);
            @(fall);
        end
        CE = 1'b0;
        WE = 1'b0;
        @(fall);
        awake_current = i_supply;

        // sleep: the latch is set once the sequencer's reset falls with SLEEP high
        SLEEP = 1'b1;
        for (int cycle = 0; SEQ_RST_N !== 1'b0; cycle++) begin
            if (cycle == TIMEOUT_CYCLES)
                $fatal(1, "budlow_model_tb: the sleep latch never set");
            @(fall);
        end
        check_asleep("at the latch");

        // inverse writes, blocked
        for (int word = 6; word < 8; word++) begin
            CE = 1'b1;
            WE = 1'b1;
            A = word;
            D = ~pattern(word);
            @(fall);
            check(system.macro.memory[word] === pattern(word));
            if (system.macro.memory[word] !== pattern(word))
                $display("write in sleep reached word %0d", word);
            check_asleep("after a write");
        end
        CE = 1'b0;
        WE = 1'b0;
        running = 1'b0;

        // figures, CLK stopped
        #(20 * PERIOD);
        check_asleep("with CLK stopped");
        show("standby_na", i_supply * 1e9);
        show("offset_mv", vssc * 1e3);
        show("vdd_seq_mv", vdd_seq * 1e3);
        show("awake_na", awake_current * 1e9);
        show("reduction", system.macro.i_array(vdd, 0.0) / system.macro.i_array(vdd, vssc));
        show("i_array_na", system.macro.i_array(vdd, vssc) * 1e9);
        show("i_sink_na", (system.macro.i_clamp(vssc) + system.macro.i_footer(vssc)) * 1e9);
        show("i_switch_na", system.macro.i_switch(vdd) * 1e9);
        show("i_rest_na", (system.macro.i_sleep(vdd) - system.macro.i_switch(vdd)) * 1e9);

        // wake with CLK back within one period, then read back
        SLEEP = 1'b0;
        @(fall);
        running = 1'b1;
        wait_ready("after sleep");
        for (int word = 0; word < 16; word++) begin
            CE = 1'b1;
            WE = 1'b0;
            A = word;
            @(fall);
            check(Q === pattern(word));
            if (Q !== pattern(word))
                $display("word %0d read %h, written %h", word, Q, pattern(word));
        end
        CE = 1'b0;

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
