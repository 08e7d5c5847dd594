// ---------------------------------------------------------------------------
// delay_decode.sv  delay setting and tap select decode
// ---------------------------------------------------------------------------
// Combinational. Setting n = 2q + r (0..12) puts cells 1..q at 24 ps
// (d24 bits 0..q-1) and, when r = 1, cell q+1 at 12 ps (d12 bit q); every
// setting runs through all six cells. Tap t (0..6) selects sel[t]. An
// invalid setting (13..15) decodes as setting 0 and an invalid tap (7) as
// tap 6; either raises err.

module delay_decode (
    input  logic [3:0] code,  // delay setting, 0..12
    input  logic [2:0] tap,   // tap select, 0..6 (6 in the delay mode)
    output logic [5:0] d12,   // cell k+1 at 12 ps
    output logic [5:0] d24,   // cell k+1 at 24 ps
    output logic [6:0] sel,   // one-hot tap enable
    output logic       err    // invalid setting or tap
);

    // -----------------------------------------------------------------------
    // Input checks
    // -----------------------------------------------------------------------
    logic       code_valid;
    logic       tap_valid;
    logic [3:0] setting;

    assign code_valid = (code <= 4'd12);
    assign tap_valid  = (tap != 3'd7);
    assign setting    = code_valid ? code : 4'd0;
    assign err        = !code_valid || !tap_valid;

    // -----------------------------------------------------------------------
    // Cell sections
    // -----------------------------------------------------------------------
    // cell k+1 at 24 ps when q > k, that is setting >= 2k + 2;
    // at 12 ps when q = k and r = 1, that is setting = 2k + 1
    always_comb begin
        for (int k = 0; k < 6; k++) begin
            d24[k] = (setting >= 4'(2 * k + 2));
            d12[k] = (setting == 4'(2 * k + 1));
        end
    end

    // -----------------------------------------------------------------------
    // Tap select
    // -----------------------------------------------------------------------
    assign sel = tap_valid ? (7'b000_0001 << tap) : 7'b100_0000;

endmodule
