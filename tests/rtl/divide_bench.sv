// Bench for divide: quotients against integer division, saturation at the quotient's width and a zero denominator.
`timescale 1ns / 1ps

module divide_bench;

    logic        reference = 1'b0;
    logic        reset_n = 1'b0;
    logic        start = 1'b0;
    logic [39:0] numerator;
    logic [27:0] denominator;
    logic        busy;
    logic        done;
    logic [15:0] quotient;
    int          failures;
    int          cycles;

    always #10 reference = ~reference;

    divide #(.NUMERATOR_BITS(40), .DENOMINATOR_BITS(28), .QUOTIENT_BITS(16)) divider (.*);

    task automatic check_division(input longint top, input longint bottom);
        longint expected;
        expected = (bottom == 0 || top / bottom > 65535) ? 65535 : top / bottom;
        @(posedge reference);
        numerator = 40'(top);
        denominator = 28'(bottom);
        start = 1'b1;
        @(posedge reference);
        start = 1'b0;
        cycles = 0;
        while (!done && cycles < 40) begin
            @(posedge reference);
            cycles++;
        end
        if (!done || quotient != 16'(expected) || cycles > 17) begin
            failures++;
            $display("CHECK %0d / %0d FAIL quotient %0d after %0d cycles, expected %0d", top, bottom, quotient,
                     cycles, expected);
        end
    endtask

    initial begin
        repeat (2) @(posedge reference);
        reset_n = 1'b1;
        failures = 0;
        check_division(1000, 7);
        check_division(7, 1000);
        check_division(123456789, 3000);
        check_division(3000, 123456789);
        check_division(65535 * 5, 5);
        check_division(65535 * 5 + 4, 5);
        check_division(65536 * 5, 5);
        check_division(5, 0);
        check_division(0, 9);
        $display("RESULT divide %s %0d", failures == 0 ? "PASS" : "FAIL", failures);
        $finish;
    end

endmodule
