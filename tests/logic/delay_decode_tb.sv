// ---------------------------------------------------------------------------
// delay_decode_tb.sv  exhaustive self-checking bench of delay_decode
// ---------------------------------------------------------------------------
// All 128 input combinations against a reference built from literal tables
// (the design computes its outputs by comparison). A combination passes when
// every output is known and equals the reference, sel is one-hot, and err
// is right. Last line: "N passed, N failed". Run under vvp -N: the exit
// status is then non-zero on any failure or unknown output.

`timescale 1ns / 1ps

module delay_decode_tb;

    logic [3:0] code;
    logic [2:0] tap;
    logic [5:0] d12;
    logic [5:0] d24;
    logic [6:0] sel;
    logic       err;

    delay_decode dut (
        .code (code),
        .tap  (tap),
        .d12  (d12),
        .d24  (d24),
        .sel  (sel),
        .err  (err)
    );

    // -----------------------------------------------------------------------
    // Reference tables
    // -----------------------------------------------------------------------
    // settings 0..12, then the three invalid codes, which decode as 0
    logic [5:0] d24_table [16] = '{
        6'b000000, 6'b000000, 6'b000001, 6'b000001,
        6'b000011, 6'b000011, 6'b000111, 6'b000111,
        6'b001111, 6'b001111, 6'b011111, 6'b011111,
        6'b111111, 6'b000000, 6'b000000, 6'b000000
    };
    logic [5:0] d12_table [16] = '{
        6'b000000, 6'b000001, 6'b000000, 6'b000010,
        6'b000000, 6'b000100, 6'b000000, 6'b001000,
        6'b000000, 6'b010000, 6'b000000, 6'b100000,
        6'b000000, 6'b000000, 6'b000000, 6'b000000
    };
    // taps 0..6, then the invalid tap, which decodes as 6
    logic [6:0] sel_table [8] = '{
        7'b0000001, 7'b0000010, 7'b0000100, 7'b0001000,
        7'b0010000, 7'b0100000, 7'b1000000, 7'b1000000
    };

    // -----------------------------------------------------------------------
    // Sweep
    // -----------------------------------------------------------------------
    int passed   = 0;
    int failed   = 0;
    int unknowns = 0;

    initial begin
        for (int c = 0; c < 16; c++) begin
            for (int t = 0; t < 8; t++) begin
                logic err_ref;
                logic good;
                code = 4'(c);
                tap  = 3'(t);
                #10;
                err_ref = (c > 12) || (t == 7);
                good = 1'b1;
                if ($isunknown({d12, d24, sel, err})) begin
                    unknowns++;
                    good = 1'b0;
                end
                if (d24 !== d24_table[c]) good = 1'b0;
                if (d12 !== d12_table[c]) good = 1'b0;
                if (sel !== sel_table[t]) good = 1'b0;
                if (!$onehot(sel))        good = 1'b0;
                if (err !== err_ref)      good = 1'b0;
                if (good) begin
                    passed++;
                end else begin
                    failed++;
                    $display("FAIL code %0d tap %0d: d24 %b d12 %b sel %b err %b",
                             c, t, d24, d12, sel, err);
                end
            end
        end
        $display("unknown outputs: %0d", unknowns);
        $display("%0d passed, %0d failed", passed, failed);
        // with vvp -N, $stop ends the run with exit status 1
        if (failed != 0 || unknowns != 0) $stop(0);
        else $finish(0);
    end

endmodule
