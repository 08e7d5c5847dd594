// ---------------------------------------------------------------------------
// tobttd_ctrl.sv  control block, latched setting and tap
// ---------------------------------------------------------------------------

module tobttd_ctrl (
    input  logic       load,    // latches transparent while high
    input  logic       rst_n,   // asynchronous, active low
    input  logic [3:0] code,    // delay setting, 0..12
    input  logic [2:0] tap,     // tap select, 0..6
    input  logic [4:0] r1,      // ratio trim words, one a cell
    input  logic [4:0] r2,
    input  logic [4:0] r3,
    input  logic [4:0] r4,
    input  logic [4:0] r5,
    input  logic [4:0] r6,
    input  logic [3:0] g,       // LNA gain trim word
    output logic [5:0] d12,
    output logic [5:0] d24,
    output logic [6:0] sel,
    output logic       err,
    output logic [4:0] r1_dac,
    output logic [4:0] r2_dac,
    output logic [4:0] r3_dac,
    output logic [4:0] r4_dac,
    output logic [4:0] r5_dac,
    output logic [4:0] r6_dac,
    output logic [3:0] g_dac
);

    // -----------------------------------------------------------------------
    // Setting and tap latches
    // -----------------------------------------------------------------------
    // Latches rather than flip-flops, so that every channel operating point
    // finds one state. Tap bits 2 and 1 are held inverted: the all-zero reset
    // state then reads as setting 0 and tap 6 with no gate in a data path.
    logic [3:0] code_held;
    logic [2:0] tap_stored;
    logic [2:0] tap_held;

    always_latch begin
        if (!rst_n) begin
            code_held  <= 4'd0;
            tap_stored <= 3'd0;
        end else if (load) begin
            code_held  <= code;
            tap_stored <= tap ^ 3'b110;
        end
    end

    assign tap_held = tap_stored ^ 3'b110;

    // -----------------------------------------------------------------------
    // Decode
    // -----------------------------------------------------------------------
    delay_decode decode (
        .code (code_held),
        .tap  (tap_held),
        .d12  (d12),
        .d24  (d24),
        .sel  (sel),
        .err  (err)
    );

    // -----------------------------------------------------------------------
    // Trim words
    // -----------------------------------------------------------------------
    // Wires from the pins to the DACs. The SPICE build drops these ports and
    // the channel netlist joins pin and DAC directly.
    assign r1_dac = r1;
    assign r2_dac = r2;
    assign r3_dac = r3;
    assign r4_dac = r4;
    assign r5_dac = r5;
    assign r6_dac = r6;
    assign g_dac  = g;

endmodule
