// ---------------------------------------------------------------------------
// latch_map.v  latch with reset to sky130_fd_sc_hd__dlrtp
// ---------------------------------------------------------------------------

module \$_DLATCH_PN0_ (input E, input R, input D, output Q);
    sky130_fd_sc_hd__dlrtp_1 _TECHMAP_REPLACE_ (
        .D       (D),
        .GATE    (E),
        .RESET_B (R),
        .Q       (Q)
    );
endmodule
