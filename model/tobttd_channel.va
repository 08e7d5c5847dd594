// ---------------------------------------------------------------------------
// tobttd_channel.va  behavioural receive channel, fitted per corner
// ---------------------------------------------------------------------------
// Every internal node carries one equation, written as a current residual
// that KCL drives to zero, so ddt is the only operator. Nodes i1 to i7
// carry a link coil's current in amperes as their voltage.

`include "constants.vams"
`include "disciplines.vams"

// Second-order section D(s) x = u with D = 1 + dp s/wp + (s/wp)^2, on the
// nodes x and y = (1/wp) dx/dt
`define SECTION(x, y, u, fp, dp) \
    I(y) <+ V(y) - ddt(V(x)) / (2 * `M_PI * (fp)); \
    I(x) <+ V(x) + (dp) * V(y) + ddt(V(y)) / (2 * `M_PI * (fp)) - (u);

// N(s) x with N = 1 - dz s/wz + (s/wz)^2: zeros in the right half plane
// for dz > 0, as in an all-pass
`define ZEROS(x, y, fp, fz, dz) \
    (V(x) - (dz) * ((fp) / (fz)) * V(y) + ((fp) / ((fz) * (fz))) * ddt(V(y)) / (2 * `M_PI))

// Series branch cb, tb / cb on node n: m is cb's voltage, v(n) / (1 + s tb)
`define BRANCH(n, m, cb, tb) \
    I(m) <+ V(m) + (tb) * ddt(V(m)) - V(n); \
    I(n) <+ (cb) * ddt(V(m));

module tobttd_channel(rfin, rfout);
    inout rfin, rfout;
    electrical rfin, rfout;
    electrical xa, ya, xb, yb;
    electrical d0, d1, d2, d3, d4, d5, d6;
    electrical i1, i2, i3, i4, i5, i6, i7;
    electrical n1, n2, n3, n4, n5, n6, nt;
    electrical x1, y1, x2, y2, x3, y3, x4, y4, x5, y5, x6, y6;
    electrical m1, m2, m3, m4, m5, m6, mt;
    electrical xt, yt, xs, ys, sum, xf, yf;

    // ---- setting and ports ----
    parameter integer setting = 0 from [0:12];
    parameter real rin  = 50 from (0:inf);
    parameter real rout = 50 from (0:inf);

    // ---- LNA: input network and peaked load, then its output node ----
    parameter real lna_gm  = 0.1;
    parameter real lna_fp1 = 5e9 from (0:inf);
    parameter real lna_dp1 = 1.0 from (0:inf);
    parameter real lna_fz1 = 5e9 from (0:inf);
    parameter real lna_dz1 = 1.0;
    parameter real lna_fp2 = 5e9 from (0:inf);
    parameter real lna_dp2 = 1.0 from (0:inf);
    parameter real lna_fz2 = 5e9 from (0:inf);
    parameter real lna_dz2 = 1.0;
    parameter real d0_g = 1e-3 from (0:inf);
    parameter real d0_c = 1e-13 from [0:inf);

    // ---- link coils ----
    parameter real l1_l = 3e-9 from [0:inf);  parameter real l1_r = 1 from [0:inf);
    parameter real l2_l = 3e-9 from [0:inf);  parameter real l2_r = 1 from [0:inf);
    parameter real l3_l = 3e-9 from [0:inf);  parameter real l3_r = 1 from [0:inf);
    parameter real l4_l = 3e-9 from [0:inf);  parameter real l4_r = 1 from [0:inf);
    parameter real l5_l = 3e-9 from [0:inf);  parameter real l5_r = 1 from [0:inf);
    parameter real l6_l = 3e-9 from [0:inf);  parameter real l6_r = 1 from [0:inf);
    parameter real l7_l = 3e-9 from [0:inf);  parameter real l7_r = 1 from [0:inf);

    // ---- cells: gain, pole, zero and node loading per state ----
    // The node is gn and cn in parallel with a series branch cb, tb / cb.
    parameter real c1_0_gm = 0.01 ;  parameter real c1_12_gm = 0.01 ;  parameter real c1_24_gm = 0.01 ;
    parameter real c1_0_fp = 20e9 ;  parameter real c1_12_fp = 20e9 ;  parameter real c1_24_fp = 20e9 ;
    parameter real c1_0_dp = 1.0  ;  parameter real c1_12_dp = 1.0  ;  parameter real c1_24_dp = 1.0  ;
    parameter real c1_0_fz = 20e9 ;  parameter real c1_12_fz = 20e9 ;  parameter real c1_24_fz = 20e9 ;
    parameter real c1_0_dz = 1.0  ;  parameter real c1_12_dz = 1.0  ;  parameter real c1_24_dz = 1.0  ;
    parameter real c1_0_gn = 0.01 ;  parameter real c1_12_gn = 0.01 ;  parameter real c1_24_gn = 0.01 ;
    parameter real c1_0_cn = 1e-13;  parameter real c1_12_cn = 1e-13;  parameter real c1_24_cn = 1e-13;
    parameter real c1_0_cb = 0    ;  parameter real c1_12_cb = 0    ;  parameter real c1_24_cb = 0    ;
    parameter real c1_0_tb = 1e-12;  parameter real c1_12_tb = 1e-12;  parameter real c1_24_tb = 1e-12;

    parameter real c2_0_gm = 0.01 ;  parameter real c2_12_gm = 0.01 ;  parameter real c2_24_gm = 0.01 ;
    parameter real c2_0_fp = 20e9 ;  parameter real c2_12_fp = 20e9 ;  parameter real c2_24_fp = 20e9 ;
    parameter real c2_0_dp = 1.0  ;  parameter real c2_12_dp = 1.0  ;  parameter real c2_24_dp = 1.0  ;
    parameter real c2_0_fz = 20e9 ;  parameter real c2_12_fz = 20e9 ;  parameter real c2_24_fz = 20e9 ;
    parameter real c2_0_dz = 1.0  ;  parameter real c2_12_dz = 1.0  ;  parameter real c2_24_dz = 1.0  ;
    parameter real c2_0_gn = 0.01 ;  parameter real c2_12_gn = 0.01 ;  parameter real c2_24_gn = 0.01 ;
    parameter real c2_0_cn = 1e-13;  parameter real c2_12_cn = 1e-13;  parameter real c2_24_cn = 1e-13;
    parameter real c2_0_cb = 0    ;  parameter real c2_12_cb = 0    ;  parameter real c2_24_cb = 0    ;
    parameter real c2_0_tb = 1e-12;  parameter real c2_12_tb = 1e-12;  parameter real c2_24_tb = 1e-12;

    parameter real c3_0_gm = 0.01 ;  parameter real c3_12_gm = 0.01 ;  parameter real c3_24_gm = 0.01 ;
    parameter real c3_0_fp = 20e9 ;  parameter real c3_12_fp = 20e9 ;  parameter real c3_24_fp = 20e9 ;
    parameter real c3_0_dp = 1.0  ;  parameter real c3_12_dp = 1.0  ;  parameter real c3_24_dp = 1.0  ;
    parameter real c3_0_fz = 20e9 ;  parameter real c3_12_fz = 20e9 ;  parameter real c3_24_fz = 20e9 ;
    parameter real c3_0_dz = 1.0  ;  parameter real c3_12_dz = 1.0  ;  parameter real c3_24_dz = 1.0  ;
    parameter real c3_0_gn = 0.01 ;  parameter real c3_12_gn = 0.01 ;  parameter real c3_24_gn = 0.01 ;
    parameter real c3_0_cn = 1e-13;  parameter real c3_12_cn = 1e-13;  parameter real c3_24_cn = 1e-13;
    parameter real c3_0_cb = 0    ;  parameter real c3_12_cb = 0    ;  parameter real c3_24_cb = 0    ;
    parameter real c3_0_tb = 1e-12;  parameter real c3_12_tb = 1e-12;  parameter real c3_24_tb = 1e-12;

    parameter real c4_0_gm = 0.01 ;  parameter real c4_12_gm = 0.01 ;  parameter real c4_24_gm = 0.01 ;
    parameter real c4_0_fp = 20e9 ;  parameter real c4_12_fp = 20e9 ;  parameter real c4_24_fp = 20e9 ;
    parameter real c4_0_dp = 1.0  ;  parameter real c4_12_dp = 1.0  ;  parameter real c4_24_dp = 1.0  ;
    parameter real c4_0_fz = 20e9 ;  parameter real c4_12_fz = 20e9 ;  parameter real c4_24_fz = 20e9 ;
    parameter real c4_0_dz = 1.0  ;  parameter real c4_12_dz = 1.0  ;  parameter real c4_24_dz = 1.0  ;
    parameter real c4_0_gn = 0.01 ;  parameter real c4_12_gn = 0.01 ;  parameter real c4_24_gn = 0.01 ;
    parameter real c4_0_cn = 1e-13;  parameter real c4_12_cn = 1e-13;  parameter real c4_24_cn = 1e-13;
    parameter real c4_0_cb = 0    ;  parameter real c4_12_cb = 0    ;  parameter real c4_24_cb = 0    ;
    parameter real c4_0_tb = 1e-12;  parameter real c4_12_tb = 1e-12;  parameter real c4_24_tb = 1e-12;

    parameter real c5_0_gm = 0.01 ;  parameter real c5_12_gm = 0.01 ;  parameter real c5_24_gm = 0.01 ;
    parameter real c5_0_fp = 20e9 ;  parameter real c5_12_fp = 20e9 ;  parameter real c5_24_fp = 20e9 ;
    parameter real c5_0_dp = 1.0  ;  parameter real c5_12_dp = 1.0  ;  parameter real c5_24_dp = 1.0  ;
    parameter real c5_0_fz = 20e9 ;  parameter real c5_12_fz = 20e9 ;  parameter real c5_24_fz = 20e9 ;
    parameter real c5_0_dz = 1.0  ;  parameter real c5_12_dz = 1.0  ;  parameter real c5_24_dz = 1.0  ;
    parameter real c5_0_gn = 0.01 ;  parameter real c5_12_gn = 0.01 ;  parameter real c5_24_gn = 0.01 ;
    parameter real c5_0_cn = 1e-13;  parameter real c5_12_cn = 1e-13;  parameter real c5_24_cn = 1e-13;
    parameter real c5_0_cb = 0    ;  parameter real c5_12_cb = 0    ;  parameter real c5_24_cb = 0    ;
    parameter real c5_0_tb = 1e-12;  parameter real c5_12_tb = 1e-12;  parameter real c5_24_tb = 1e-12;

    parameter real c6_0_gm = 0.01 ;  parameter real c6_12_gm = 0.01 ;  parameter real c6_24_gm = 0.01 ;
    parameter real c6_0_fp = 20e9 ;  parameter real c6_12_fp = 20e9 ;  parameter real c6_24_fp = 20e9 ;
    parameter real c6_0_dp = 1.0  ;  parameter real c6_12_dp = 1.0  ;  parameter real c6_24_dp = 1.0  ;
    parameter real c6_0_fz = 20e9 ;  parameter real c6_12_fz = 20e9 ;  parameter real c6_24_fz = 20e9 ;
    parameter real c6_0_dz = 1.0  ;  parameter real c6_12_dz = 1.0  ;  parameter real c6_24_dz = 1.0  ;
    parameter real c6_0_gn = 0.01 ;  parameter real c6_12_gn = 0.01 ;  parameter real c6_24_gn = 0.01 ;
    parameter real c6_0_cn = 1e-13;  parameter real c6_12_cn = 1e-13;  parameter real c6_24_cn = 1e-13;
    parameter real c6_0_cb = 0    ;  parameter real c6_12_cb = 0    ;  parameter real c6_24_cb = 0    ;
    parameter real c6_0_tb = 1e-12;  parameter real c6_12_tb = 1e-12;  parameter real c6_24_tb = 1e-12;

    // ---- cells' drain nodes ----
    parameter real d1_g = 1e-3 from (0:inf);  parameter real d1_c = 1e-13 from [0:inf);
    parameter real d2_g = 1e-3 from (0:inf);  parameter real d2_c = 1e-13 from [0:inf);
    parameter real d3_g = 1e-3 from (0:inf);  parameter real d3_c = 1e-13 from [0:inf);
    parameter real d4_g = 1e-3 from (0:inf);  parameter real d4_c = 1e-13 from [0:inf);
    parameter real d5_g = 1e-3 from (0:inf);  parameter real d5_c = 1e-13 from [0:inf);
    parameter real d6_g = 1e-3 from (0:inf);  parameter real d6_c = 1e-13 from [0:inf);

    // ---- terminator and tap 6 ----
    parameter real term_gn = 0.01 from (0:inf);
    parameter real term_cn = 1e-13 from [0:inf);
    parameter real term_cb = 0 from [0:inf);
    parameter real term_tb = 1e-12 from (0:inf);
    parameter real tap_gm  = 0.02;
    parameter real tap_fp  = 20e9 from (0:inf);
    parameter real tap_dp  = 1.0 from (0:inf);
    parameter real tap_fz  = 20e9 from (0:inf);
    parameter real tap_dz  = 1.0;

    // ---- summing node (impedance) and follower ----
    parameter real sum_r   = 150 from (0:inf);
    parameter real sum_fp  = 20e9 from (0:inf);
    parameter real sum_dp  = 1.0 from (0:inf);
    parameter real sum_fz  = 20e9 from (0:inf);
    parameter real sum_dz  = 1.0;
    parameter real buf_gain = 0.8;
    parameter real buf_fp   = 20e9 from (0:inf);
    parameter real buf_dp   = 1.0 from (0:inf);
    parameter real buf_fz   = 20e9 from (0:inf);
    parameter real buf_dz   = 1.0;

    real s1, s2, s3, s4, s5, s6;
    real gm, fp, dp, fz, dz, gn, cn, cb, tb;

    // State of cell k in ps: setting 2q + r puts cells 1 to q at 24 ps and,
    // for odd settings, cell q + 1 at 12 ps, as the decode does.
    analog function real state;
        input k, n;
        integer k, n;
        begin
            if (k <= n / 2)
                state = 24;
            else if (k == n / 2 + 1 && n % 2 == 1)
                state = 12;
            else
                state = 0;
        end
    endfunction

    // |N/D| of a section at 4 GHz: every section is scaled to unit magnitude
    // there, so that each gain parameter is its block's gain at 4 GHz.
    analog function real level;
        input fp, dp, fz, dz;
        real fp, dp, fz, dz, a, b;
        begin
            a = 4e9 / fp;
            b = 4e9 / fz;
            level = sqrt((pow(1 - b * b, 2) + pow(dz * b, 2)) / (pow(1 - a * a, 2) + pow(dp * a, 2)));
        end
    endfunction

    analog function real pick;
        input s, a0, a12, a24;
        real s, a0, a12, a24;
        begin
            if (s == 24)
                pick = a24;
            else if (s == 12)
                pick = a12;
            else
                pick = a0;
        end
    endfunction

    analog begin
        s1 = state(1, setting);
        s2 = state(2, setting);
        s3 = state(3, setting);
        s4 = state(4, setting);
        s5 = state(5, setting);
        s6 = state(6, setting);

        // ================================================================
        // LNA
        // ================================================================
        // rin matches the port, which then sees half the source's EMF;
        // lna_gm is fitted to the output current over that half.
        I(rfin) <+ V(rfin) / rin;
        `SECTION(xa, ya, V(rfin), lna_fp1, lna_dp1)
        `SECTION(xb, yb, `ZEROS(xa, ya, lna_fp1, lna_fz1, lna_dz1), lna_fp2, lna_dp2)
        I(d0) <+ -lna_gm / (level(lna_fp1, lna_dp1, lna_fz1, lna_dz1) * level(lna_fp2, lna_dp2, lna_fz2, lna_dz2))
                 * `ZEROS(xb, yb, lna_fp2, lna_fz2, lna_dz2);
        I(d0) <+ d0_g * V(d0) + d0_c * ddt(V(d0));

        // ================================================================
        // Links: coil current from each drain node to the next input node
        // ================================================================
        I(i1) <+ l1_r * V(i1) + l1_l * ddt(V(i1)) - V(d0, n1);
        I(i2) <+ l2_r * V(i2) + l2_l * ddt(V(i2)) - V(d1, n2);
        I(i3) <+ l3_r * V(i3) + l3_l * ddt(V(i3)) - V(d2, n3);
        I(i4) <+ l4_r * V(i4) + l4_l * ddt(V(i4)) - V(d3, n4);
        I(i5) <+ l5_r * V(i5) + l5_l * ddt(V(i5)) - V(d4, n5);
        I(i6) <+ l6_r * V(i6) + l6_l * ddt(V(i6)) - V(d5, n6);
        I(i7) <+ l7_r * V(i7) + l7_l * ddt(V(i7)) - V(d6, nt);
        I(d0, n1) <+ V(i1);
        I(d1, n2) <+ V(i2);
        I(d2, n3) <+ V(i3);
        I(d3, n4) <+ V(i4);
        I(d4, n5) <+ V(i5);
        I(d5, n6) <+ V(i6);
        I(d6, nt) <+ V(i7);

        // ================================================================
        // Cells: node loading, transadmittance to the drain, drain node
        // ================================================================
        // ---- cell 1 ----
        gm = pick(s1, c1_0_gm, c1_12_gm, c1_24_gm);
        fp = pick(s1, c1_0_fp, c1_12_fp, c1_24_fp);
        dp = pick(s1, c1_0_dp, c1_12_dp, c1_24_dp);
        fz = pick(s1, c1_0_fz, c1_12_fz, c1_24_fz);
        dz = pick(s1, c1_0_dz, c1_12_dz, c1_24_dz);
        gn = pick(s1, c1_0_gn, c1_12_gn, c1_24_gn);
        cn = pick(s1, c1_0_cn, c1_12_cn, c1_24_cn);
        cb = pick(s1, c1_0_cb, c1_12_cb, c1_24_cb);
        tb = pick(s1, c1_0_tb, c1_12_tb, c1_24_tb);
        I(n1) <+ gn * V(n1) + cn * ddt(V(n1));
        `BRANCH(n1, m1, cb, tb)
        `SECTION(x1, y1, V(n1), fp, dp)
        I(d1) <+ -gm / level(fp, dp, fz, dz) * `ZEROS(x1, y1, fp, fz, dz);
        I(d1) <+ d1_g * V(d1) + d1_c * ddt(V(d1));

        // ---- cell 2 ----
        gm = pick(s2, c2_0_gm, c2_12_gm, c2_24_gm);
        fp = pick(s2, c2_0_fp, c2_12_fp, c2_24_fp);
        dp = pick(s2, c2_0_dp, c2_12_dp, c2_24_dp);
        fz = pick(s2, c2_0_fz, c2_12_fz, c2_24_fz);
        dz = pick(s2, c2_0_dz, c2_12_dz, c2_24_dz);
        gn = pick(s2, c2_0_gn, c2_12_gn, c2_24_gn);
        cn = pick(s2, c2_0_cn, c2_12_cn, c2_24_cn);
        cb = pick(s2, c2_0_cb, c2_12_cb, c2_24_cb);
        tb = pick(s2, c2_0_tb, c2_12_tb, c2_24_tb);
        I(n2) <+ gn * V(n2) + cn * ddt(V(n2));
        `BRANCH(n2, m2, cb, tb)
        `SECTION(x2, y2, V(n2), fp, dp)
        I(d2) <+ -gm / level(fp, dp, fz, dz) * `ZEROS(x2, y2, fp, fz, dz);
        I(d2) <+ d2_g * V(d2) + d2_c * ddt(V(d2));

        // ---- cell 3 ----
        gm = pick(s3, c3_0_gm, c3_12_gm, c3_24_gm);
        fp = pick(s3, c3_0_fp, c3_12_fp, c3_24_fp);
        dp = pick(s3, c3_0_dp, c3_12_dp, c3_24_dp);
        fz = pick(s3, c3_0_fz, c3_12_fz, c3_24_fz);
        dz = pick(s3, c3_0_dz, c3_12_dz, c3_24_dz);
        gn = pick(s3, c3_0_gn, c3_12_gn, c3_24_gn);
        cn = pick(s3, c3_0_cn, c3_12_cn, c3_24_cn);
        cb = pick(s3, c3_0_cb, c3_12_cb, c3_24_cb);
        tb = pick(s3, c3_0_tb, c3_12_tb, c3_24_tb);
        I(n3) <+ gn * V(n3) + cn * ddt(V(n3));
        `BRANCH(n3, m3, cb, tb)
        `SECTION(x3, y3, V(n3), fp, dp)
        I(d3) <+ -gm / level(fp, dp, fz, dz) * `ZEROS(x3, y3, fp, fz, dz);
        I(d3) <+ d3_g * V(d3) + d3_c * ddt(V(d3));

        // ---- cell 4 ----
        gm = pick(s4, c4_0_gm, c4_12_gm, c4_24_gm);
        fp = pick(s4, c4_0_fp, c4_12_fp, c4_24_fp);
        dp = pick(s4, c4_0_dp, c4_12_dp, c4_24_dp);
        fz = pick(s4, c4_0_fz, c4_12_fz, c4_24_fz);
        dz = pick(s4, c4_0_dz, c4_12_dz, c4_24_dz);
        gn = pick(s4, c4_0_gn, c4_12_gn, c4_24_gn);
        cn = pick(s4, c4_0_cn, c4_12_cn, c4_24_cn);
        cb = pick(s4, c4_0_cb, c4_12_cb, c4_24_cb);
        tb = pick(s4, c4_0_tb, c4_12_tb, c4_24_tb);
        I(n4) <+ gn * V(n4) + cn * ddt(V(n4));
        `BRANCH(n4, m4, cb, tb)
        `SECTION(x4, y4, V(n4), fp, dp)
        I(d4) <+ -gm / level(fp, dp, fz, dz) * `ZEROS(x4, y4, fp, fz, dz);
        I(d4) <+ d4_g * V(d4) + d4_c * ddt(V(d4));

        // ---- cell 5 ----
        gm = pick(s5, c5_0_gm, c5_12_gm, c5_24_gm);
        fp = pick(s5, c5_0_fp, c5_12_fp, c5_24_fp);
        dp = pick(s5, c5_0_dp, c5_12_dp, c5_24_dp);
        fz = pick(s5, c5_0_fz, c5_12_fz, c5_24_fz);
        dz = pick(s5, c5_0_dz, c5_12_dz, c5_24_dz);
        gn = pick(s5, c5_0_gn, c5_12_gn, c5_24_gn);
        cn = pick(s5, c5_0_cn, c5_12_cn, c5_24_cn);
        cb = pick(s5, c5_0_cb, c5_12_cb, c5_24_cb);
        tb = pick(s5, c5_0_tb, c5_12_tb, c5_24_tb);
        I(n5) <+ gn * V(n5) + cn * ddt(V(n5));
        `BRANCH(n5, m5, cb, tb)
        `SECTION(x5, y5, V(n5), fp, dp)
        I(d5) <+ -gm / level(fp, dp, fz, dz) * `ZEROS(x5, y5, fp, fz, dz);
        I(d5) <+ d5_g * V(d5) + d5_c * ddt(V(d5));

        // ---- cell 6 ----
        gm = pick(s6, c6_0_gm, c6_12_gm, c6_24_gm);
        fp = pick(s6, c6_0_fp, c6_12_fp, c6_24_fp);
        dp = pick(s6, c6_0_dp, c6_12_dp, c6_24_dp);
        fz = pick(s6, c6_0_fz, c6_12_fz, c6_24_fz);
        dz = pick(s6, c6_0_dz, c6_12_dz, c6_24_dz);
        gn = pick(s6, c6_0_gn, c6_12_gn, c6_24_gn);
        cn = pick(s6, c6_0_cn, c6_12_cn, c6_24_cn);
        cb = pick(s6, c6_0_cb, c6_12_cb, c6_24_cb);
        tb = pick(s6, c6_0_tb, c6_12_tb, c6_24_tb);
        I(n6) <+ gn * V(n6) + cn * ddt(V(n6));
        `BRANCH(n6, m6, cb, tb)
        `SECTION(x6, y6, V(n6), fp, dp)
        I(d6) <+ -gm / level(fp, dp, fz, dz) * `ZEROS(x6, y6, fp, fz, dz);
        I(d6) <+ d6_g * V(d6) + d6_c * ddt(V(d6));

        // ================================================================
        // Terminator, tap 6, summing node and follower
        // ================================================================
        I(nt) <+ term_gn * V(nt) + term_cn * ddt(V(nt));
        `BRANCH(nt, mt, term_cb, term_tb)
        `SECTION(xt, yt, V(nt), tap_fp, tap_dp)
        `SECTION(xs, ys, sum_r * tap_gm / level(tap_fp, tap_dp, tap_fz, tap_dz) * `ZEROS(xt, yt, tap_fp, tap_fz, tap_dz),
                 sum_fp, sum_dp)
        I(sum) <+ V(sum) - `ZEROS(xs, ys, sum_fp, sum_fz, sum_dz) / level(sum_fp, sum_dp, sum_fz, sum_dz);
        `SECTION(xf, yf, V(sum), buf_fp, buf_dp)
        I(rfout) <+ (V(rfout) - buf_gain / level(buf_fp, buf_dp, buf_fz, buf_dz) * `ZEROS(xf, yf, buf_fp, buf_fz, buf_dz)) / rout;
    end
endmodule
