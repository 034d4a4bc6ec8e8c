// Self-checking testbench for quesp_sequencer, on the RTL or the synthesised netlist
`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD = 20.0;
    localparam int RANDOM_CYCLES = 2000;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b1;
    logic        CE = 1'b0;
    logic        WE = 1'b0;
    logic [3:0]  A = '0;
    logic [15:0] D = '0;
    logic [3:0]  AR;
    logic [15:0] DR;
    logic        ACC_H, ACC_C, WR, RAIL_W, SEL_H, SEL_C;

    quesp_sequencer dut (.*);

    always #(PERIOD / 2) CLK = ~CLK;

    // reference model
    logic [3:0]  want_ar;
    logic [15:0] want_dr;
    logic [5:0]  want_flags;   // ACC_H ACC_C WR RAIL_W SEL_H SEL_C

    function automatic logic [5:0] flags(logic ce, logic we, logic [3:0] a);
        logic hot = a < 4;
        return ce ? {hot, !hot, we, we && hot, !we && hot, !we && !hot} : 6'b0;
    endfunction

    // the address register resets with the clock, the flags and data at once
    always @(posedge CLK) begin
        if (!RST_N)
            want_ar <= '0;
        else if (CE)
            want_ar <= A;
    end

    always @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            want_dr    <= '0;
            want_flags <= '0;
        end else begin
            if (CE && WE) want_dr <= D;
            want_flags <= flags(CE, WE, A);
        end
    end

    int failures = 0;
    int checks = 0;

    task automatic check(string where);
        logic [5:0] seen;
        seen = {ACC_H, ACC_C, WR, RAIL_W, SEL_H, SEL_C};
        checks++;
        // Icarus 13 reports a concatenation of driven nets as unknown, so test each part.
        if ($isunknown(AR) || $isunknown(DR) || $isunknown(seen)) begin
            failures++;
            $display("FAIL %s at %0t: unknown output AR=%b DR=%b flags=%b", where, $time, AR, DR, seen);
        end else if (AR !== want_ar || DR !== want_dr || seen !== want_flags) begin
            failures++;
            $display("FAIL %s at %0t: AR=%h DR=%h flags=%b, expected AR=%h DR=%h flags=%b",
                     where, $time, AR, DR, seen, want_ar, want_dr, want_flags);
        end else if ((RAIL_W + SEL_H + SEL_C) > 1 || (ACC_H && ACC_C) || (RAIL_W && !(WR && ACC_H))) begin
            failures++;
            $display("FAIL %s at %0t: illegal flag combination %b", where, $time, seen);
        end
    endtask

    // flags and data only, for the time before the first edge in reset
    task automatic check_flags(string where);
        logic [5:0] seen;
        seen = {ACC_H, ACC_C, WR, RAIL_W, SEL_H, SEL_C};
        checks++;
        if ($isunknown(DR) || $isunknown(seen) || DR !== want_dr || seen !== want_flags) begin
            failures++;
            $display("FAIL %s at %0t: DR=%b flags=%b, expected DR=%h flags=%b",
                     where, $time, DR, seen, want_dr, want_flags);
        end
    endtask

    // Commands change on the falling edge and are checked 5 ns after the rising one.
    task automatic cycle(logic ce, logic we, logic [3:0] a, logic [15:0] d, string where);
        @(negedge CLK);
        CE = ce;
        WE = we;
        A  = a;
        D  = d;
        @(posedge CLK);
        #5 check(where);
    endtask

    initial begin
        int seed;
        seed = 20261224;

        // Reset falls just after time 0 so that the flops see an edge on RST_N.
        // Before the first edge only the flags and data are known; the address
        // register clears at the first rising edge in reset.
        #0.5 RST_N = 1'b0;
        #2 check_flags("reset held");
        repeat (2) @(posedge CLK);
        #5 check("reset held over edges");
        @(negedge CLK) RST_N = 1'b1;

        // directed cases
        cycle(1, 1, 4'd1,  16'hA5C3, "hot write");
        cycle(1, 0, 4'd9,  16'h0000, "cold read");
        cycle(1, 0, 4'd2,  16'hFFFF, "hot read keeps data");
        cycle(1, 1, 4'd3,  16'h5555, "hot write at top of hot region");
        cycle(1, 1, 4'd4,  16'hAAAA, "cold write at bottom of cold region");
        cycle(1, 0, 4'd15, 16'h1234, "cold read at last word");
        cycle(1, 0, 4'd0,  16'h1234, "hot read at word 0");
        cycle(0, 1, 4'd7,  16'hDEAD, "write with CE low holds");
        cycle(0, 0, 4'd12, 16'hBEEF, "idle holds");
        cycle(1, 1, 4'd0,  16'h0001, "hot write after idle");
        cycle(1, 1, 4'd14, 16'h8000, "cold write back to back");

        // reset in the middle of a cycle
        @(negedge CLK);
        #3 RST_N = 1'b0;
        #2 check("asynchronous reset, address held to the edge");
        @(posedge CLK);
        #5 check("reset holds over an edge");
        @(negedge CLK) RST_N = 1'b1;

        // random commands
        for (int i = 0; i < RANDOM_CYCLES; i++) begin
            logic [31:0] draw;
            draw = $random(seed);
            cycle(draw[1:0] != 0, draw[2], draw[6:3], draw[31:16], "random");
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "sequencer_tb: %0d failures", failures);
        $finish;
    end

endmodule
