// Test-mode controller

`timescale 1ns / 1ps

module controller (
    input  logic        RESET_N,
    input  logic        TEST,
    input  logic        STROBE,
    output logic        RUN,
    output logic [7:0]  HOLD_N,
    output logic [15:0] PLATE_SEL,
    output logic [1:0]  PORT_SEL
);

    logic       active;
    logic [3:0] index_gray;
    logic [3:0] index_binary;
    logic [3:0] next_binary;

    assign active = RESET_N & TEST;
    assign RUN = RESET_N & ~TEST;

    // Step the Gray-coded switch index
    // The index is cleared without a clock, so TEST falling returns the
    // filter to normal mode even when STROBE stays idle. Switch 0 is
    // selected as soon as TEST rises, before the first STROBE.
    always_ff @(posedge STROBE or negedge active) begin
        if (!active)
            index_gray <= 4'b0000;
        else
            index_gray <= next_binary ^ (next_binary >> 1);
    end

    // Convert Gray to binary
    assign index_binary = {index_gray[3],
                           ^index_gray[3:2],
                           ^index_gray[3:1],
                           ^index_gray[3:0]};
    assign next_binary = index_binary + 4'd1;

    // Decode the switch from the Gray state
    // Each select is one minterm of the Gray register, so a step changes
    // exactly two selects and no third one can pulse between them.
    for (genvar switch_index = 0; switch_index < 16; switch_index++) begin : decode
        localparam logic [3:0] CODE = 4'(switch_index ^ (switch_index >> 1));
        assign PLATE_SEL[switch_index] = active & (index_gray == CODE);
    end

    // Hold one path and pick its port
    for (genvar path = 0; path < 8; path++) begin : hold
        assign HOLD_N[path] = ~(PLATE_SEL[path] | PLATE_SEL[path + 8]);
    end
    assign PORT_SEL[0] = |PLATE_SEL[7:0];
    assign PORT_SEL[1] = |PLATE_SEL[15:8];

endmodule
