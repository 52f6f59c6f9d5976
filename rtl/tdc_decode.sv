// Decodes the two-step TDC into a wrapped phase error, in fine steps with four fraction bits, and keeps the fine line's phase selection.
module tdc_decode #(
    parameter int FINE_STAGES = 24,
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
    output logic                   invalid,
    output logic                   out_of_reach
);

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
    logic [14:0]           sum;
    logic [13:0]           reading_next;
    logic signed [15:0]    difference;
    logic signed [16:0]    doubled;
    logic signed [15:0]    wrapped;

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

        sum = 15'(lut[sel_used]) + (15'(count) << 4);
        reading_next = (sum >= 15'(period)) ? 14'(sum - 15'(period)) : 14'(sum);

        difference = $signed({2'b00, reading_next}) - $signed({2'b00, target});
        doubled = 17'(difference) <<< 1;
        if (doubled >= $signed({3'b000, period}))
            wrapped = difference - $signed({2'b00, period});
        else if (doubled < -$signed({3'b000, period}))
            wrapped = difference + $signed({2'b00, period});
        else
            wrapped = difference;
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
            invalid <= 1'b0;
            out_of_reach <= 1'b0;
            sel_sampled <= '0;
        end else begin
            fine_count <= count;
            sel_sampled <= sel_used;
            reading <= reading_next;
            error <= 15'(wrapped);
            invalid <= !valid;
            // in tracking, a reading with k outside the line's reach from sel measured the wrong edge
            out_of_reach <= !paired && !reach;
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
