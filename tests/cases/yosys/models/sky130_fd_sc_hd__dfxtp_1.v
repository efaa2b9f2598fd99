`timescale 1ns / 1ps

module sky130_fd_sc_hd__dfxtp_1 (
    output Q,
    input  CLK,
    input  D
);
    reg state;

    always @(posedge CLK)
        state <= D;

    assign Q = state;

    specify
        (posedge CLK => (Q +: D)) = (2.9, 3.1);
    endspecify
endmodule
