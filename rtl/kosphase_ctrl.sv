// Top of the kosphase logic: TDC decode, integral filter, lock detector and registers, all on REF's falling edge.
module kosphase_ctrl #(
    parameter int FINE_STAGES = 24
) (
    input  logic                    reference,
    input  logic                    reset_n,
    input  logic [7:0]              coarse,
    input  logic [FINE_STAGES-1:0]  fine,
    input  logic                    early,
    input  logic                    fb_slow,
    input  logic [7:0]              address,
    input  logic [15:0]             write_data,
    input  logic                    write_enable,
    output logic [15:0]             read_data,
    output logic [63:1]             therm,
    output logic [5:0]              bin,
    output logic [3:0]              band,
    output logic [2:0]              sel,
    output logic [2:0]              icp,
    output logic [3:0]              n,
    output logic                    cp_en,
    output logic                    run,
    output logic                    lock
);

    localparam int COUNT_BITS = $clog2(FINE_STAGES + 1);
    localparam logic [1:0] STATE_IDLE = 2'd0;
    localparam logic [1:0] STATE_TRACK = 2'd2;

    logic               enable;
    logic [3:0]         integral_shift;
    logic [3:0]         bang_shift;
    logic [1:0]         state;
    logic [1:0]         mode;
    logic               dac_load;
    logic [11:0]        dac_code;
    logic [7:0][9:0]    lut;
    logic [9:0]         period;
    logic [9:0]         target;
    logic               n_refused;
    logic               state_refused;
    logic               coarse_invalid;
    logic               set_refused;
    logic [2:0]         index;
    logic [COUNT_BITS-1:0] fine_count;
    logic [9:0]         reading;
    logic signed [10:0] error;
    logic               invalid;
    logic [19:0]        accumulator;
    logic [11:0]        code;
    logic               early_captured;
    logic [1:0]         feedback_synchroniser;

    // capture and synchroniser
    always_ff @(negedge reference or negedge reset_n) begin
        if (!reset_n) begin
            early_captured <= 1'b0;
            feedback_synchroniser <= '0;
            run <= 1'b0;
            cp_en <= 1'b0;
        end else begin
            early_captured <= early;
            feedback_synchroniser <= {feedback_synchroniser[0], fb_slow};
            run <= enable;
            cp_en <= enable && state != STATE_IDLE;
        end
    end

    assign mode = enable ? state : STATE_IDLE;

    regs #(.FINE_STAGES(FINE_STAGES)) registers (
        .reference(reference),
        .reset_n(reset_n),
        .address(address),
        .write_data(write_data),
        .write_enable(write_enable),
        .read_data(read_data),
        .enable(enable),
        .icp(icp),
        .integral_shift(integral_shift),
        .bang_shift(bang_shift),
        .n(n),
        .band(band),
        .state(state),
        .dac_load(dac_load),
        .dac_code(dac_code),
        .lut(lut),
        .period(period),
        .target(target),
        .n_refused(n_refused),
        .state_refused(state_refused),
        .coarse_invalid(coarse_invalid),
        .set_refused(set_refused),
        .invalid(invalid),
        .lock(lock),
        .run(run),
        .feedback_slow(feedback_synchroniser[1]),
        .sel(sel),
        .code(code),
        .error(error)
    );

    tdc_decode #(.FINE_STAGES(FINE_STAGES)) decoder (
        .reference(reference),
        .reset_n(reset_n),
        .coarse(coarse),
        .fine(fine),
        .lut(lut),
        .period(period),
        .target(target),
        .sel(sel),
        .index(index),
        .fine_count(fine_count),
        .reading(reading),
        .error(error),
        .invalid(invalid)
    );

    integral_filter filter (
        .reference(reference),
        .reset_n(reset_n),
        .mode(mode),
        .error(error),
        .early(early_captured),
        .integral_shift(integral_shift),
        .bang_shift(bang_shift),
        .load(dac_load),
        .load_code(dac_code),
        .accumulator(accumulator),
        .code(code),
        .therm(therm),
        .bin(bin)
    );

    lock_detect detector (
        .reference(reference),
        .reset_n(reset_n),
        .active(mode == STATE_TRACK),
        .error(error),
        .lock(lock)
    );

endmodule
