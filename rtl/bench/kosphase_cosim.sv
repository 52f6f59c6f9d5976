// Co-simulation wrapper for ngspice d_cosim: resets the logic, writes presets.hex through the register port, then runs on REF.
//
// Bit orders
// The ranges ascend, so node j of the d_cosim input list is input bit j and node j of the output list is
// output bit j. Each port is at most 32 bits wide, the widest that ngspice's Icarus shim carries.
// inputs   0 reference, 1 early, 2 fb_slow, 3..10 coarse[0..7], 11..34 fine[0..23], 35 far
// outputs  0..62 therm[1..63], 63..68 bin[0..5], 69..72 band[0..3], 73..75 sel[0..2], 76..78 icp[0..2],
//          79..82 n[0..3], 83 cp_en, 84 run, 85 lock, 86 loaded (all presets written)
// The standby output is not bridged.
// presets.hex: one register write a line, address and data as one hex word, e.g. 04_0800 writes 0x0800 to 0x04.

`timescale 1ps / 1ps

module kosphase_cosim (
    input  logic [0:31]  inputs_low,
    input  logic [32:35] inputs_high,
    output logic [0:31]  outputs_low,
    output logic [32:63] outputs_middle,
    output logic [64:86] outputs_high
);

    logic [0:35] inputs;
    logic [0:86] outputs;
    logic        reference;
    logic        reset_n;
    logic [7:0]  address;
    logic [15:0] write_data;
    logic        write_enable;
    logic [15:0] read_data;
    logic [7:0]  coarse;
    logic [23:0] fine;
    logic [63:1] therm;
    logic [5:0]  bin;
    logic [3:0]  band;
    logic [2:0]  sel;
    logic [2:0]  icp;
    logic [3:0]  n;
    logic        cp_en;
    logic        run;
    logic        lock;
    logic        loaded;
    logic        preset_clock;
    logic        clock;
    logic [23:0] presets [0:255];
    int          count;

    assign inputs = {inputs_low, inputs_high};
    assign reference = inputs[0];
    for (genvar position = 0; position < 8; position++)
        assign coarse[position] = inputs[3 + position];
    for (genvar position = 0; position < 24; position++)
        assign fine[position] = inputs[11 + position];

    for (genvar position = 1; position < 64; position++)
        assign outputs[position - 1] = therm[position];
    for (genvar position = 0; position < 6; position++)
        assign outputs[63 + position] = bin[position];
    for (genvar position = 0; position < 4; position++) begin : four
        assign outputs[69 + position] = band[position];
        assign outputs[79 + position] = n[position];
    end
    for (genvar position = 0; position < 3; position++) begin : three
        assign outputs[73 + position] = sel[position];
        assign outputs[76 + position] = icp[position];
    end
    assign outputs[83] = cp_en;
    assign outputs[84] = run;
    assign outputs[85] = lock;
    assign outputs[86] = loaded;
    assign outputs_low = outputs[0:31];
    assign outputs_middle = outputs[32:63];
    assign outputs_high = outputs[64:86];

    kosphase_ctrl logic_top (
        .reference(clock),
        .reset_n(reset_n),
        .coarse(coarse),
        .fine(fine),
        .early(inputs[1]),
        .far(inputs[35]),
        .fb_slow(inputs[2]),
        .address(address),
        .write_data(write_data),
        .write_enable(write_enable),
        .read_data(read_data),
        .therm(therm),
        .bin(bin),
        .band(band),
        .sel(sel),
        .icp(icp),
        .n(n),
        .cp_en(cp_en),
        .run(run),
        .standby(),
        .lock(lock)
    );

    // reset and presets
    // Reset and every preset write happen at time zero, in delta cycles: d_cosim's outputs are zero at
    // ngspice's operating point, and Icarus cannot step back when ngspice rejects a step, so any timed
    // write after zero could meet a time reversal. Each write waits for its clock edges through
    // nonblocking assignments, so the registers it sets are in place before the next write reads them.
    // A deck starts the lines that the outputs drive at their preset levels with .ic. Benches write state
    // and control first and the DAC code last, so the code loads over the tracking steps that the clocks
    // in between ran on inputs at rest. REF must stay low until loaded rises.
    assign clock = loaded ? reference : preset_clock;

    initial begin
        preset_clock = 1'b0;
        write_enable = 1'b0;
        address = '0;
        write_data = '0;
        loaded = 1'b0;
        count = 0;
        $readmemh("presets.hex", presets);
        while (count < 256 && !$isunknown(presets[count]))
            count = count + 1;
        $display("kosphase_cosim: %0d preset writes", count);
        reset_n <= 1'b0;
        @(negedge reset_n);
        reset_n <= 1'b1;
        @(posedge reset_n);
        for (int entry = 0; entry < count; entry++) begin
            {address, write_data} <= presets[entry];
            write_enable <= 1'b1;
            preset_clock <= 1'b1;
            @(posedge preset_clock);
            preset_clock <= 1'b0;
            @(negedge preset_clock);
        end
        write_enable <= 1'b0;
        address <= '0;
        write_data <= '0;
        loaded <= 1'b1;
    end

endmodule
