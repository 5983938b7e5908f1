// -----------------------------------------------------------------------------
// railkeep_cosim.sv       Controller wrapper for ngspice d_cosim
// -----------------------------------------------------------------------------

// ngspice's Verilator shim keeps one model a process and reads each port
// with a 32-bit shift, so a single wrapper has one input vector and four
// 32-bit output pages. The shim lists the pages in the order of the generated
// header's outputs.h, which the top cell's node list follows.
//
// Input din (node list in the a instance is MSB first, din[22] to din[0])
//   din[0]      clk
//   din[1]      en
//   din[2]      cmp
//   din[3]      zh
//   din[4]      zl
//   din[5]      zl1
//   din[6]      preset
//   din[17:7]   preset_code[10:0]
//   din[22:18]  preset_trim[4:0]
//
// Output pages dout0 to dout3 = word[31:0] to word[127:96], MSB first
//   word[10:0]     code[10:0]
//   word[15:11]    trim[4:0]
//   word[16]       cal
//   word[17]       zen
//   word[18]       locked
//   word[19]       hen
//   word[31:20]    0
//   word[47:32]    coarse[15:0]
//   word[63:48]    fine[15:0]
//   word[95:64]    fine[47:16]
//   word[111:96]   fine[63:48]
//   word[127:112]  0

module railkeep_cosim (
    input  logic [22:0] din,
    output logic [31:0] dout0,
    output logic [31:0] dout1,
    output logic [31:0] dout2,
    output logic [31:0] dout3
);

    logic [15:0]  coarse;
    logic [63:0]  fine;
    logic [4:0]   trim;
    logic         cal, zen, hen, locked;
    logic [10:0]  code;
    logic [127:0] word;

    railkeep_ctrl u_ctrl (
        .clk         (din[0]),
        .en          (din[1]),
        .cmp         (din[2]),
        .zh          (din[3]),
        .zl          (din[4]),
        .zl1         (din[5]),
        .preset      (din[6]),
        .preset_code (din[17:7]),
        .preset_trim (din[22:18]),
        .coarse      (coarse),
        .fine        (fine),
        .trim        (trim),
        .cal         (cal),
        .zen         (zen),
        .hen         (hen),
        .locked      (locked),
        .code        (code)
    );

    assign word = {16'd0, fine, coarse, 12'd0, hen, locked, zen, cal, trim, code};
    assign dout0 = word[31:0];
    assign dout1 = word[63:32];
    assign dout2 = word[95:64];
    assign dout3 = word[127:96];

endmodule
