* ---------------------------------------------------------------------------
* channel.sp  the whole receive channel, blocks and coils
* ---------------------------------------------------------------------------
* Decks include this file and build/logic/delay_decode.sp. The blocks are
* the library's cells; the coils sit outside the drawn core.

* ---- coils ----------------------------------------------------------------
.param l_in    = 10n     $ input shunt coil, tunes Min's input capacitance
.param l_peak  = 12n     $ LNA shunt peaking, Rlna node against the RC node
.param l_link  = 3.22n   $ link coil, between the pulse at ss_cold and the output noise share at ss_hot
.param l_24    = 0.286n   $ 24 ps section, with the switch capacitance
.param l_12    = 0.132n   $ 12 ps section, with the switch capacitance

.subckt channel rfin rfout rref vdd vddbuf vss
+ code0 code1 code2 code3 tap0 tap1 tap2 g0 g1 g2 g3
+ r1_0 r1_1 r1_2 r1_3 r1_4 r2_0 r2_1 r2_2 r2_3 r2_4 r3_0
+ r3_1 r3_2 r3_3 r3_4 r4_0 r4_1 r4_2 r4_3 r4_4 r5_0 r5_1
+ r5_2 r5_3 r5_4 r6_0 r6_1 r6_2 r6_3 r6_4

* ---- control ----------------------------------------------------------------
Xdecode  code0 code1 code2 code3 tap0 tap1 tap2
+ d12_0 d12_1 d12_2 d12_3 d12_4 d12_5
+ d24_0 d24_1 d24_2 d24_3 d24_4 d24_5
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 err vdd vss delay_decode

* ---- bias -------------------------------------------------------------------
Xbias    rref ib_lna ib_c1 ib_c2 ib_c3 ib_c4 ib_c5 ib_c6 ib_term ib_t0 ib_t1 ib_t2 ib_t3 ib_t4 ib_t5 ib_sum
+ core core vdd vss bias

* ---- LNA --------------------------------------------------------------------
Xlin     rfin  vss  coil lval={l_in}
Xlna     rfin  n0   lpk  g0 g1 g2 g3 ib_lna level level vdd vss lna
Xlpeak   lpk   vdd  coil lval={l_peak}

* ---- all-pass chain -----------------------------------------------------------
Xlink1   n0    l1   coil lval={l_link}
Xcell1   l1    d1   gt1  s1a s1b d12_0 d24_0 r1_0 r1_1 r1_2 r1_3 r1_4 ib_c1 sv1 sv1 vdd vss apcell
Xsec1a   s1a   s1b  coil lval={l_24}
Xsec1b   s1b   vss  coil lval={l_12}
Xlink2   d1    l2   coil lval={l_link}
Xcell2   l2    d2   gt2  s2a s2b d12_1 d24_1 r2_0 r2_1 r2_2 r2_3 r2_4 ib_c2 sv2 sv2 vdd vss apcell
Xsec2a   s2a   s2b  coil lval={l_24}
Xsec2b   s2b   vss  coil lval={l_12}
Xlink3   d2    l3   coil lval={l_link}
Xcell3   l3    d3   gt3  s3a s3b d12_2 d24_2 r3_0 r3_1 r3_2 r3_3 r3_4 ib_c3 sv3 sv3 vdd vss apcell
Xsec3a   s3a   s3b  coil lval={l_24}
Xsec3b   s3b   vss  coil lval={l_12}
Xlink4   d3    l4   coil lval={l_link}
Xcell4   l4    d4   gt4  s4a s4b d12_3 d24_3 r4_0 r4_1 r4_2 r4_3 r4_4 ib_c4 sv4 sv4 vdd vss apcell
Xsec4a   s4a   s4b  coil lval={l_24}
Xsec4b   s4b   vss  coil lval={l_12}
Xlink5   d4    l5   coil lval={l_link}
Xcell5   l5    d5   gt5  s5a s5b d12_4 d24_4 r5_0 r5_1 r5_2 r5_3 r5_4 ib_c5 sv5 sv5 vdd vss apcell
Xsec5a   s5a   s5b  coil lval={l_24}
Xsec5b   s5b   vss  coil lval={l_12}
Xlink6   d5    l6   coil lval={l_link}
Xcell6   l6    d6   gt6  s6a s6b d12_5 d24_5 r6_0 r6_1 r6_2 r6_3 r6_4 ib_c6 sv6 sv6 vdd vss apcell
Xsec6a   s6a   s6b  coil lval={l_24}
Xsec6b   s6b   vss  coil lval={l_12}
Xlink7   d6    l7   coil lval={l_link}
Xterm    l7    gt7  sum sel6 ib_term vdd vss term

* ---- taps and output ------------------------------------------------------------
Xtap0    gt1   sum  sel0 ib_t0 vdd vss tap
Xtap1    gt2   sum  sel1 ib_t1 vdd vss tap
Xtap2    gt3   sum  sel2 ib_t2 vdd vss tap
Xtap3    gt4   sum  sel3 ib_t3 vdd vss tap
Xtap4    gt5   sum  sel4 ib_t4 vdd vss tap
Xtap5    gt6   sum  sel5 ib_t5 vdd vss tap
Xsum     sum   rfout ib_sum vdd vddbuf vss sumbuf

* ---- wire loads (estimates until the core is drawn) ----------------------------
Cw_gt1  gt1  vss 8f     $ gate node to its tap
Cw_gt2  gt2  vss 8f     $ gate node to its tap
Cw_gt3  gt3  vss 8f     $ gate node to its tap
Cw_gt4  gt4  vss 8f     $ gate node to its tap
Cw_gt5  gt5  vss 8f     $ gate node to its tap
Cw_gt6  gt6  vss 8f     $ gate node to its tap
Cw_sum   sum   vss 20f    $ summing bus along seven taps
Cw_s1   s1a   vss 5f     $ source to the coil pad
Cw_s2   s2a   vss 5f     $ source to the coil pad
Cw_s3   s3a   vss 5f     $ source to the coil pad
Cw_s4   s4a   vss 5f     $ source to the coil pad
Cw_s5   s5a   vss 5f     $ source to the coil pad
Cw_s6   s6a   vss 5f     $ source to the coil pad
.ends channel
