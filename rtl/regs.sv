// Register file: control, presets and a small status readback, written on REF.
module regs #(
    parameter int FINE_STAGES = 24,
    parameter int START_CYCLES = 8,
    parameter int PERIOD_LOW = 25,
    parameter int PERIOD_HIGH = 4 * FINE_STAGES
) (
    input  logic               reference,
    input  logic               reset_n,
    input  logic [7:0]         address,
    input  logic [15:0]        write_data,
    input  logic               write_enable,
    output logic [15:0]        read_data,
    output logic               enable,
    output logic [2:0]         icp,
    output logic [3:0]         integral_shift,
    output logic [3:0]         bang_shift,
    output logic [3:0]         n,
    output logic [3:0]         band,
    output logic [1:0]         state,
    output logic               dac_load,
    output logic [11:0]        dac_code,
    output logic [7:0][9:0]    lut,
    output logic [9:0]         period,
    output logic [9:0]         target,
    output logic               n_refused,
    output logic               state_refused,
    output logic               coarse_invalid,
    output logic               set_refused,
    input  logic               invalid,
    input  logic               lock,
    input  logic               run,
    input  logic               feedback_slow,
    input  logic [2:0]         sel,
    input  logic [11:0]        code,
    input  logic signed [10:0] error
);

    localparam logic [7:0] ADDRESS_CONTROL = 8'h00;
    localparam logic [7:0] ADDRESS_RATIO = 8'h01;
    localparam logic [7:0] ADDRESS_STATE = 8'h02;
    localparam logic [7:0] ADDRESS_BAND = 8'h03;
    localparam logic [7:0] ADDRESS_DAC = 8'h04;
    localparam logic [7:0] ADDRESS_PERIOD = 8'h05;
    localparam logic [7:0] ADDRESS_TARGET = 8'h06;
    localparam logic [7:0] ADDRESS_STATUS = 8'h07;
    localparam logic [7:0] ADDRESS_ERROR = 8'h08;
    localparam logic [7:0] ADDRESS_COMMIT = 8'h09;
    localparam logic [7:0] ADDRESS_LUT = 8'h10;
    localparam int STARTED_BITS = $clog2(START_CYCLES + 1);
    localparam logic [STARTED_BITS-1:0] STARTED = STARTED_BITS'(START_CYCLES);

    logic writing_lut;
    logic reading_lut;
    logic [2:0] entry_selected;
    logic [4:0] ratio;
    logic [15:0] shadow_period;
    logic [15:0] shadow_target;
    logic [7:0][15:0] shadow_lut;
    logic committing;
    logic period_bad;
    logic target_bad;
    logic order_bad;
    logic range_bad;
    logic [3:0] reasons;
    logic [STARTED_BITS-1:0] running;

    assign dac_load = write_enable && address == ADDRESS_DAC;
    assign dac_code = write_data[11:0];
    assign reading_lut = address[7:3] == ADDRESS_LUT[7:3];
    assign writing_lut = write_enable && reading_lut;
    assign entry_selected = address[2:0];
    assign ratio = write_data[4:0];
    assign committing = write_enable && address == ADDRESS_COMMIT && write_data[0];

    // checks on the held set
    // PERIOD_LOW is 800 MHz at a 50 ps step, and above the line's length so one subtraction wraps a
    // reading; PERIOD_HIGH keeps two spacings, sel's hold range, inside the line.
    always_comb begin
        period_bad = shadow_period < 16'(PERIOD_LOW) || shadow_period > 16'(PERIOD_HIGH);
        target_bad = shadow_target >= shadow_period;
        order_bad = 1'b0;
        range_bad = 1'b0;
        for (int entry = 0; entry < 8; entry++) begin
            if (shadow_lut[entry] >= shadow_period)
                range_bad = 1'b1;
            if (entry < 7 && shadow_lut[entry + 1] <= shadow_lut[entry])
                order_bad = 1'b1;
        end
    end

    // writes
    always_ff @(negedge reference or negedge reset_n) begin
        if (!reset_n) begin
            enable <= 1'b0;
            icp <= 3'd4;
            integral_shift <= 4'd6;
            bang_shift <= 4'd4;
            n <= 4'd15;
            band <= 4'd8;
            state <= 2'd0;
            period <= 10'd40;
            target <= 10'd0;
            shadow_period <= 16'd40;
            shadow_target <= 16'd0;
            for (int entry = 0; entry < 8; entry++) begin
                lut[entry] <= 10'(entry * 5);
                shadow_lut[entry] <= 16'(entry * 5);
            end
            n_refused <= 1'b0;
            state_refused <= 1'b0;
            coarse_invalid <= 1'b0;
            set_refused <= 1'b0;
            reasons <= '0;
            running <= '0;
        end else begin
            // the ring is given START_CYCLES REF cycles to start before a bad coarse code counts
            if (!run)
                running <= '0;
            else if (running != STARTED)
                running <= running + 1'b1;
            if (invalid && run && running == STARTED)
                coarse_invalid <= 1'b1;
            if (committing) begin
                if (period_bad || target_bad || order_bad || range_bad) begin
                    set_refused <= 1'b1;
                    reasons <= {period_bad, range_bad, order_bad, target_bad};
                end else begin
                    period <= 10'(shadow_period);
                    target <= 10'(shadow_target);
                    for (int entry = 0; entry < 8; entry++)
                        lut[entry] <= 10'(shadow_lut[entry]);
                end
            end
            if (write_enable) begin
                case (address)
                    ADDRESS_CONTROL: begin
                        enable <= write_data[0];
                        icp <= write_data[3:1];
                        integral_shift <= write_data[7:4];
                        bang_shift <= write_data[11:8];
                    end
                    ADDRESS_RATIO:
                        if (ratio >= 5'd12 && ratio <= 5'd16 && write_data[15:5] == '0)
                            n <= 4'(ratio - 5'd1);
                        else
                            n_refused <= 1'b1;
                    ADDRESS_STATE:
                        if (write_data[1:0] != 2'd3 && write_data[15:2] == '0)
                            state <= write_data[1:0];
                        else
                            state_refused <= 1'b1;
                    ADDRESS_BAND: band <= write_data[3:0];
                    ADDRESS_PERIOD: shadow_period <= write_data;
                    ADDRESS_TARGET: shadow_target <= write_data;
                    ADDRESS_STATUS: begin
                        n_refused <= 1'b0;
                        state_refused <= 1'b0;
                        coarse_invalid <= 1'b0;
                        set_refused <= 1'b0;
                        reasons <= '0;
                    end
                    default: ;
                endcase
                if (writing_lut)
                    shadow_lut[entry_selected] <= write_data;
            end
        end
    end

    // readback
    always_comb begin
        read_data = '0;
        case (address)
            ADDRESS_CONTROL: read_data = {4'd0, bang_shift, integral_shift, icp, enable};
            ADDRESS_RATIO: read_data = 16'(n) + 16'd1;
            ADDRESS_STATE: read_data = 16'(state);
            ADDRESS_BAND: read_data = 16'(band);
            ADDRESS_DAC: read_data = 16'(code);
            ADDRESS_PERIOD: read_data = 16'(period);
            ADDRESS_TARGET: read_data = 16'(target);
            ADDRESS_STATUS: read_data = {5'd0, sel, 1'b0, set_refused, feedback_slow, run, lock,
                                         coarse_invalid, state_refused, n_refused};
            ADDRESS_ERROR: read_data = 16'(error);
            ADDRESS_COMMIT: read_data = 16'(reasons);
            default:
                if (reading_lut)
                    read_data = 16'(lut[entry_selected]);
        endcase
    end

endmodule
