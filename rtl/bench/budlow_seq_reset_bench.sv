`timescale 1ns / 1ps

module budlow_seq_reset_bench;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       sleep = 1'b0;
    logic [3:0] wake = 4'd2;
    wire        acc_en, ready, sleep_ack;
    integer     unknowns = 0;
    integer     samples = 0;
    integer     failures = 0;
    integer     checks = 0;

    budlow_seq dut (
        .CLK(clk), .SEQ_RST_N(rst_n), .SLEEP(sleep), .WAKE(wake),
        .ACC_EN_SEQ(acc_en), .READY_SEQ(ready), .SLEEP_ACK(sleep_ack)
    );

    // $isunknown of a concatenation reads known bits as unknown in Icarus 13, so each bit is tested alone
    function automatic integer unknown_bits(input logic [2:0] value);
        integer count;
        count = 0;
        for (int i = 0; i < 3; i++)
            if (value[i] === 1'bx || value[i] === 1'bz)
                count++;
        return count;
    endfunction

    task automatic sample();
        samples++;
        unknowns += unknown_bits({sleep_ack, ready, acc_en});
    endtask

    // every output, one nanosecond after each clock edge
    always @(clk) begin
        #1;
        sample();
    end

    task automatic expect_outputs(input logic [2:0] value, input string where);
        sample();
        checks++;
        if ({sleep_ack, ready, acc_en} !== value) begin
            $display("miss %s: SLEEP_ACK READY_SEQ ACC_EN_SEQ = %b%b%b, expected %b",
                     where, sleep_ack, ready, acc_en, value);
            failures++;
        end
    endtask

    task automatic cycle();
        #25 clk = 1'b1;
        #25 clk = 1'b0;
    endtask

    initial begin
        // reset with the clock stopped, then with it running
        #1 expect_outputs(3'b000, "reset, clock stopped");
        repeat (3) begin
            cycle();
            expect_outputs(3'b000, "reset, clock running");
        end

        // reset in the middle of a sleep acknowledge
        rst_n = 1'b1;
        sleep = 1'b1;
        cycle();
        #1 expect_outputs(3'b100, "acknowledge before reset");
        #4 rst_n = 1'b0;
        #1 expect_outputs(3'b000, "asynchronous reset");

        // release and count to READY
        sleep = 1'b0;
        repeat (2) cycle();
        expect_outputs(3'b000, "reset held after the acknowledge");
        #5 rst_n = 1'b1;
        cycle();
        #1 expect_outputs(3'b000, "first wake edge");
        cycle();
        #1 expect_outputs(3'b011, "ready after two wake edges");
        repeat (2) cycle();
        #1 expect_outputs(3'b011, "ready held");

        $display("reset_unknowns = %0d", unknowns);
        $display("reset_samples = %0d", samples);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
