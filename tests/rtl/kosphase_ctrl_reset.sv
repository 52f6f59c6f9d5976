// Reset test of kosphase_ctrl: counts the output bits still unknown after reset, with REF stopped (+case=stopped) or running (+case=running).
`timescale 1ns / 1ps

module kosphase_ctrl_reset;

    localparam int WIDTH = 103;

    logic        reference = 1'b0;
    logic        reset_n;
    logic [7:0]  coarse = 8'b0000_0000;
    logic [23:0] fine = '0;
    logic        early = 1'b0;
    logic        far = 1'b0;
    logic        fb_slow = 1'b0;
    logic [7:0]  address = '0;
    logic [15:0] write_data = '0;
    logic        write_enable = 1'b0;
    logic [15:0] read_data;
    logic [63:1] therm;
    logic [5:0]  bin;
    logic [3:0]  band;
    logic [2:0]  sel;
    logic [2:0]  icp;
    logic [3:0]  n;
    logic        cp_en;
    logic        run;
    logic        standby;
    logic        lock;

    logic [WIDTH-1:0] outputs;
    logic [WIDTH-1:0] unknown = '0;
    string            case_name;
    bit               running;
    int               count;

    kosphase_ctrl logic_top (.*);

    // Bit b of outputs, by name, for the log.
    function automatic string name_of(input int b);
        if (b >= 87) return $sformatf("read_data[%0d]", b - 87);
        if (b >= 24) return $sformatf("therm[%0d]", b - 23);
        if (b >= 18) return $sformatf("bin[%0d]", b - 18);
        if (b >= 14) return $sformatf("band[%0d]", b - 14);
        if (b >= 11) return $sformatf("sel[%0d]", b - 11);
        if (b >= 8) return $sformatf("icp[%0d]", b - 8);
        if (b >= 4) return $sformatf("n[%0d]", b - 4);
        if (b == 3) return "cp_en";
        if (b == 2) return "run";
        if (b == 1) return "standby";
        return "lock";
    endfunction

    // Icarus 13 can call a wide concatenation of port-connected bits unknown while every bit is 0 or 1,
    // so the bits are copied into one variable and tested one by one.
    task automatic look();
        outputs = {read_data, therm, bin, band, sel, icp, n, cp_en, run, standby, lock};
        for (int b = 0; b < WIDTH; b++)
            if ($isunknown(outputs[b]))
                unknown[b] = 1'b1;
    endtask

    initial begin
        if (!$value$plusargs("case=%s", case_name) || (case_name != "stopped" && case_name != "running")) begin
            $display("kosphase_ctrl_reset: give +case=stopped or +case=running");
            $fatal(1);
        end
        running = case_name == "running";
        // reset_n starts unknown and falls after time zero, so the flops' asynchronous reset sees an edge
        #5 reset_n = 1'b0;
        if (running) begin
            fork
                forever #10 reference = ~reference;
            join_none
            repeat (3) @(posedge reference);
        end else
            #60;
        reset_n = 1'b1;
        #1 look();
        if (running) begin
            // the ring's inputs move, and every address is read
            for (int cycle = 0; cycle < 48; cycle++) begin
                @(posedge reference);
                address = 8'(cycle);
                coarse = {coarse[6:0], ~coarse[7]};
                fine = 24'((25'd1 << (cycle % 25)) - 25'd1);
                early = cycle[0];
                far = cycle[1];
                fb_slow = cycle[2];
                #1 look();
                @(negedge reference);
                #1 look();
            end
        end else begin
            for (int step = 0; step < 48; step++) begin
                address = 8'(step);
                #20 look();
            end
        end
        count = 0;
        for (int b = 0; b < WIDTH; b++)
            if (unknown[b]) begin
                count++;
                $display("unknown %s %s", case_name, name_of(b));
            end
        $display("unknown_bits %s %0d", case_name, count);
        $display("done %s", case_name);
        $finish;
    end

endmodule
