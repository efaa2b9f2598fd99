`timescale 1ns / 1ps

module sky130_fd_sc_hd__dfrtp_4 (
    output Q,
    input  CLK,
    input  D,
    input  RESET_B
);
    reg state;

    always @(posedge CLK or negedge RESET_B)
        if (!RESET_B)
            state <= 1'b0;
        else
            state <= D;

    assign Q = state;

    specify
        (posedge CLK => (Q +: D)) = (3.0, 3.2);
        (negedge RESET_B => (Q +: 1'b0)) = (2.5, 2.5);
    endspecify
endmodule
