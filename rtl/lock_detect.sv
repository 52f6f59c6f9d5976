// Lock detector: lock holds while the phase error stays within two fine steps for 32 cycles with no far flag, and a loss is reported after 4 valid readings past 0.4 of the period.
module lock_detect (
    input  logic               reference,
    input  logic               reset_n,
    input  logic               active,
    input  logic signed [14:0] error,
    input  logic               far,
    input  logic               valid,
    input  logic [13:0]        period,
    output logic               lock,
    output logic               lost
);

    localparam logic signed [14:0] NEAR = 15'sd32;  // two fine steps

    logic [5:0]  count;
    logic [2:0]  outside;
    logic        near;
    logic [14:0] magnitude;
    logic        beyond;

    assign near = error >= -NEAR && error <= NEAR;
    assign magnitude = error < 0 ? 15'(-error) : 15'(error);
    assign beyond = 18'(magnitude) * 18'd5 > 18'(period) * 18'd2;

    always_ff @(negedge reference or negedge reset_n) begin
        if (!reset_n) begin
            count <= '0;
            lock <= 1'b0;
            outside <= '0;
            lost <= 1'b0;
        end else begin
            if (!active || !near || far) begin
                count <= '0;
                lock <= 1'b0;
            end else begin
                if (count != 6'd32)
                    count <= count + 6'd1;
                lock <= count >= 6'd31;
            end
            if (!active || !beyond || !valid)
                outside <= '0;
            else if (outside != 3'd4)
                outside <= outside + 3'd1;
            lost <= active && beyond && valid && outside == 3'd3;
        end
    end

endmodule
