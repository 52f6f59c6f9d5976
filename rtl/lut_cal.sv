// Table calibration with the pump off: sets a slow drift of the ring against REF, then derives each spacing from the share of REF cycles at each coarse index over whole revolutions, scaled by the period that the drift per cycle gives.
module lut_cal #(
    parameter int FINE_STAGES = 24,
    parameter int PERIOD_LOW = 25,
    parameter int PERIOD_HIGH = 4 * FINE_STAGES,
    parameter int REVOLUTIONS = 8,
    parameter int SETTLE = 4,
    parameter int OBSERVE_LIMIT = 128,
    parameter int TRY_LIMIT = 24,
    parameter int MEASURE_LIMIT = 4000,
    localparam int COUNT_BITS = $clog2(FINE_STAGES + 1)
) (
    input  logic                  reference,
    input  logic                  reset_n,
    input  logic                  start,
    input  logic                  valid,
    input  logic [2:0]            index,
    input  logic [COUNT_BITS-1:0] fine_count,
    input  logic [2:0]            sel_sampled,
    input  logic [11:0]           base_code,
    output logic                  code_load,
    output logic [11:0]           code_value,
    output logic                  busy,
    output logic                  done,
    output logic                  failed,
    output logic [3:0]            reasons,
    output logic [7:0][13:0]      table_value,
    output logic [13:0]           period_value
);

    typedef enum logic [2:0] {
        IDLE, SETTLING, OBSERVING, WAITING, MEASURING, DIVIDING, FINISHING
    } phase_t;

    localparam int REASON_SEEK = 0;     // no drift of 8 to 16 cycles a phase found
    localparam int REASON_LINE = 1;     // a spacing reached the end of the line
    localparam int REASON_PERIOD = 2;   // period outside what the line measures, or a phase never seen
    localparam int REASON_TIMEOUT = 3;  // revolutions not complete within the limit

    phase_t             phase;
    logic signed [9:0]  offset;
    logic               flipped;
    logic [4:0]         tries;
    logic [7:0]         cycles;
    logic [2:0]         changes;
    logic [2:0]         last_index;
    logic               last_valid;
    logic [COUNT_BITS-1:0] last_count;
    logic [2:0]         last_sel;
    logic [7:0][12:0]   histogram;
    logic [12:0]        total;
    logic signed [18:0] drift;
    logic [12:0]        pairs;
    logic [3:0]         wraps;
    logic [3:0]         entry;
    logic [12:0]        cumulative;
    logic               divide_start;
    logic [39:0]        numerator;
    logic [27:0]        denominator;
    logic               divide_busy;
    logic               divide_done;
    logic [15:0]        quotient;
    logic               wrapped;
    logic               counts_inside;
    logic [12:0]        code_sum;
    logic [18:0]        drift_size;

    divide #(.NUMERATOR_BITS(40), .DENOMINATOR_BITS(28), .QUOTIENT_BITS(16)) divider (
        .reference(reference), .reset_n(reset_n), .start(divide_start), .numerator(numerator),
        .denominator(denominator), .busy(divide_busy), .done(divide_done), .quotient(quotient));

    assign busy = phase != IDLE;
    assign wrapped = valid && last_valid && ((last_index == 3'd7 && index == 3'd0) || (last_index == 3'd0 && index == 3'd7));
    assign counts_inside = valid && last_valid && sel_sampled == last_sel && fine_count != '0
                           && int'(fine_count) < FINE_STAGES && last_count != '0 && int'(last_count) < FINE_STAGES;
    assign code_sum = 13'($signed({1'b0, base_code}) + 13'(offset));
    assign drift_size = drift < 0 ? 19'(-drift) : 19'(drift);

    always_ff @(negedge reference or negedge reset_n) begin
        if (!reset_n) begin
            phase <= IDLE;
            offset <= 10'sd4;
            flipped <= 1'b0;
            tries <= '0;
            cycles <= '0;
            changes <= '0;
            last_index <= '0;
            last_valid <= 1'b0;
            last_count <= '0;
            last_sel <= '0;
            histogram <= '0;
            total <= '0;
            drift <= '0;
            pairs <= '0;
            wraps <= '0;
            entry <= '0;
            cumulative <= '0;
            divide_start <= 1'b0;
            numerator <= '0;
            denominator <= '0;
            code_load <= 1'b0;
            code_value <= '0;
            done <= 1'b0;
            failed <= 1'b0;
            reasons <= '0;
            table_value <= '0;
            period_value <= '0;
        end else begin
            code_load <= 1'b0;
            done <= 1'b0;
            divide_start <= 1'b0;
            last_valid <= valid;
            if (valid) begin
                last_index <= index;
                last_count <= fine_count;
                last_sel <= sel_sampled;
            end

            case (phase)
                IDLE:
                    if (start) begin
                        phase <= SETTLING;
                        offset <= 10'sd4;
                        flipped <= 1'b0;
                        tries <= '0;
                        cycles <= '0;
                        failed <= 1'b0;
                        reasons <= '0;
                        code_load <= 1'b1;
                        code_value <= 12'(base_code + 12'd4);
                    end

                // seek a drift of one phase every 8 to 16 REF cycles, either way
                SETTLING: begin
                    cycles <= cycles + 1'b1;
                    if (cycles == 8'(SETTLE)) begin
                        phase <= OBSERVING;
                        cycles <= '0;
                        changes <= '0;
                    end
                end

                OBSERVING: begin
                    cycles <= cycles + 1'b1;
                    if (valid && last_valid && index != last_index)
                        changes <= changes + 1'b1;
                    if (changes == 3'd4 || cycles == 8'(OBSERVE_LIMIT)) begin
                        tries <= tries + 1'b1;
                        cycles <= '0;
                        if (changes == 3'd4 && cycles >= 8'd32 && cycles <= 8'd64) begin
                            phase <= WAITING;
                        end else if (tries == 5'(TRY_LIMIT)) begin
                            phase <= FINISHING;
                            failed <= 1'b1;
                            reasons[REASON_SEEK] <= 1'b1;
                        end else begin
                            phase <= SETTLING;
                            code_load <= 1'b1;
                            if (changes == 3'd4 && cycles < 8'd32) begin
                                if (offset > 10'sd1 || offset < -10'sd1) begin
                                    offset <= offset >>> 1;
                                    code_value <= 12'(code_sum - 13'(offset) + 13'(offset >>> 1));
                                end else
                                    phase <= WAITING;
                            end else if (offset < 10'sd128 && offset > -10'sd128) begin
                                offset <= offset <<< 1;
                                code_value <= 12'(code_sum + 13'(offset));
                            end else if (!flipped) begin
                                flipped <= 1'b1;
                                offset <= -10'sd4;
                                code_value <= 12'(base_code - 12'd4);
                            end else begin
                                phase <= FINISHING;
                                code_load <= 1'b0;
                                failed <= 1'b1;
                                reasons[REASON_SEEK] <= 1'b1;
                            end
                        end
                    end
                end

                // whole revolutions, counted from one wrap of the coarse index to the REVOLUTIONS-th after it
                WAITING: begin
                    cycles <= cycles + 1'b1;
                    histogram <= '0;
                    total <= '0;
                    drift <= '0;
                    pairs <= '0;
                    wraps <= '0;
                    if (wrapped) begin
                        phase <= MEASURING;
                        histogram[index] <= 13'd1;
                        total <= 13'd1;
                    end else if (cycles == 8'd255) begin
                        phase <= FINISHING;
                        failed <= 1'b1;
                        reasons[REASON_TIMEOUT] <= 1'b1;
                    end
                end

                MEASURING: begin
                    if (wrapped && wraps == 4'(REVOLUTIONS - 1)) begin
                        phase <= DIVIDING;
                        entry <= '0;
                        divide_start <= 1'b1;
                        numerator <= 40'(drift_size) * 40'(total) * 40'd16;
                        denominator <= 28'(pairs) * 28'(REVOLUTIONS);
                    end else begin
                        if (wrapped)
                            wraps <= wraps + 1'b1;
                        if (valid) begin
                            histogram[index] <= histogram[index] + 1'b1;
                            total <= total + 1'b1;
                            if (index - sel_sampled == 3'd1 && int'(fine_count) == FINE_STAGES) begin
                                failed <= 1'b1;
                                reasons[REASON_LINE] <= 1'b1;
                            end
                        end
                        if (counts_inside) begin
                            drift <= drift + 19'($signed({1'b0, fine_count})) - 19'($signed({1'b0, last_count}));
                            pairs <= pairs + 1'b1;
                        end
                        if (total == 13'(MEASURE_LIMIT)) begin
                            phase <= FINISHING;
                            failed <= 1'b1;
                            reasons[REASON_TIMEOUT] <= 1'b1;
                        end
                    end
                end

                // period, then each entry as the period times the share of cycles below it
                DIVIDING:
                    if (divide_done) begin
                        if (entry == 4'd0) begin
                            period_value <= 14'(quotient);
                            table_value[0] <= '0;
                            if (quotient < 16'(PERIOD_LOW * 16) || quotient > 16'(PERIOD_HIGH * 16)) begin
                                phase <= FINISHING;
                                failed <= 1'b1;
                                reasons[REASON_PERIOD] <= 1'b1;
                            end else begin
                                entry <= 4'd1;
                                cumulative <= histogram[0];
                                divide_start <= 1'b1;
                                numerator <= 40'(quotient) * 40'(histogram[0]);
                                denominator <= 28'(total);
                            end
                        end else begin
                            table_value[entry[2:0]] <= 14'(quotient);
                            if (14'(quotient) <= table_value[entry[2:0] - 3'd1]) begin
                                failed <= 1'b1;
                                reasons[REASON_PERIOD] <= 1'b1;
                            end
                            if (entry == 4'd7)
                                phase <= FINISHING;
                            else begin
                                entry <= entry + 1'b1;
                                cumulative <= cumulative + histogram[entry[2:0]];
                                divide_start <= 1'b1;
                                numerator <= 40'(period_value) * 40'(cumulative + histogram[entry[2:0]]);
                                denominator <= 28'(total);
                            end
                        end
                    end

                FINISHING: begin
                    phase <= IDLE;
                    done <= 1'b1;
                    code_load <= 1'b1;
                    code_value <= base_code;
                end

                default: phase <= IDLE;
            endcase
        end
    end

endmodule
