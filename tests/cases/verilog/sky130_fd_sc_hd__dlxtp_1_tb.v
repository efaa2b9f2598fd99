// dlxtp_1: IQ follows data_in "D" while GATE is high (enable "GATE") and holds while it is low, and Q = IQ.
// The path delays are the entries at index_1 0.122474 ns and index_2 0.00895062 pF: GATE rising to Q, cell_rise
// 0.388076 ns and cell_fall 0.33659 ns, and D to Q, cell_rise 0.410232 ns and cell_fall 0.299051 ns.
`timescale 1ns/1ps

module tb;
    reg GATE = 0, D = 0;
    wire Q;
    integer errors = 0, state, value;
    realtime edge_time;

    sky130_fd_sc_hd__dlxtp_1 dut (.Q(Q), .D(D), .GATE(GATE));

    task expect_q(input integer want, input [8*32-1:0] what);
        if (Q !== want) begin
            $display("FAIL %0s: Q is %b, %0d expected at %0t", what, Q, want, $time);
            errors = errors + 1;
        end
    endtask

    // the first change of Q after the last edge, against its path delay
    task expect_delay(input real want, input [8*24-1:0] what);
        real got;
        begin
            got = $realtime - edge_time;
            if (got - want > 0.001 || want - got > 0.001) begin
                $display("FAIL %0s: Q moved %0.4f ns after the edge, %0.4f ns expected", what, got, want);
                errors = errors + 1;
            end
        end
    endtask

    initial begin
        // every data value from every stored value, with the latch closed and then open
        for (state = 0; state < 2; state = state + 1)
            for (value = 0; value < 2; value = value + 1) begin
                D = state;
                #5 GATE = 1;
                #5 GATE = 0;
                #5 expect_q(state, "stored");
                D = value;
                #5 expect_q(state, "held while GATE is low");
                GATE = 1;
                #5 expect_q(value, "data_in D while GATE is high");
                D = !value;
                #5 expect_q(!value, "following D while GATE is high");
                GATE = 0;
                #5 D = value;
                #5 expect_q(!value, "held after GATE falls");
            end

        // GATE to Q, with D changed while the latch was closed
        D = 0;
        #5 GATE = 1;
        #5 GATE = 0;
        D = 1;
        #5 GATE = 1;
        edge_time = $realtime;
        @(Q) expect_delay(0.388076, "GATE cell_rise");
        #5 GATE = 0;
        D = 0;
        #5 GATE = 1;
        edge_time = $realtime;
        @(Q) expect_delay(0.33659, "GATE cell_fall");

        // D to Q through the open latch
        #5 D = 1;
        edge_time = $realtime;
        @(Q) expect_delay(0.410232, "D cell_rise");
        #5 D = 0;
        edge_time = $realtime;
        @(Q) expect_delay(0.299051, "D cell_fall");
        #5 GATE = 0;

        if (errors == 0)
            $display("PASS sky130_fd_sc_hd__dlxtp_1");
        $finish;
    end
endmodule
