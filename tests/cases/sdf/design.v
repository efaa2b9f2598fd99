// every written cell once or more: a two-stage dfxtp_1 synchroniser, dfrtp_4 with its reset, a scan and an
// enable flip-flop, a latch and a clock gate whose gated clock drives the enable flip-flop
module settle_sdf_design (clk, async_in, rst_n, d, scd, sce, de, gate, en, sync_out, q_reset, q_scan, q_enable,
                          q_latch);
    input clk;
    input async_in;
    input rst_n;
    input d;
    input scd;
    input sce;
    input de;
    input gate;
    input en;
    output sync_out;
    output q_reset;
    output q_scan;
    output q_enable;
    output q_latch;
    wire meta;
    wire gclk;

    sky130_fd_sc_hd__dfxtp_1 sync_first (.CLK(clk), .D(async_in), .Q(meta));
    sky130_fd_sc_hd__dfxtp_1 sync_second (.CLK(clk), .D(meta), .Q(sync_out));
    sky130_fd_sc_hd__dfrtp_4 cleared (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q_reset));
    sky130_fd_sc_hd__sdfxtp_1 scanned (.CLK(clk), .D(q_reset), .SCD(scd), .SCE(sce), .Q(q_scan));
    sky130_fd_sc_hd__dlclkp_1 gating (.CLK(clk), .GATE(en), .GCLK(gclk));
    sky130_fd_sc_hd__edfxtp_1 enabled (.CLK(gclk), .D(q_scan), .DE(de), .Q(q_enable));
    sky130_fd_sc_hd__dlxtp_1 latched (.D(d), .GATE(gate), .Q(q_latch));
endmodule
