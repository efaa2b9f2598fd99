`timescale 1ns / 1ps

module mapping_tb;
    // times within a cycle, from its rising clock edge
    localparam integer PERIOD = 100;
    localparam integer DRIVE = 25;
    localparam integer LATCH = 50;
    localparam integer SAMPLE = 90;

    localparam integer RESET_CYCLES = 4;
    localparam integer CYCLES = 256;
    localparam integer CLEAR_FROM = 100;
    localparam integer CLEAR_UNTIL = 104;

    reg        clk, reset_n, async_in, enable, gate, latch_d;
    reg  [3:0] d;
    wire       sync_out, latch_q;
    wire [3:0] count, q;

    mapping_top mapped (
        .clk(clk), .reset_n(reset_n), .async_in(async_in), .enable(enable), .d(d), .gate(gate),
        .latch_d(latch_d), .sync_out(sync_out), .count(count), .q(q), .latch_q(latch_q)
    );

    // x^16 + x^14 + x^13 + x^11 + 1, one step for each bit drawn
    reg [15:0] lfsr = 16'hace1;

    task automatic draw(output reg value);
        begin
            lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            value = lfsr[0];
        end
    endtask

    reg [1024*8-1:0] name;
    integer trace, cycle;
    reg next_async_in, next_enable, next_gate, next_latch_d;
    reg [3:0] next_d;

    initial begin
        if (!$value$plusargs("trace=%s", name))
            $fatal(1, "mapping_tb: no +trace=FILE given");
        trace = $fopen(name, "w");
        if (trace == 0)
            $fatal(1, "mapping_tb: cannot open %0s", name);
        $fdisplay(trace, "cycle stages.meta sync_out count q latch_q");

        clk = 1'b0;
        reset_n = 1'b0;
        {async_in, enable, d, gate, latch_d} = 0;

        // while reset is held, the register and the latch are kept open, so every output is known from cycle 0
        for (cycle = -RESET_CYCLES; cycle < CYCLES; cycle = cycle + 1) begin
            #(DRIVE);
            draw(next_async_in);
            draw(next_enable);
            draw(next_d[0]);
            draw(next_d[1]);
            draw(next_d[2]);
            draw(next_d[3]);
            draw(next_gate);
            async_in = next_async_in;
            enable = cycle < 0 ? 1'b1 : next_enable;
            d = next_d;
            gate = cycle < 0 ? 1'b1 : next_gate;
            reset_n = !(cycle < 0 || (cycle >= CLEAR_FROM && cycle < CLEAR_UNTIL));

            // the latch data changes apart from the gate, so neither model sees a race between them
            #(LATCH - DRIVE);
            clk = 1'b0;
            draw(next_latch_d);
            latch_d = next_latch_d;

            #(SAMPLE - LATCH);
            // the first synchroniser stage is traced too, because a dfxtp_1 with an inverted output passes
            // sync_out unchanged through its two stages
            if (cycle >= 0)
                $fdisplay(trace, "%0d %b %b %b %b %b", cycle, mapped.\stages.meta , sync_out, count, q, latch_q);

            #(PERIOD - SAMPLE);
            clk = 1'b1;
        end

        $fclose(trace);
        $finish(0);
    end
endmodule
