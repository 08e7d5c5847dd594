// ---------------------------------------------------------------------------
// channel_model.sv  behavioural delay of the channel from its controls
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module channel_model #(
    parameter int STEP_PS = 12
) (
    input  logic [5:0] d12,
    input  logic [5:0] d24,
    input  logic [6:0] sel,
    output int         delay_ps,  // relative to setting 0 on the same tap
    output logic       valid      // one tap, no cell in both sections
);

    // Tap t reads the node ahead of cell t + 1, so it sees cells 1..t; tap 6
    // sees all six.
    always_comb begin
        int tapped;
        int taps;
        delay_ps = 0;
        taps     = 0;
        tapped   = 0;
        valid    = (^{d12, d24, sel}) !== 1'bx;
        for (int t = 0; t < 7; t++) begin
            if (sel[t]) begin
                taps++;
                tapped = t;
            end
        end
        if (taps != 1) valid = 1'b0;
        for (int k = 0; k < 6; k++) begin
            if (d12[k] && d24[k]) valid = 1'b0;
            if (k < tapped) begin
                if (d12[k]) delay_ps += STEP_PS;
                if (d24[k]) delay_ps += 2 * STEP_PS;
            end
        end
    end

endmodule
