`timescale 1ns / 1ps

module seq_bench_syntax;

    initial begin
        $display("failures = 0")
        $display("checks = 20");
    end

endmodule
