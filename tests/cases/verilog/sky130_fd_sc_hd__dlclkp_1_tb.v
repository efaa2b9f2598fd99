// dlclkp_1: the enable latch IQ follows GATE while CLK is low and holds while it is high, and GCLK = CLK&IQ.
// The path delays from CLK to GCLK are the entries of cell_rise (0.191418 ns) and cell_fall (0.184418 ns) at
// index_1 0.122474 ns and index_2 0.00874366 pF.
`timescale 1ns/1ps

module tb;
    reg CLK = 0, GATE = 0;
    wire GCLK;
    integer errors = 0, state, value;
    realtime edge_time;

    sky130_fd_sc_hd__dlclkp_1 dut (.GCLK(GCLK), .GATE(GATE), .CLK(CLK));

    task expect_g(input integer want, input [8*32-1:0] what);
        if (GCLK !== want) begin
            $display("FAIL %0s: GCLK is %b, %0d expected at %0t", what, GCLK, want, $time);
            errors = errors + 1;
        end
    endtask

    // the first change of GCLK after the last edge, against its path delay
    task expect_delay(input real want, input [8*24-1:0] what);
        real got;
        begin
            got = $realtime - edge_time;
            if (got - want > 0.001 || want - got > 0.001) begin
                $display("FAIL %0s: GCLK moved %0.4f ns after the edge, %0.4f ns expected", what, got, want);
                errors = errors + 1;
            end
        end
    endtask

    initial begin
        // the latch holds an unknown value until GATE first moves while CLK is low
        #1 GATE = 1;
        #1 GATE = 0;

        // every enable value from every stored value, changed while CLK is high and then while it is low
        for (state = 0; state < 2; state = state + 1)
            for (value = 0; value < 2; value = value + 1) begin
                GATE = state;
                #5 CLK = 1;
                #5 expect_g(state, "GCLK = CLK&IQ with CLK high");
                GATE = value;
                #5 expect_g(state, "IQ held while CLK is high");
                CLK = 0;
                #5 expect_g(0, "GCLK low while CLK is low");
                #5 CLK = 1;
                #5 expect_g(value, "IQ took GATE while CLK was low");
                CLK = 0;
            end

        // CLK to GCLK with the latch holding 1
        GATE = 1;
        #5 CLK = 1;
        edge_time = $realtime;
        @(GCLK) expect_delay(0.191418, "cell_rise");
        #5 CLK = 0;
        edge_time = $realtime;
        @(GCLK) expect_delay(0.184418, "cell_fall");
        #5;

        if (errors == 0)
            $display("PASS sky130_fd_sc_hd__dlclkp_1");
        $finish;
    end
endmodule
