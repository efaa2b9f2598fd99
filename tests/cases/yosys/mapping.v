module synchroniser (
    input  wire clk,
    input  wire async_in,
    output wire sync_out
);
    reg meta, stable;

    always @(posedge clk) begin
        meta   <= async_in;
        stable <= meta;
    end

    assign sync_out = stable;
endmodule

module counter (
    input  wire       clk,
    input  wire       reset_n,
    output reg  [3:0] count
);
    always @(posedge clk or negedge reset_n)
        if (!reset_n)
            count <= 4'd0;
        else
            count <= count + 4'd1;
endmodule

module enabled_register (
    input  wire       clk,
    input  wire       enable,
    input  wire [3:0] d,
    output reg  [3:0] q
);
    always @(posedge clk)
        if (enable)
            q <= d;
endmodule

module transparent_latch (
    input  wire gate,
    input  wire d,
    output reg  q
);
    always_latch
        if (gate)
            q <= d;
endmodule

module mapping_top (
    input  wire       clk,
    input  wire       reset_n,
    input  wire       async_in,
    input  wire       enable,
    input  wire [3:0] d,
    input  wire       gate,
    input  wire       latch_d,
    output wire       sync_out,
    output wire [3:0] count,
    output wire [3:0] q,
    output wire       latch_q
);
    synchroniser      stages   (.clk(clk), .async_in(async_in), .sync_out(sync_out));
    counter           counting (.clk(clk), .reset_n(reset_n), .count(count));
    enabled_register  holding  (.clk(clk), .enable(enable), .d(d), .q(q));
    transparent_latch passing  (.gate(gate), .d(latch_d), .q(latch_q));
endmodule
