// -----------------------------------------------------------------------------
// railkeep_plant.sv       Behavioural LDO output stage for the bench
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module railkeep_plant (
    input  logic        clk,
    input  logic [15:0] coarse,
    input  logic [63:0] fine,
    input  logic [4:0]  trim,
    input  logic        cal,
    input  logic        zen,
    input  logic        hen,
    output logic        cmp,
    output logic        zh,
    output logic        zl,
    output logic        zl1
);

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------

    localparam real TIME_STEP  = 0.1;       // ns
    localparam real VT         = 0.800;
    localparam real VH         = 0.840;
    localparam real VL         = 0.760;
    localparam real VL1        = 0.720;
    localparam real TRIM_STEP  = 3.0e-3;
    localparam real KNEE       = 0.15;      // V, triode to saturation
    localparam real LAMBDA     = 0.1;       // 1/V
    localparam real GROUP_VOUT = 0.70;      // V, where group currents are given
    localparam real CMP_DELAY  = 2.0;       // ns
    localparam real CMP_REGEN  = 0.4;       // ns per e-fold of overdrive

    // -------------------------------------------------------------------------
    // Case settings, written by the bench
    // -------------------------------------------------------------------------

    // Group currents, delays and hysteresis come from the schematic droop
    // response bench, typical values shown here.
    real    vin            = 1.2;
    real    unit_nominal   = 11.0e-6;       // A at VOUT = VT
    real    capacitance    = 200.0e-12;
    real    group1_nominal = 3.59e-3;       // A at VOUT = GROUP_VOUT
    real    group2_nominal = 5.62e-3;
    real    zone_delay     = 2.6;           // ns, crossing to driver input
    real    driver_delay   = 0.36;          // ns
    real    hold_delay     = 0.60;          // ns, hold driver and array drivers
    real    hysteresis     = 8.0e-3;
    real    load           = 0.4e-3;
    real    offset         = 0.0;
    real    noise_sigma    = 0.3e-3;
    integer seed           = 1;

    real    vout = 0.0;

    // -------------------------------------------------------------------------
    // PMOS law, tanh knee with output conductance
    // -------------------------------------------------------------------------

    function automatic real device_law(real vds);
        return $tanh(vds / KNEE) * (1.0 + LAMBDA * (vds > 0.0 ? vds : -vds));
    endfunction

    function automatic real scaled(real nominal, real reference);
        return nominal * device_law(vin - vout) / device_law(vin - reference);
    endfunction

    // -------------------------------------------------------------------------
    // Output node
    // -------------------------------------------------------------------------

    integer units;
    real    current;
    logic   zh_raw = 1'b0, zl_raw = 1'b0, zl1_raw = 1'b0;
    logic   group1 = 1'b0, group2 = 1'b0, holding = 1'b0;

    initial begin
        zh  = 1'b0;
        zl  = 1'b0;
        zl1 = 1'b0;
        cmp = 1'b0;
    end

    always @* units = 64 * $countones(coarse) + $countones(fine);

    task automatic reset_state();
        vout = 0.0;
        holding = 1'b0;
    endtask

    initial forever begin
        #(TIME_STEP);
        current = holding === 1'b1 ? 0.0 : units * scaled(unit_nominal, VT);
        if (group1 === 1'b1) current = current + scaled(group1_nominal, GROUP_VOUT);
        if (group2 === 1'b1) current = current + scaled(group2_nominal, GROUP_VOUT);
        if (vout > 0.0) current = current - load;
        vout = vout + current * TIME_STEP * 1.0e-9 / capacitance;
        if (vout < 0.0) vout = 0.0;

        // Each flag trips at its threshold and clears a hysteresis width back
        zh_raw  = zh_raw  ? vout > VH - hysteresis  : vout > VH;
        zl_raw  = zl_raw  ? vout < VL + hysteresis  : vout < VL;
        zl1_raw = zl1_raw ? vout < VL1 + hysteresis : vout < VL1;
    end

    // Transport delays keep pulses shorter than the delay
    always @(zh_raw)  zh  <= #(zone_delay) zh_raw;
    always @(zl_raw)  zl  <= #(zone_delay) zl_raw;
    always @(zl1_raw) zl1 <= #(zone_delay) zl1_raw;

    // The comp groups see the flags through their drivers
    always @(zl or zen)  group1 <= #(driver_delay) zen === 1'b1 && zl === 1'b1;
    always @(zl1 or zen) group2 <= #(driver_delay) zen === 1'b1 && zl1 === 1'b1;

    // HOLD turns every unit off while ZH is high
    always @(zh or hen)  holding <= #(hold_delay) hen === 1'b1 && zh === 1'b1;

    // -------------------------------------------------------------------------
    // StrongARM, decides on the falling edge
    // -------------------------------------------------------------------------

    real    overdrive, delay, noise;
    integer trim_value;

    // Resolution slows as the overdrive falls, up to 10 ns, always before the
    // next rising edge 12.5 ns later.
    always @(negedge clk) begin
        trim_value = trim[4] ? -integer'(trim[3:0]) : integer'(trim[3:0]);
        noise      = noise_sigma * $dist_normal(seed, 0, 1000) / 1000.0;
        overdrive  = (cal === 1'b1 ? 0.0 : vout - VT) - (offset + TRIM_STEP * trim_value) + noise;
        delay      = CMP_DELAY;
        if (overdrive != 0.0) delay = CMP_DELAY + CMP_REGEN * $ln(1.0e-3 / (overdrive > 0.0 ? overdrive : -overdrive));
        if (delay < CMP_DELAY)       delay = CMP_DELAY;
        if (delay > CMP_DELAY + 8.0) delay = CMP_DELAY + 8.0;
        cmp <= #(delay) overdrive > 0.0;
    end

endmodule
