// Band search and frequency count: counts fb_slow's rising edges over a window of REF cycles, and searches the band by halves at the DAC's mid code.
module band_search #(
    parameter int LONG_WINDOW = 1024,
    parameter int SHORT_WINDOW = 256,
    parameter int SETTLE = 4
) (
    input  logic        reference,
    input  logic        reset_n,
    input  logic        fb_slow,
    input  logic        search_start,
    input  logic        count_start,
    input  logic        count_long,
    output logic        busy,
    output logic        done,
    output logic [10:0] count,
    output logic        band_load,
    output logic [3:0]  band_value,
    output logic        search_failed
);

    localparam logic [10:0] GOAL = 11'(LONG_WINDOW / 4);  // fb_slow is FB / 4, FB at REF when locked
    localparam logic [10:0] GOAL_LOW = GOAL - GOAL / 4;
    localparam logic [10:0] GOAL_HIGH = GOAL + GOAL / 4;

    logic        searching;
    logic        counting;
    logic        long_window;
    logic [10:0] cycles;
    logic [10:0] edges;
    logic        previous;
    logic [3:0]  trial;
    logic [3:0]  result;
    logic        final_window;
    logic [10:0] window;

    assign window = long_window ? 11'(LONG_WINDOW) : 11'(SHORT_WINDOW);
    assign busy = searching || counting;

    always_ff @(negedge reference or negedge reset_n) begin
        if (!reset_n) begin
            searching <= 1'b0;
            counting <= 1'b0;
            long_window <= 1'b1;
            cycles <= '0;
            edges <= '0;
            previous <= 1'b0;
            trial <= '0;
            result <= '0;
            final_window <= 1'b0;
            done <= 1'b0;
            count <= '0;
            band_load <= 1'b0;
            band_value <= '0;
            search_failed <= 1'b0;
        end else begin
            done <= 1'b0;
            band_load <= 1'b0;
            previous <= fb_slow;

            if (search_start) begin
                searching <= 1'b1;
                counting <= 1'b1;
                long_window <= 1'b1;
                trial <= 4'b1000;
                result <= '0;
                final_window <= 1'b0;
                band_load <= 1'b1;
                band_value <= 4'b1000;
                search_failed <= 1'b0;
                cycles <= '0;
                edges <= '0;
            end else if (count_start) begin
                counting <= 1'b1;
                long_window <= count_long;
                cycles <= '0;
                edges <= '0;
            end else if (counting) begin
                // SETTLE cycles after each band or code change before the window opens
                cycles <= cycles + 1'b1;
                if (cycles >= 11'(SETTLE) && fb_slow && !previous)
                    edges <= edges + 1'b1;
                if (cycles == window + 11'(SETTLE)) begin
                    cycles <= '0;
                    edges <= '0;
                    count <= edges;
                    if (!searching) begin
                        counting <= 1'b0;
                        done <= 1'b1;
                    end else if (final_window) begin
                        searching <= 1'b0;
                        counting <= 1'b0;
                        done <= 1'b1;
                        search_failed <= edges < GOAL_LOW || edges > GOAL_HIGH;
                    end else begin
                        // a band at or below the goal keeps its bit
                        if (edges <= GOAL)
                            result <= result | trial;
                        trial <= trial >> 1;
                        band_load <= 1'b1;
                        if (trial == 4'b0001) begin
                            final_window <= 1'b1;
                            band_value <= edges <= GOAL ? (result | trial) : result;
                        end else
                            band_value <= (edges <= GOAL ? (result | trial) : result) | (trial >> 1);
                    end
                end
            end
        end
    end

endmodule
