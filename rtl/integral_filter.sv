// Integral path: a saturating 12.8 accumulator with a sigma-delta on its top fraction bits and the DAC decode; standby holds the code.
module integral_filter (
    input  logic               reference,
    input  logic               reset_n,
    input  logic [1:0]         mode,
    input  logic signed [14:0] error,
    input  logic               valid,
    input  logic               early,
    input  logic [3:0]         integral_shift,
    input  logic [11:0]        bang_step,
    input  logic               load,
    input  logic               standby,
    input  logic [11:0]        load_code,
    output logic [19:0]        accumulator,
    output logic [11:0]        code,
    output logic [63:1]        therm,
    output logic [5:0]         bin
);

    localparam logic [1:0] MODE_BANG = 2'd1;
    localparam logic [1:0] MODE_TRACK = 2'd2;
    localparam logic signed [21:0] TOP = 22'sd1048320;

    // accumulator step
    logic signed [21:0] scaled;
    logic signed [21:0] step;
    logic signed [21:0] change;
    logic signed [21:0] total;
    logic [19:0]        accumulator_next;

    always_comb begin
        scaled = 22'(error);
        scaled = scaled <<< 4;
        scaled = scaled >>> integral_shift;
        step = $signed({10'd0, bang_step});
        case (mode)
            MODE_TRACK: change = valid ? -scaled : '0;
            MODE_BANG: change = early ? step : -step;
            default: change = '0;
        endcase
        total = $signed({2'b00, accumulator}) + change;
        if (load)
            accumulator_next = {load_code, 8'd0};
        else if (total < 0)
            accumulator_next = '0;
        else if (total > TOP)
            accumulator_next = 20'(TOP);
        else
            accumulator_next = 20'(total);
    end

    // sigma-delta
    logic [1:0]  modulator;
    logic [2:0]  modulator_sum;
    logic [12:0] code_sum;
    logic [11:0] code_next;

    assign modulator_sum = {1'b0, modulator} + {1'b0, accumulator_next[7:6]};
    assign code_sum = {1'b0, accumulator_next[19:8]} + 13'(modulator_sum[2]);
    assign code_next = code_sum[12] ? 12'd4095 : code_sum[11:0];

    // registers
    always_ff @(negedge reference or negedge reset_n) begin
        if (!reset_n) begin
            accumulator <= {12'd2048, 8'd0};
            modulator <= '0;
            code <= 12'd2048;
            therm <= {31'd0, 32'hffffffff};
            bin <= '0;
        end else if (!standby || load) begin
            accumulator <= accumulator_next;
            modulator <= modulator_sum[1:0];
            code <= code_next;
            for (int position = 1; position < 64; position++)
                therm[position] <= (32'(code_next[11:6]) >= position);
            bin <= code_next[5:0];
        end
    end

endmodule
