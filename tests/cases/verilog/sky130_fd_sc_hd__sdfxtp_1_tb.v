// sdfxtp_1: IQ takes next_state "(D&!SCE) | (SCD&SCE)" at each rising CLK and Q = IQ. The clock-to-Q path
// delays are the entries of cell_rise (0.379261 ns) and cell_fall (0.36543 ns) at index_1 0.122474 ns and
// index_2 0.00902701 pF.
`timescale 1ns/1ps

module tb;
    reg CLK = 0, D = 0, SCD = 0, SCE = 0;
    wire Q;
    integer errors = 0, state, value;
    realtime edge_time;

    sky130_fd_sc_hd__sdfxtp_1 dut (.Q(Q), .CLK(CLK), .D(D), .SCD(SCD), .SCE(SCE));

    task clock;
        begin
            #5 CLK = 1;
            edge_time = $realtime;
            #5 CLK = 0;
        end
    endtask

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
        // every input state from every stored value
        for (state = 0; state < 2; state = state + 1)
            for (value = 0; value < 8; value = value + 1) begin
                SCE = 0;
                D = state;
                clock;
                expect_q(state, "stored");
                {D, SCD, SCE} = value;
                #3 expect_q(state, "between edges");
                clock;
                expect_q((D & !SCE) | (SCD & SCE), "next_state");
            end

        // path delays
        SCE = 0;
        D = 0;
        clock;
        D = 1;
        #5 CLK = 1;
        edge_time = $realtime;
        @(Q) expect_delay(0.379261, "cell_rise");
        #5 CLK = 0;
        SCE = 0;
        D = 0;
        #5 CLK = 1;
        edge_time = $realtime;
        @(Q) expect_delay(0.36543, "cell_fall");
        #5 CLK = 0;

        if (errors == 0)
            $display("PASS sky130_fd_sc_hd__sdfxtp_1");
        $finish;
    end
endmodule
