// two dfxtp_1 in series on one clock
module settle_synchroniser (clk, d, q);
    input clk;
    input d;
    output q;
    wire meta;

    sky130_fd_sc_hd__dfxtp_1 sync_first (.CLK(clk), .D(d), .Q(meta));
    sky130_fd_sc_hd__dfxtp_1 sync_second (.CLK(clk), .D(meta), .Q(q));
endmodule
