// -----------------------------------------------------------------------------
// railkeep_cosim.sv       Controller wrapper for ngspice d_cosim
// -----------------------------------------------------------------------------

// ngspice's Verilator shim reads each port with a 32-bit shift and lists the
// ports in its own order, so the wrapper has one input vector and one output
// vector of at most 32 bits. The 115 controller outputs are split into four
// pages of 32 bits, and one library is built per page with -GPAGE=n. The four
// instances share the bridged inputs and run in lockstep.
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
// Output dout = word[32*PAGE+31 : 32*PAGE], MSB first in the node list
//   word[10:0]     code[10:0]
//   word[15:11]    trim[4:0]
//   word[16]       cal
//   word[17]       zen
//   word[18]       locked
//   word[31:19]    0
//   word[47:32]    coarse[15:0]
//   word[63:48]    fine[15:0]
//   word[95:64]    fine[47:16]
//   word[111:96]   fine[63:48]
//   word[127:112]  0

module railkeep_cosim #(
    parameter int PAGE = 0
) (
    input  logic [22:0] din,
    output logic [31:0] dout
);

    logic [15:0]  coarse;
    logic [63:0]  fine;
    logic [4:0]   trim;
    logic         cal, zen, locked;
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
        .locked      (locked),
        .code        (code)
    );

    assign word = {16'd0, fine, coarse, 13'd0, locked, zen, cal, trim, code};
    assign dout = word[32*PAGE +: 32];

endmodule
