// Bench for tdc_decode: error wrap at plus and minus half a period, fine count, sel hysteresis and sel following the ring.
`timescale 1ns / 1ps

module tdc_decode_bench;

    logic               reference = 1'b0;
    logic               reset_n = 1'b0;
    logic [7:0]         coarse = 8'b1100_0011;
    logic [23:0]        fine = '0;
    logic [7:0][9:0]    lut;
    logic [9:0]         period = 10'd40;
    logic [9:0]         target = '0;
    logic [2:0]         sel;
    logic [2:0]         index;
    logic [4:0]         fine_count;
    logic [9:0]         reading;
    logic signed [10:0] error;
    logic               invalid;
    logic               out_of_reach;
    int                 failures;

    always #10 reference = ~reference;

    // the decoder works in fine steps with four fraction bits; this bench gives and reads whole steps
    logic [7:0][13:0]   lut_fixed;
    logic [13:0]        reading_fixed;
    logic signed [14:0] error_fixed;
    logic [2:0]         sel_sampled;

    for (genvar entry = 0; entry < 8; entry++)
        assign lut_fixed[entry] = {lut[entry], 4'd0};
    assign reading = 10'(reading_fixed >> 4);
    assign error = 11'(error_fixed >>> 4);

    tdc_decode decoder (.reference, .reset_n, .coarse, .fine, .lut(lut_fixed), .period({period, 4'd0}),
                        .target({target, 4'd0}), .paired(1'b0), .lower(1'b0), .sel, .index, .fine_count, .sel_sampled,
                        .reading(reading_fixed), .error(error_fixed), .invalid, .out_of_reach);

    task automatic check(input string name, input logic condition, input string detail);
        if (!condition) begin
            failures++;
            $display("CHECK %s FAIL %s", name, detail);
        end
    endtask

    task automatic apply(input logic [7:0] pattern, input int count, input int cycles);
        @(posedge reference);
        coarse = pattern;
        fine = 24'((25'd1 << count) - 25'd1);
        repeat (cycles) @(posedge reference);
    endtask

    task automatic wrap_case(input int size, input int entry, input int count, input int goal,
                             input int expected_reading, input int expected_error);
        period = 10'(size);
        lut[0] = 10'(entry);
        target = 10'(goal);
        apply(8'b1100_0011, count, 3);
        check("wrap", reading == 10'(expected_reading) && error == 11'(expected_error) && sel == 3'd0,
              $sformatf("P=%0d lut=%0d count=%0d target=%0d: reading %0d error %0d sel %0d, expected %0d %0d",
                        size, entry, count, goal, reading, error, sel, expected_reading, expected_error));
    endtask


    // A ring whose phase j rises at PC4's ff table (P = 54); the line starts d' = 3 steps after the
    // selected phase rises, is cleared while that phase is low, and holds 24 stages. Every reading must
    // be the ring's phase less d', so sel never leaves the line's range.
    int short_table [8] = '{0, 7, 14, 20, 27, 34, 41, 48};
    // ff at 600 MHz: P = 72 and the line reads 5 steps at the selected phase's rise, so two spacings
    // past sel fit (23 steps) and three do not (32)
    int long_table [8] = '{0, 9, 18, 27, 36, 45, 54, 63};

    task automatic excursion(input int direction, input int ring_period, input int insertion,
                             input logic long_ring, input int tolerance);
        int phase;
        int since;
        int count;
        int expected [2];
        int difference;
        int ring_table [8];
        for (int entry = 0; entry < 8; entry++)
            ring_table[entry] = long_ring ? long_table[entry] : short_table[entry];
        period = 10'(ring_period);
        target = '0;
        for (int entry = 0; entry < 8; entry++)
            lut[entry] = 10'(ring_table[entry]);
        phase = 30;
        for (int cycle = 0; cycle < 2 * ring_period + 10; cycle++) begin
            @(posedge reference);
            difference = (int'(reading) - expected[cycle % 2] + ring_period + ring_period / 2) % ring_period
                         - ring_period / 2;
            if (cycle > 8)
                check("follow", difference <= tolerance && difference >= -tolerance,
                      $sformatf("cycle %0d: reading %0d, expected %0d (sel %0d index %0d)",
                                cycle, reading, expected[cycle % 2], sel, index));
            for (int position = 0; position < 8; position++)
                coarse[position] = ((phase - ring_table[position] + ring_period) % ring_period) < ring_period / 2;
            since = (phase - ring_table[sel] + ring_period) % ring_period;
            count = since >= ring_period / 2 ? 0 : since - insertion;
            count = count < 0 ? 0 : (count > 24 ? 24 : count);
            fine = 24'((25'd1 << count) - 25'd1);
            expected[cycle % 2] = (phase - insertion + ring_period) % ring_period;
            phase = (phase + direction + ring_period) % ring_period;
        end
    endtask

    initial begin
        failures = 0;
        for (int entry = 0; entry < 8; entry++)
            lut[entry] = 10'(5 * entry);
        repeat (2) @(posedge reference);
        reset_n = 1'b1;

        // wrap, even period
        wrap_case(40, 20, 10, 10, 30, -20);
        wrap_case(40, 20, 10, 11, 30, 19);
        wrap_case(40, 0, 10, 30, 10, -20);
        wrap_case(40, 0, 10, 31, 10, 19);
        wrap_case(40, 35, 10, 0, 5, 5);
        wrap_case(40, 35, 5, 0, 0, 0);
        // wrap, odd period
        wrap_case(41, 10, 10, 0, 20, 20);
        wrap_case(41, 11, 10, 0, 21, -20);
        wrap_case(41, 0, 10, 30, 10, -20);
        wrap_case(41, 0, 10, 31, 10, 20);
        // wrap, long period
        wrap_case(1000, 700, 10, 0, 710, -290);
        wrap_case(1000, 0, 10, 520, 10, 490);
        wrap_case(1000, 990, 20, 5, 10, 5);
        $display("RESULT wrap %s %0d", failures == 0 ? "PASS" : "FAIL", failures);

        failures = 0;
        period = 10'd40;
        target = '0;
        for (int entry = 0; entry < 8; entry++)
            lut[entry] = 10'(5 * entry);
        // bubble costs one step
        @(posedge reference);
        fine = 24'b0000_0000_0000_0000_0101_1111;
        repeat (3) @(posedge reference);
        check("bubble", fine_count == 5'd6, $sformatf("count %0d", fine_count));
        // sel holds while k is one or two phases past it, whatever the count
        apply(8'b1100_0011, 10, 4);
        check("hold one ahead", sel == 3'd0 && index == 3'd1, $sformatf("sel %0d index %0d", sel, index));
        apply(8'b1000_0111, 3, 4);
        check("hold two ahead", sel == 3'd0 && index == 3'd2, $sformatf("sel %0d index %0d", sel, index));
        apply(8'b1100_0011, 24, 4);
        check("hold at full line", sel == 3'd0, $sformatf("sel %0d", sel));
        apply(8'b1000_0111, 0, 4);
        check("hold at empty line", sel == 3'd0, $sformatf("sel %0d", sel));
        // three ahead moves sel to k - 1
        apply(8'b0000_1111, 10, 4);
        check("move three ahead", sel == 3'd2 && index == 3'd3, $sformatf("sel %0d index %0d", sel, index));
        apply(8'b0001_1110, 10, 4);
        check("hold after move", sel == 3'd2 && index == 3'd4, $sformatf("sel %0d index %0d", sel, index));
        // reading uses the sel of its own sample
        check("reading", reading == 10'd20, $sformatf("reading %0d", reading));
        // k on sel or behind it moves sel back
        apply(8'b1000_0111, 10, 4);
        check("move on sel", sel == 3'd1 && index == 3'd2, $sformatf("sel %0d index %0d", sel, index));
        apply(8'b0000_1111, 10, 4);
        check("hold two ahead again", sel == 3'd1 && index == 3'd3, $sformatf("sel %0d index %0d", sel, index));
        apply(8'b1110_0001, 10, 4);
        check("move to phase 7", sel == 3'd7 && index == 3'd0, $sformatf("sel %0d index %0d", sel, index));
        // four ahead, the selected phase already low
        apply(8'b0111_1000, 10, 4);
        check("move four ahead", sel == 3'd5 && index == 3'd6, $sformatf("sel %0d index %0d", sel, index));
        apply(8'b1110_0001, 10, 4);
        check("move from five", sel == 3'd7 && index == 3'd0, $sformatf("sel %0d index %0d", sel, index));
        // invalid patterns hold k and sel and are flagged
        apply(8'b0000_0000, 0, 4);
        check("invalid none", invalid && sel == 3'd7 && index == 3'd0, $sformatf("invalid %b sel %0d", invalid, sel));
        apply(8'b1111_1111, 0, 4);
        check("invalid all", invalid && sel == 3'd7, $sformatf("invalid %b sel %0d", invalid, sel));
        apply(8'b0011_0011, 0, 4);
        check("invalid two runs", invalid && sel == 3'd7, $sformatf("invalid %b sel %0d", invalid, sel));
        // one coarse edge, but six phases past sel: out of the line's reach, so the reading is not used
        apply(8'b0011_1000, 0, 2);
        check("out of reach", !invalid && out_of_reach && sel == 3'd4 && index == 3'd5,
              $sformatf("invalid %b out of reach %b sel %0d", invalid, out_of_reach, sel));
        apply(8'b0011_1000, 0, 2);
        check("valid three", !invalid && !out_of_reach && sel == 3'd4 && index == 3'd5,
              $sformatf("invalid %b out of reach %b sel %0d", invalid, out_of_reach, sel));
        // two ahead moves sel only once the line has run to its end
        apply(8'b0111_0000, 23, 4);
        check("hold two ahead short of the end", sel == 3'd4 && index == 3'd6 && !out_of_reach,
              $sformatf("sel %0d index %0d out of reach %b", sel, index, out_of_reach));
        apply(8'b0111_0000, 24, 2);
        check("two ahead at the end is out of reach", sel == 3'd5 && out_of_reach, $sformatf("sel %0d out of reach %b", sel, out_of_reach));
        apply(8'b0111_0000, 24, 2);
        check("move two ahead at the end", sel == 3'd5 && index == 3'd6, $sformatf("sel %0d index %0d", sel, index));
        $display("RESULT hysteresis %s %0d", failures == 0 ? "PASS" : "FAIL", failures);

        // forward and backward excursions over two periods, one fine step a cycle each way
        failures = 0;
        excursion(1, 54, 3, 1'b0, 0);
        $display("RESULT follow_forward %s %0d", failures == 0 ? "PASS" : "FAIL", failures);
        failures = 0;
        excursion(-1, 54, 3, 1'b0, 0);
        $display("RESULT follow_backward %s %0d", failures == 0 ? "PASS" : "FAIL", failures);
        // a step a cycle: the sample after the line's end is read one step short
        failures = 0;
        excursion(1, 72, -5, 1'b1, 1);
        $display("RESULT follow_forward_long_period %s %0d", failures == 0 ? "PASS" : "FAIL", failures);
        failures = 0;
        excursion(-1, 72, -5, 1'b1, 0);
        $display("RESULT follow_backward_long_period %s %0d", failures == 0 ? "PASS" : "FAIL", failures);
        $finish;
    end

endmodule
