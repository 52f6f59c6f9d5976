// Sequential restoring divider: one quotient bit a REF cycle, quotient saturating at its width.
module divide #(
    parameter int NUMERATOR_BITS = 40,
    parameter int DENOMINATOR_BITS = 28,
    parameter int QUOTIENT_BITS = 16
) (
    input  logic                        reference,
    input  logic                        reset_n,
    input  logic                        start,
    input  logic [NUMERATOR_BITS-1:0]   numerator,
    input  logic [DENOMINATOR_BITS-1:0] denominator,
    output logic                        busy,
    output logic                        done,
    output logic [QUOTIENT_BITS-1:0]    quotient
);

    localparam int STEP_BITS = $clog2(QUOTIENT_BITS + 1);
    localparam int WIDE = NUMERATOR_BITS + QUOTIENT_BITS;

    logic [NUMERATOR_BITS-1:0] remainder;
    logic [WIDE-1:0]           shifted;
    logic [STEP_BITS-1:0]      step;
    logic                      overflow;
    logic [WIDE-1:0]           trial;

    // the quotient saturates when numerator / denominator needs more than QUOTIENT_BITS
    assign overflow = denominator == '0
                      || (WIDE'(numerator) >> QUOTIENT_BITS) >= WIDE'(denominator);
    assign shifted = WIDE'(denominator) << (step - 1);
    assign trial = WIDE'(remainder);

    always_ff @(negedge reference or negedge reset_n) begin
        if (!reset_n) begin
            remainder <= '0;
            step <= '0;
            busy <= 1'b0;
            done <= 1'b0;
            quotient <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                busy <= !overflow;
                done <= overflow;
                remainder <= numerator;
                quotient <= overflow ? '1 : '0;
                step <= STEP_BITS'(QUOTIENT_BITS);
            end else if (busy) begin
                if (trial >= shifted) begin
                    remainder <= NUMERATOR_BITS'(trial - shifted);
                    quotient[step - 1] <= 1'b1;
                end
                step <= step - 1'b1;
                if (step == STEP_BITS'(1)) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end

endmodule
