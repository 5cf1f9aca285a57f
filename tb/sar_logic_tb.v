`timescale 1ns/1ps
// Bench of the SAR logic against Table 1, with a behavioural comparator.
module sar_logic_tb;
    real period_ns;
    reg CLK = 1'b0;
    reg RST_N = 1'b0;
    reg CMP = 1'b0;
    wire SAMPLE, CMP_CLK, EOC, COMP;
    wire [7:0] DP, DN, DOUT;

    sar_logic dut (.CLK(CLK), .RST_N(RST_N), .CMP(CMP), .SAMPLE(SAMPLE), .CMP_CLK(CMP_CLK), .DP(DP), .DN(DN),
                   .DOUT(DOUT), .EOC(EOC), .COMP(COMP));

    integer errors = 0;
    integer conversions = 0;
    integer reported = 0;     // words that differ from their input
    integer wrong_way = 0;    // conversions with the wrong-way comparator
    integer vin = 0;          // the input as a code: the comparator says 1 while it is at or above the DAC's code
    reg wrong = 1'b0;         // the comparator answers the wrong way
    reg have_word = 1'b0;     // a word has been converted since reset
    reg [7:0] last_word = 8'd0;
    integer last_input = -1;

    // The word of the last conversion, judged against its input in the step 0 that follows it
    task judge_word;
        begin
            if (have_word && DOUT !== last_input) begin
                reported = reported + 1;
                $display("word %0d for input %0d", DOUT, last_input);
            end
            have_word = 1'b1;
        end
    endtask

    // CLOCK
    initial begin
        if (!$value$plusargs("period_ns=%f", period_ns)) period_ns = 111.111;
        forever #(period_ns / 2.0) CLK = ~CLK;
    end

    // COMPARATOR
    // decides 5 ns into its evaluation and holds the decision through its reset, as the SR latch does
    always @(posedge CMP_CLK) begin
        #5;
        CMP = wrong ^ (vin >= DP);
    end

    // WATCHDOG
    initial begin
        #(3000000.0);
        $display("BENCH FAIL: watchdog at %0t", $time);
        $finish;
    end

    task fail(input [8*48-1:0] what, input integer expected, input integer found, input integer step);
        begin
            errors = errors + 1;
            if (errors <= 20)
                $display("ERROR at %0t: %0s is %0d, Table 1 gives %0d (input %0d, step %0d)", $time, what, found,
                         expected, vin, step);
        end
    endtask

    // The register of Table 1 in step s of a conversion that ends in word
    function [7:0] table1(input [7:0] word, input integer s);
        begin
            if (s == 0) table1 = 8'd0;
            else table1 = (word & ((8'hFF << (9 - s)) & 8'hFF)) | (8'd1 << (8 - s));
        end
    endfunction

    // What each output must be in the middle of CLK high of step s, and late in CLK low
    task check_step(input [7:0] word, input integer s);
        reg [7:0] dac;
        begin
            dac = (s == 0) ? 8'h80 : table1(word, s);
            #(period_ns / 4.0);
            if (SAMPLE !== (s == 0)) fail("SAMPLE", s == 0, SAMPLE, s);
            if (DP !== dac) fail("DP", dac, DP, s);
            if (DN !== ~dac) fail("DN", ~dac & 8'hFF, DN, s);
            if (EOC !== (s == 0 && have_word)) fail("EOC", s == 0 && have_word, EOC, s);
            if (DOUT !== last_word) fail("DOUT", last_word, DOUT, s);
            if (CMP_CLK !== 1'b0) fail("CMP_CLK while CLK is high", 0, CMP_CLK, s);
            #(period_ns / 2.0);
            if (CMP_CLK !== (s != 0)) fail("CMP_CLK while CLK is low", s != 0, CMP_CLK, s);
            if (COMP !== CMP) fail("COMP", CMP, COMP, s);
        end
    endtask

    // The word that the comparator leads to: the input, or for a wrong-way comparator all ones
    // below mid-scale and all zeros above it
    function [7:0] expected_word(input integer v);
        begin
            if (!wrong) expected_word = v;
            else expected_word = (v < 128) ? 8'hFF : 8'h00;
        end
    endfunction

    // One conversion from its step 0, which begins at the next rising edge; stop after step last
    task convert(input integer v, input integer last);
        integer s;
        reg [7:0] word;
        begin
            vin = v;
            word = expected_word(v);
            for (s = 0; s <= last; s = s + 1) begin
                @(posedge CLK);
                check_step(word, s);
                if (s == 0) judge_word();
            end
            if (last == 8) begin
                last_word = word;
                conversions = conversions + 1;
                last_input = v;
                if (wrong) wrong_way = wrong_way + 1;
            end
        end
    endtask

    // Reset is sampled at the next rising edge; held for two edges and checked at each
    task reset(input integer edges);
        integer e;
        begin
            RST_N = 1'b0;
            for (e = 0; e < edges; e = e + 1) begin
                @(posedge CLK);
                #(period_ns / 4.0);
                if (SAMPLE !== 1'b0) fail("SAMPLE in reset", 0, SAMPLE, -1);
                if (DP !== 8'h80) fail("DP in reset", 8'h80, DP, -1);
                if (DN !== 8'h7F) fail("DN in reset", 8'h7F, DN, -1);
                if (EOC !== 1'b0) fail("EOC in reset", 0, EOC, -1);
                if (DOUT !== 8'd0) fail("DOUT in reset", 0, DOUT, -1);
                #(period_ns / 2.0);
                if (CMP_CLK !== 1'b0) fail("CMP_CLK in reset", 0, CMP_CLK, -1);
            end
            RST_N = 1'b1;
            have_word = 1'b0;
            last_word = 8'd0;
            last_input = -1;
        end
    endtask

    integer v, s;
    reg [8*16-1:0] test;
    initial begin
        if (!$value$plusargs("test=%s", test)) test = "sweep";
        #(period_ns * 0.75);
        reset(3);
        if (test == "sweep") begin
            // every code converts to itself, in an order that changes every bit
            for (v = 0; v < 256; v = v + 1) convert((v * 37 + 11) % 256, 8);
            convert(0, 8);
            convert(255, 8);
        end else if (test == "reset") begin
            // a reset at each step of a conversion, and the conversion after it
            for (s = 0; s <= 8; s = s + 1) begin
                convert(85 + 19 * s, s);
                reset(2);
                convert(170 - 13 * s, 8);
                convert(s * 31, 8);
            end
        end else if (test == "wrong") begin
            // the comparator answers the wrong way: the words must come out wrong, as predicted
            wrong = 1'b1;
            for (v = 0; v < 256; v = v + 17) convert(v, 8);
            convert(127, 8);
            convert(128, 8);
            wrong = 1'b0;
            convert(100, 8);
            convert(200, 8);
        end else begin
            $display("BENCH FAIL: unknown test %0s", test);
            $finish;
        end
        @(posedge CLK);
        check_step(8'd0, 0);
        judge_word();
        $display("FIGURE cycles %0d", 9 * conversions);
        if (reported != wrong_way) begin
            errors = errors + 1;
            $display("ERROR: %0d words differ from their input, where %0d conversions had the wrong-way comparator",
                     reported, wrong_way);
        end
        if (errors == 0 && conversions > 0) begin
            $display("%0s: %0d conversions, every output as Table 1 gives it; %0d words from the wrong-way comparator reported",
                     test, conversions, reported);
            $display("BENCH PASS");
        end else begin
            $display("%0s: %0d errors in %0d conversions", test, errors, conversions);
            $display("BENCH FAIL");
        end
        $finish;
    end
endmodule
