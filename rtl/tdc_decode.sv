// Decodes the two-step TDC into a wrapped phase error, in fine steps with four fraction bits, and keeps the fine line's phase selection.
module tdc_decode #(
    parameter int FINE_STAGES = 24,
    // the fine path's insertion, 3.5 to 4.7 steps at the three corners (TDC bench)
    parameter int INSERTION = 4,
    localparam int COUNT_BITS = $clog2(FINE_STAGES + 1)
) (
    input  logic                   reference,
    input  logic                   reset_n,
    input  logic [7:0]             coarse,
    input  logic [FINE_STAGES-1:0] fine,
    input  logic [7:0][13:0]       lut,
    input  logic [13:0]            period,
    input  logic [13:0]            target,
    input  logic                   paired,
    input  logic                   lower,
    output logic [2:0]             sel,
    output logic [2:0]             index,
    output logic [COUNT_BITS-1:0]  fine_count,
    output logic [2:0]             sel_sampled,
    output logic [13:0]            reading,
    output logic signed [14:0]     error,
    output logic signed [14:0]     coarse_error,
    output logic                   invalid,
    output logic                   out_of_reach,
    output logic                   settled
);

    function automatic logic signed [14:0] wrap(input logic [13:0] value, input logic [13:0] goal,
                                                input logic [13:0] size);
        logic signed [15:0] difference;
        logic signed [16:0] doubled;
        difference = $signed({2'b00, value}) - $signed({2'b00, goal});
        doubled = 17'(difference) <<< 1;
        if (doubled >= $signed({3'b000, size}))
            return 15'(difference - $signed({2'b00, size}));
        else if (doubled < -$signed({3'b000, size}))
            return 15'(difference + $signed({2'b00, size}));
        else
            return 15'(difference);
    endfunction

    // capture
    logic [7:0]             coarse_captured;
    logic [FINE_STAGES-1:0] fine_captured;
    logic [2:0]             sel_used;

    always_ff @(negedge reference or negedge reset_n) begin
        if (!reset_n) begin
            coarse_captured <= '0;
            fine_captured <= '0;
            sel_used <= '0;
        end else begin
            coarse_captured <= coarse;
            fine_captured <= fine;
            sel_used <= sel;
        end
    end

    // decode
    logic [COUNT_BITS-1:0] count;
    logic [2:0]            candidate;
    logic [3:0]            edges;
    logic                  valid;
    logic [2:0]            ahead;
    logic                  ran_off;
    logic                  reach;
    logic                  follow;
    logic [2:0]            ahead_sampled;
    logic                  measured;
    logic [14:0]           sum;
    logic [13:0]           reading_next;
    logic [14:0]           window_end;
    logic [15:0]           middle_sum;
    logic [14:0]           middle;
    logic [13:0]           middle_reading;

    always_comb begin
        count = '0;
        for (int bit_index = 0; bit_index < FINE_STAGES; bit_index++)
            count = count + COUNT_BITS'(fine_captured[bit_index]);

        candidate = '0;
        edges = '0;
        for (int phase = 0; phase < 8; phase++)
            if (coarse_captured[phase] && !coarse_captured[(phase + 1) % 8]) begin
                candidate = 3'(phase);
                edges = edges + 4'd1;
            end
        valid = edges == 4'd1;

        // sel holds while k is one or two phases past it, unless two past has run to the line's end
        // (ff, 600 MHz: 24 stages span under three spacings)
        ahead = candidate - sel;
        ran_off = sel_used == sel && int'(count) == FINE_STAGES;
        reach = ahead == 3'd1 || (ahead == 3'd2 && !ran_off);
        follow = !reach;

        // the reading measured k's edge only if k was one or two phases past the sel it was taken with
        ahead_sampled = candidate - sel_used;
        measured = ahead_sampled == 3'd1 || (ahead_sampled == 3'd2 && int'(count) != FINE_STAGES);

        sum = 15'(lut[sel_used]) + (15'(count) << 4);
        reading_next = (sum >= 15'(period)) ? 14'(sum - 15'(period)) : 14'(sum);

        // coarse reading: the middle of k's spacing, on the fine path's side of the insertion
        window_end = 15'(lut[candidate + 3'd1]) + ((candidate == 3'd7) ? 15'(period) : 15'd0);
        middle_sum = 16'(lut[candidate]) + 16'(window_end);
        middle = 15'(middle_sum >> 1) + 15'(INSERTION << 4);
        middle_reading = (middle >= 15'(period)) ? 14'(middle - 15'(period)) : 14'(middle);
    end

    // outputs and selection
    // sel changes on REF's falling edge, half a REF cycle before the next sample.
    always_ff @(negedge reference or negedge reset_n) begin
        if (!reset_n) begin
            sel <= '0;
            index <= '0;
            fine_count <= '0;
            reading <= '0;
            error <= '0;
            coarse_error <= '0;
            invalid <= 1'b0;
            out_of_reach <= 1'b0;
            settled <= 1'b0;
            sel_sampled <= '0;
        end else begin
            fine_count <= count;
            sel_sampled <= sel_used;
            reading <= reading_next;
            error <= wrap(reading_next, target, period);
            coarse_error <= wrap(middle_reading, target, period);
            invalid <= !valid;
            // in tracking, a reading with k outside the line's reach from its sel measured the wrong edge
            out_of_reach <= !paired && !measured;
            // sel has settled once a reading in reach follows a reset, a stop or calibration
            if (paired || !valid)
                settled <= 1'b0;
            else if (measured)
                settled <= 1'b1;
            if (valid) begin
                index <= candidate;
                // during calibration sel sits on the even phase below k (or at or below k, with lower), so
                // each index keeps its distance from sel whatever noise does at a boundary
                if (paired)
                    sel <= (lower ? candidate : candidate - 3'd1) & 3'b110;
                else if (follow)
                    sel <= candidate - 3'd1;
            end
        end
    end

endmodule
