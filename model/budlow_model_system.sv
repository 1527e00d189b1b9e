`timescale 1ns / 10ps

// the macro's model with the sequencer's RTL beside it, as spice/budlow.spice joins them
module budlow_model_system (
    input  logic        CLK,
    input  logic        CE,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q,
    input  logic        SLEEP,
    input  logic        RST_N,
    input  logic [3:0]  WAKE,
    output logic        READY,
    output logic        SLEEP_ACK,
    output logic        ACC_EN_SEQ,
    output logic        READY_SEQ,
    output logic        SEQ_RST_N,
    input  real         vdd,
    output real         vssc,
    output real         vdd_seq,
    output real         i_supply
);

    budlow_model macro (
        .CLK(CLK), .CE(CE), .WE(WE), .A(A), .D(D), .Q(Q),
        .SLEEP(SLEEP), .RST_N(RST_N), .READY(READY),
        .SLEEP_ACK(SLEEP_ACK), .ACC_EN_SEQ(ACC_EN_SEQ), .READY_SEQ(READY_SEQ), .SEQ_RST_N(SEQ_RST_N),
        .vdd(vdd), .vssc(vssc), .vdd_seq(vdd_seq), .i_supply(i_supply)
    );

    budlow_seq sequencer (
        .CLK(CLK), .SEQ_RST_N(SEQ_RST_N), .SLEEP(SLEEP), .WAKE(WAKE),
        .ACC_EN_SEQ(ACC_EN_SEQ), .READY_SEQ(READY_SEQ), .SLEEP_ACK(SLEEP_ACK)
    );

endmodule
