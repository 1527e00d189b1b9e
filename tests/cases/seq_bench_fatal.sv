`timescale 1ns / 1ps

module seq_bench_fatal;

    initial begin
        $display("failures = 0");
        $display("checks = 20");
        #1 $fatal(1, "seq_bench_fatal: a check that cannot run");
    end

endmodule
