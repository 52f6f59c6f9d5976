// Table calibration with the pump off: sets a slow forward drift of the ring against REF, then takes each spacing as the period times the share of REF cycles at its coarse index over whole revolutions.
module lut_cal #(
    parameter int FINE_STAGES = 24,
    parameter int PERIOD_LOW = 25,
    parameter int PERIOD_HIGH = 4 * FINE_STAGES,
    parameter int REVOLUTIONS = 16,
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
    output logic                  lower,
    output logic                  done,
    output logic                  failed,
    output logic [3:0]            reasons,
    output logic [7:0][13:0]      table_value,
    output logic [13:0]           period_value
);

    typedef enum logic [3:0] {
        IDLE, SETTLING, OBSERVING, WAITING, MEASURING, AVERAGING, PERIODING, DIVIDING, FINISHING
    } phase_t;

    localparam int REASON_SEEK = 0;     // no drift of 8 to 16 cycles a phase found
    localparam int REASON_LINE = 1;     // a reading ran off the end of the line
    localparam int REASON_PERIOD = 2;   // period outside what the line measures, or a phase never seen
    localparam int REASON_TIMEOUT = 3;  // revolutions not complete within the limit

    phase_t             phase;
    logic signed [11:0] offset;
    logic [11:0]        base;  // the code at the start, restored at the end
    logic signed [9:0]  seek_step;
    logic signed [9:0]  next_step;
    logic               downward;
    logic               too_fast;
    logic               turned;
    logic               bracketed;  // once the drift has been seen on both sides, the step only halves
    logic [4:0]         tries;
    logic [7:0]         cycles;
    logic signed [3:0]  changes;  // net phases advanced, so noise at a boundary cancels
    logic [2:0]         last_index;
    logic               last_valid;
    logic [7:0][12:0]   histogram;
    logic [12:0]        total;
    // sums and samples at [{upper class, index}]
    logic [15:0][17:0]  count_sum;   // fine counts from the third sample at each index on
    logic [15:0][12:0]  count_samples;
    logic [15:0][17:0]  window_sum;  // the same, third and fourth samples only
    logic [15:0][12:0]  window_samples;
    logic               clipped;     // a sample two phases behind ran off the line
    logic [7:0][1:0]    ahead_class; // sel one or two phases behind the index, by the samples' majority
    logic [3:0]         slot;
    logic [13:0]        factor;
    logic [12:0]        multiplier;
    logic [26:0]        product;
    logic [12:0]        first_histogram;
    logic [12:0]        entry_histogram;
    logic               alternating; // the two classes take turns
    logic signed [17:0] mean_sum;
    logic [2:0]         ahead;
    logic [2:0]         relative;  // the index's distance past the lower class's distance from sel
    logic               top_clip;     // two phases behind, at the line's end
    logic               bottom_clip;  // on sel's own index, before the line's start
    logic               lower_tried;
    logic [2:0]         seen;
    logic [2:0]         seen_now;
    logic [12:0]        first_cycles;  // cycles at the indices one phase ahead of their sel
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
    logic               armed;
    logic               counted;
    logic               windowed;
    logic [7:0][17:0]   mean_sum_of;
    logic [7:0][12:0]   mean_samples_of;
    logic               periodic_started;
    logic [12:0]        code_sum;

    divide #(.NUMERATOR_BITS(40), .DENOMINATOR_BITS(28), .QUOTIENT_BITS(16)) divider (
        .reference(reference), .reset_n(reset_n), .start(divide_start), .numerator(numerator),
        .denominator(denominator), .busy(divide_busy), .done(divide_done), .quotient(quotient));

    assign busy = phase != IDLE;
    // a revolution ends where the index steps from 7 to 0, counted once the index has reached 4 since the
    // last one, so noise at that boundary cannot count it twice
    assign wrapped = valid && last_valid && last_index == 3'd7 && index == 3'd0 && armed;
    // The means leave out the first two samples at each index, because sel follows two samples late and
    // those may read against the old sel; both classes lose them alike. Where samples two phases behind run
    // off the line (600 MHz, and 750 MHz at ff), the measurement starts again with sel on the even phase at
    // or below k, so the classes sit zero and one phase behind and no reading lies over two spacings past
    // sel. Should the line then start after sel rises, it goes back to two phases behind and the means take
    // the third and fourth samples only, the same positions in both classes, so each difference is one
    // whole spacing; should those run off too, calibration fails.
    assign ahead = index - sel_sampled;
    assign relative = lower ? ahead : ahead - 3'd1;
    assign seen_now = (valid && last_valid && index == last_index) ? (seen == 3'd7 ? 3'd7 : seen + 3'd1) : 3'd0;
    assign counted = valid && seen_now >= 3'd2 && (relative == 3'd0 || relative == 3'd1)
                     && fine_count != '0 && int'(fine_count) < FINE_STAGES;
    assign windowed = counted && seen_now <= 3'd3;
    assign top_clip = valid && !lower && seen_now >= 3'd2 && ahead == 3'd2 && int'(fine_count) == FINE_STAGES;
    assign bottom_clip = valid && lower && seen_now >= 3'd2 && ahead == 3'd0 && fine_count == '0;

    // each index takes the class of most of its samples; noise at a boundary can move sel for a visit
    always_comb begin
        int place;
        alternating = 1'b1;
        for (int entry = 0; entry < 8; entry++) begin
            if (clipped)
                ahead_class[entry] = window_samples[8 + entry] > window_samples[entry] ? 2'd2 : 2'd1;
            else
                ahead_class[entry] = count_samples[8 + entry] > count_samples[entry] ? 2'd2 : 2'd1;
            place = ahead_class[entry] == 2'd2 ? 8 + entry : entry;
            mean_sum_of[entry] = clipped ? window_sum[place] : count_sum[place];
            mean_samples_of[entry] = clipped ? window_samples[place] : count_samples[place];
        end
        for (int entry = 0; entry < 8; entry++)
            if (ahead_class[entry] == ahead_class[(entry + 1) % 8])
                alternating = 1'b0;
    end

    assign slot = {relative == 3'd1, index};

    // one multiplier for the period and every entry
    always_comb begin
        if (phase == PERIODING && !periodic_started) begin
            factor = mean_sum < 0 ? '0 : (mean_sum > 18'sd16383 ? 14'd16383 : 14'(mean_sum));
            multiplier = clipped ? total : 13'd2;
        end else if (phase == PERIODING) begin
            factor = 14'(quotient);
            multiplier = first_histogram;
        end else begin
            factor = period_value;
            multiplier = cumulative + entry_histogram;
        end
    end
    assign first_histogram = histogram[0];
    assign entry_histogram = histogram[entry[2:0]];
    assign product = factor * multiplier;
    assign code_sum = 13'($signed({1'b0, base}) + 13'(offset));
    assign too_fast = changes == 4'sd4 && cycles < 8'd32;
    assign turned = tries != '0 && downward != too_fast;
    assign next_step = (turned || bracketed) ? (seek_step == 10'sd1 ? 10'sd1 : seek_step >>> 1)
                       : ((tries != '0 && seek_step < 10'sd256) ? seek_step <<< 1 : seek_step);

    always_ff @(negedge reference or negedge reset_n) begin
        if (!reset_n) begin
            phase <= IDLE;
            base <= '0;
            offset <= 12'sd4;
            seek_step <= 10'sd4;
            bracketed <= 1'b0;
            downward <= 1'b0;
            lower <= 1'b0;
            lower_tried <= 1'b0;
            tries <= '0;
            cycles <= '0;
            changes <= '0;
            last_index <= '0;
            armed <= 1'b0;
            seen <= '0;
            last_valid <= 1'b0;
            histogram <= '0;
            total <= '0;
            count_sum <= '0;
            count_samples <= '0;
            window_sum <= '0;
            window_samples <= '0;
            clipped <= 1'b0;
            mean_sum <= '0;
            first_cycles <= '0;
            periodic_started <= 1'b0;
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
            if (valid && index == 3'd4)
                armed <= 1'b1;
            else if (wrapped)
                armed <= 1'b0;
            if (valid)
                seen <= seen_now;
            if (valid) begin
                last_index <= index;
            end

            case (phase)
                IDLE:
                    if (start) begin
                        phase <= SETTLING;
                        offset <= 12'sd4;
                        seek_step <= 10'sd4;
                        bracketed <= 1'b0;
                        downward <= 1'b0;
                        lower <= 1'b0;
                        lower_tried <= 1'b0;
                        tries <= '0;
                        cycles <= '0;
                        failed <= 1'b0;
                        reasons <= '0;
                        code_load <= 1'b1;
                        code_value <= 12'(base_code + 12'd4);
                        base <= base_code;
                    end

                // seek a forward drift of one phase every 8 to 16 REF cycles, stepping the code either way:
                // the step doubles until the drift has been seen on both sides, then halves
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
                    if (valid && last_valid && index == last_index + 3'd1)
                        changes <= changes + 4'sd1;
                    else if (valid && last_valid && index == last_index - 3'd1 && changes != -4'sd8)
                        changes <= changes - 4'sd1;
                    if (changes == 4'sd4 || cycles == 8'(OBSERVE_LIMIT)) begin
                        tries <= tries + 1'b1;
                        cycles <= '0;
                        if (changes == 4'sd4 && cycles >= 8'd32 && cycles <= 8'd64) begin
                            phase <= WAITING;
                        end else if (tries == 5'(TRY_LIMIT)) begin
                            phase <= FINISHING;
                            failed <= 1'b1;
                            reasons[REASON_SEEK] <= 1'b1;
                        end else begin
                            // too fast: step down; slow, stalled or backward: step up
                            phase <= SETTLING;
                            code_load <= 1'b1;
                            downward <= too_fast;
                            bracketed <= bracketed || turned;
                            seek_step <= next_step;
                            offset <= too_fast ? offset - 12'(next_step) : offset + 12'(next_step);
                            code_value <= 12'(too_fast ? code_sum - 13'(next_step) : code_sum + 13'(next_step));
                        end
                    end
                end

                // whole revolutions, counted from one wrap of the coarse index to the REVOLUTIONS-th after it
                WAITING: begin
                    cycles <= cycles + 1'b1;
                    histogram <= '0;
                    total <= '0;
                    count_sum <= '0;
                    count_samples <= '0;
                    window_sum <= '0;
                    window_samples <= '0;
                    clipped <= 1'b0;
                    mean_sum <= '0;
                    first_cycles <= '0;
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
                    if (top_clip && !lower_tried) begin
                        phase <= WAITING;
                        lower <= 1'b1;
                        cycles <= '0;
                    end else if (bottom_clip) begin
                        phase <= WAITING;
                        lower <= 1'b0;
                        lower_tried <= 1'b1;
                        cycles <= '0;
                    end else if (wrapped && wraps == 4'(REVOLUTIONS - 1)) begin
                        phase <= AVERAGING;
                        entry <= '0;
                        divide_start <= 1'b1;
                        numerator <= 40'(mean_sum_of[0]) << 4;
                        denominator <= 28'(mean_samples_of[0]);
                        if (!alternating || mean_samples_of[0] == '0)
                            reasons[REASON_PERIOD] <= 1'b1;
                    end else begin
                        if (wrapped)
                            wraps <= wraps + 1'b1;
                        if (valid) begin
                            histogram[index] <= histogram[index] + 1'b1;
                            total <= total + 1'b1;
                            if (ahead == 3'd1 && int'(fine_count) == FINE_STAGES) begin
                                failed <= 1'b1;
                                reasons[REASON_LINE] <= 1'b1;
                            end
                        end
                        if (top_clip)
                            clipped <= 1'b1;
                        if (top_clip && seen_now <= 3'd3) begin
                            failed <= 1'b1;
                            reasons[REASON_LINE] <= 1'b1;
                        end
                        if (windowed) begin
                            window_sum[slot] <= window_sum[slot] + 18'(fine_count);
                            window_samples[slot] <= window_samples[slot] + 1'b1;
                        end
                        if (counted) begin
                            count_sum[slot] <= count_sum[slot] + 18'(fine_count);
                            count_samples[slot] <= count_samples[slot] + 1'b1;
                        end
                        if (total == 13'(MEASURE_LIMIT)) begin
                            phase <= FINISHING;
                            failed <= 1'b1;
                            reasons[REASON_TIMEOUT] <= 1'b1;
                        end
                    end
                end

                // Mean count at each index: each mean two phases behind less the one behind it is the
                // spacing of the first index of the pair, and those spacings over their share of the
                // cycles give the period.
                AVERAGING:
                    if (divide_done) begin
                        mean_sum <= ahead_class[entry[2:0]] == 2'd2 ? mean_sum + 18'(quotient)
                                                                    : mean_sum - 18'(quotient);
                        if (ahead_class[entry[2:0]] == 2'd1)
                            first_cycles <= first_cycles + histogram[entry[2:0]];
                        if (entry == 4'd7) begin
                            phase <= PERIODING;
                            entry <= '0;
                        end else begin
                            entry <= entry + 1'b1;
                            divide_start <= 1'b1;
                            numerator <= 40'(mean_sum_of[entry[2:0] + 3'd1]) << 4;
                            denominator <= 28'(mean_samples_of[entry[2:0] + 3'd1]);
                            if (mean_samples_of[entry[2:0] + 3'd1] == '0)
                                reasons[REASON_PERIOD] <= 1'b1;
                        end
                    end

                PERIODING:
                    if (!periodic_started) begin
                        periodic_started <= 1'b1;
                        divide_start <= 1'b1;
                        // whole indices: the differences sum to half the period
                        numerator <= 40'(product);
                        denominator <= clipped ? 28'(first_cycles) : 28'd1;
                    end else if (divide_done) begin
                        periodic_started <= 1'b0;
                        period_value <= 14'(quotient);
                        table_value[0] <= '0;
                        if (reasons[REASON_PERIOD] || mean_sum <= 0 || quotient < 16'(PERIOD_LOW * 16)
                            || quotient > 16'(PERIOD_HIGH * 16)) begin
                            phase <= FINISHING;
                            failed <= 1'b1;
                            reasons[REASON_PERIOD] <= 1'b1;
                        end else begin
                            phase <= DIVIDING;
                            entry <= 4'd1;
                            cumulative <= histogram[0];
                            divide_start <= 1'b1;
                            numerator <= 40'(product);
                            denominator <= 28'(total);
                        end
                    end

                // each entry as the period times the share of cycles below it
                DIVIDING:
                    if (divide_done) begin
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
                            numerator <= 40'(product);
                            denominator <= 28'(total);
                        end
                    end

                FINISHING: begin
                    phase <= IDLE;
                    done <= 1'b1;
                    code_load <= 1'b1;
                    code_value <= base;
                end

                default: phase <= IDLE;
            endcase
        end
    end

endmodule
