`timescale 1ns / 1ps

module sky130_fd_sc_hd__dlxtp_1 (
    output Q,
    input  D,
    input  GATE
);
    reg state;

    always @*
        if (GATE)
            state = D;

    assign Q = state;

    specify
        (D => Q) = (2.0, 2.2);
        (posedge GATE => (Q +: D)) = (2.4, 2.6);
    endspecify
endmodule
