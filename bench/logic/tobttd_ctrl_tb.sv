// ---------------------------------------------------------------------------
// tobttd_ctrl_tb.sv  self-checking bench of the control block
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module tobttd_ctrl_tb;

    logic       load;
    logic       rst_n;
    logic [3:0] code;
    logic [2:0] tap;
    logic [4:0] r1, r2, r3, r4, r5, r6;
    logic [3:0] g;
    logic [5:0] d12;
    logic [5:0] d24;
    logic [6:0] sel;
    logic       err;
    logic [4:0] r1_dac, r2_dac, r3_dac, r4_dac, r5_dac, r6_dac;
    logic [3:0] g_dac;
    int         delay_ps;
    logic       valid;

    tobttd_ctrl dut (.*);

    channel_model channel (
        .d12      (d12),
        .d24      (d24),
        .sel      (sel),
        .delay_ps (delay_ps),
        .valid    (valid)
    );

    int failures = 0;
    int unknowns = 0;

    // -----------------------------------------------------------------------
    // Checks
    // -----------------------------------------------------------------------
    task automatic check(input string what, input int want_ps, input int want_tap, input logic want_err);
        logic [6:0] want_sel;
        want_sel = 7'b1 << want_tap;
        // Icarus misreads $isunknown inside automatic tasks: an XOR
        // reduction is x when any bit is x or z.
        if ((^{d12, d24, sel, err}) === 1'bx) begin
            unknowns++;
            failures++;
            $display("FAIL %s: unknown output d12 %b d24 %b sel %b err %b", what, d12, d24, sel, err);
        end else if (!valid || delay_ps != want_ps || sel !== want_sel || err !== want_err) begin
            failures++;
            $display("FAIL %s: delay %0d ps sel %b err %b valid %b, want %0d ps tap %0d err %b",
                     what, delay_ps, sel, err, valid, want_ps, want_tap, want_err);
        end
    endtask

    task automatic check_trim(input string what);
        logic [33:0] pins;
        logic [33:0] dacs;
        pins = {r1, r2, r3, r4, r5, r6, g};
        dacs = {r1_dac, r2_dac, r3_dac, r4_dac, r5_dac, r6_dac, g_dac};
        if ((^dacs) === 1'bx) begin
            unknowns++;
            failures++;
            $display("FAIL %s: unknown DAC word %b", what, dacs);
        end else if (dacs !== pins) begin
            failures++;
            $display("FAIL %s: DAC words %h, pins %h", what, dacs, pins);
        end
    endtask

    task automatic set_trim(input logic [33:0] word);
        {r1, r2, r3, r4, r5, r6, g} = word;
    endtask

    // code and tap set up, load pulsed, then the pins moved away
    task automatic latch(input logic [3:0] new_code, input logic [2:0] new_tap);
        code = new_code;
        tap  = new_tap;
        #5 load = 1'b1;
        #10 load = 1'b0;
        #2 code = ~new_code;
        tap  = ~new_tap;
        #5;
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------
    initial begin
        load  = 1'b0;
        rst_n = 1'b0;
        code  = 4'd5;
        tap   = 3'd2;
        set_trim(34'h2_1234_5678);

        // reset, with load low throughout
        #10 check("in reset", 0, 6, 1'b0);
        check_trim("in reset");
        set_trim(34'h1_8765_4321);
        #1 check_trim("trim moved in reset");
        #9 rst_n = 1'b1;
        #10 check("after reset", 0, 6, 1'b0);
        check_trim("after reset");
        set_trim(34'h3_ffff_0000);
        #1 check_trim("trim moved after reset");
        set_trim(34'h0_0000_ffff);
        #1 check_trim("trim moved again after reset");

        // every setting on the delay tap
        for (int s = 0; s <= 12; s++) begin
            latch(4'(s), 3'd6);
            check($sformatf("setting %0d", s), 12 * s, 6, 1'b0);
        end

        // invalid codes fall back to setting 0
        for (int s = 13; s <= 15; s++) begin
            latch(4'(s), 3'd6);
            check($sformatf("invalid code %0d", s), 0, 6, 1'b1);
        end

        // taps 0..5 see the cells ahead of them; tap 7 falls back to tap 6
        for (int t = 0; t <= 5; t++) begin
            latch(4'd12, 3'(t));
            check($sformatf("setting 12 on tap %0d", t), 24 * t, t, 1'b0);
        end
        latch(4'd7, 3'd7);
        check("invalid tap", 84, 6, 1'b1);
        latch(4'd15, 3'd7);
        check("invalid code and tap", 0, 6, 1'b1);

        // transparent while load is high, held from its falling edge
        latch(4'd3, 3'd6);
        code = 4'd9;
        tap  = 3'd4;
        #5 check("code moved with load low", 36, 6, 1'b0);
        load = 1'b1;
        #5 check("load high", 96, 4, 1'b0);
        code = 4'd10;
        tap  = 3'd6;
        #5 check("code moved with load high", 120, 6, 1'b0);
        load = 1'b0;
        #5 code = 4'd1;
        tap  = 3'd0;
        #5 check("held after load fell", 120, 6, 1'b0);

        // reset again from a loaded state, then the trim words once more
        rst_n = 1'b0;
        #5 check("second reset", 0, 6, 1'b0);
        rst_n = 1'b1;
        #5 check("after second reset", 0, 6, 1'b0);
        set_trim(34'h2_aaaa_5555);
        #1 check_trim("trim after second reset");

        $display("unknown_outputs = %0d", unknowns);
        $display("failures = %0d", failures);
        $display("logic bench complete");
        $finish(0);
    end

endmodule
