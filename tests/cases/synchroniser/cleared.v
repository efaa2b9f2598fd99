// dfrtp_4 with its clear from a port, feeding a dfxtp_1
module settle_cleared (clk, rst_n, d, q);
    input clk;
    input rst_n;
    input d;
    output q;
    wire held;

    sky130_fd_sc_hd__dfrtp_4 cleared (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(held));
    sky130_fd_sc_hd__dfxtp_1 capture (.CLK(clk), .D(held), .Q(q));
endmodule
