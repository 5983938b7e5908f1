// -----------------------------------------------------------------------------
// railkeep_reset.sv       Unknown output bits through enable and release
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module railkeep_reset;

    localparam real CLOCK_PERIOD  = 25.0;      // ns
    localparam int  OUTPUT_BITS   = 116;
    localparam int  HELD_CYCLES   = 8;
    localparam int  RELEASE_CYCLES = 64;

    logic        clk = 1'b0;
    logic        en  = 1'bx;
    logic [15:0] coarse;
    logic [63:0] fine;
    logic [4:0]  trim;
    logic        cal, zen, hen, locked;
    logic [10:0] code;

    always #(CLOCK_PERIOD / 2.0) clk = ~clk;

    railkeep_ctrl dut (
        .clk         (clk),
        .en          (en),
        .cmp         (1'b0),
        .zh          (1'b0),
        .zl          (1'b0),
        .zl1         (1'b0),
        .preset      (1'b0),
        .preset_code (11'd0),
        .preset_trim (5'd0),
        .coarse      (coarse),
        .fine        (fine),
        .trim        (trim),
        .cal         (cal),
        .zen         (zen),
        .hen         (hen),
        .locked      (locked),
        .code        (code)
    );

    // -------------------------------------------------------------------------
    // Bits seen unknown at least once
    // -------------------------------------------------------------------------

    logic [OUTPUT_BITS-1:0] seen = '0;
    integer                 samples = 0;

    task automatic sample();
        logic [OUTPUT_BITS-1:0] outputs;
        outputs = {coarse, fine, trim, cal, zen, hen, locked, code};
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) seen[i] = 1'b1;
        samples++;
    endtask

    // en falls before the first clock edge and the clock runs while it is
    // low, so a register left out of the reset still shows X after every
    // edge. Every other input is held at 0.
    initial begin
        #(1.0);
        en = 1'b0;
        #(1.0);
        sample();
        repeat (HELD_CYCLES) begin
            @(negedge clk);
            sample();
        end

        #(3.7);
        en = 1'b1;
        repeat (RELEASE_CYCLES) begin
            @(negedge clk);
            sample();
        end

        $display("RESET samples=%0d unknown_bits=%0d", samples, $countones(seen));
        for (int i = 0; i < OUTPUT_BITS; i++) if (seen[i]) $display("UNKNOWN bit=%0d", i);
        $finish;
    end

endmodule
