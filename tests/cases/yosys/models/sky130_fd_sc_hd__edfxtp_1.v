`timescale 1ns / 1ps

module sky130_fd_sc_hd__edfxtp_1 (
    output Q,
    input  CLK,
    input  D,
    input  DE
);
    reg state;

    always @(posedge CLK)
        if (DE)
            state <= D;

    assign Q = state;

    specify
        (posedge CLK => (Q +: D)) = (3.3, 3.4);
    endspecify
endmodule
