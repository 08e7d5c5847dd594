* ---------------------------------------------------------------------------
* apcell.sp  active all-pass delay cell, 0/12/24 ps
* ---------------------------------------------------------------------------

.subckt apcell lin dout gtap s1 s2 d12 d24 t0 t1 t2 t3 t4 ib vdd vss

* ---------------------------------------------------------------------------
* Bias input and mirror
* ---------------------------------------------------------------------------
XMbias    ib     ib     vss    vss  sky130_fd_pr__nfet_01v8 w=16     l=1    nf=4  ad=2.32   as=3.48   pd=17.16  ps=25.74  $ 32 units, ib = 50 uA
XMfeed1   vp1    ib     vss    vss  sky130_fd_pr__nfet_01v8 w=16.86  l=1    nf=2  ad=2.445  as=4.889  pd=17.44  ps=34.88  $ one M1 finger of current
XPdiode1  vp1    vp1    vdd    vdd  sky130_fd_pr__pfet_01v8 w=6.696  l=0.35 nf=1  ad=1.942  as=1.942  pd=13.97  ps=13.97  $ Pleg1 mirror diode
XCvp1     vp1    vdd    sky130_fd_pr__cap_mim_m3_1 w=15.81  l=15.81  $ PMOS gate bypass

* ---------------------------------------------------------------------------
* M1 gate and cascode replica
* ---------------------------------------------------------------------------
XPcas     vcas   vp1    vdd    vdd  sky130_fd_pr__pfet_01v8 w=6.696  l=0.35 nf=1  ad=1.942  as=1.942  pd=13.97  ps=13.97  $ one M1 finger current
XRshift   vcas   vg1    vss    sky130_fd_pr__res_high_po_0p35 l=6.664  $ sets M1 Vds above Vdsat
XMcasrep  vg1    vcas   xrep   vss  sky130_fd_pr__nfet_01v8 w=2.5    l=0.15 nf=1  ad=0.725  as=0.725  pd=5.58   ps=5.58   $ one cascode finger
XM1rep    xrep   vg1    vss    vss  sky130_fd_pr__nfet_01v8 w=2.5    l=0.15 nf=1  ad=0.725  as=0.725  pd=5.58   ps=5.58   $ one M1 finger, same Vds
XCvcas    vcas   vss    sky130_fd_pr__cap_mim_m3_1 w=15.81  l=15.81  $ cascode gate bypass
XCvg1     vg1    vss    sky130_fd_pr__cap_mim_m3_1 w=15.81  l=15.81  $ replica gate bypass
XRgate    vg1    gtap   vss    sky130_fd_pr__res_high_po_0p35 l=19.13  $ gate DC feed, far above 1/wCg

* ---------------------------------------------------------------------------
* Trim DAC, 48 + code units of I2 / 64
* ---------------------------------------------------------------------------
XMdacfix  dsum   ib     vss    vss  sky130_fd_pr__nfet_01v8 w=24     l=1    nf=4  ad=3.48   as=5.22   pd=25.16  ps=37.74  $ 48 units
XMdac0    db0    ib     vss    vss  sky130_fd_pr__nfet_01v8 w=0.5    l=1    nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ 1 unit
XSdac0    dsum   t0     db0    vss  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ bit 0 switch
XMdac1    db1    ib     vss    vss  sky130_fd_pr__nfet_01v8 w=1      l=1    nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ 2 units
XSdac1    dsum   t1     db1    vss  sky130_fd_pr__nfet_01v8 w=0.5    l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ bit 1 switch
XMdac2    db2    ib     vss    vss  sky130_fd_pr__nfet_01v8 w=2      l=1    nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 4 units
XSdac2    dsum   t2     db2    vss  sky130_fd_pr__nfet_01v8 w=1      l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ bit 2 switch
XMdac3    db3    ib     vss    vss  sky130_fd_pr__nfet_01v8 w=4      l=1    nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 8 units
XSdac3    dsum   t3     db3    vss  sky130_fd_pr__nfet_01v8 w=2      l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ bit 3 switch
XMdac4    db4    ib     vss    vss  sky130_fd_pr__nfet_01v8 w=8      l=1    nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 16 units
XSdac4    dsum   t4     db4    vss  sky130_fd_pr__nfet_01v8 w=4      l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ bit 4 switch
XPdac     dsum   dsum   vdd    vdd  sky130_fd_pr__pfet_01v8 w=12.5   l=0.35 nf=1  ad=3.625  as=3.625  pd=25.58  ps=25.58  $ Pleg2 mirror diode
XCdsum    dsum   vdd    sky130_fd_pr__cap_mim_m3_1 w=15.81  l=15.81  $ PMOS gate bypass
XPsink    vn3    dsum   vdd    vdd  sky130_fd_pr__pfet_01v8 w=12.5   l=0.35 nf=1  ad=3.625  as=3.625  pd=25.58  ps=25.58  $ feeds the M3 replica
XM3rep    vn3    vn3    x3rep  vss  sky130_fd_pr__nfet_01v8 w=6      l=0.25 nf=1  ad=1.74   as=1.74   pd=12.58  ps=12.58  $ M3 / ratio2, same density
XR3repa   x3rep  vss    vss    sky130_fd_pr__res_high_po_5p73 l=26.98  $ scaled degeneration
XR3repb   x3rep  vss    vss    sky130_fd_pr__res_high_po_5p73 l=26.98  $ scaled degeneration, strip 2
XCvn3     vn3    vss    sky130_fd_pr__cap_mim_m3_1 w=15.81  l=15.81  $ sink gate bypass, noise
XPgate2   vcas2  dsum   vdd    vdd  sky130_fd_pr__pfet_01v8 w=5.208  l=0.35 nf=1  ad=1.51   as=1.51   pd=11     ps=11     $ one M2 finger current
XRshift2  vcas2  vg2    vss    sky130_fd_pr__res_high_po_0p35 l=5.786  $ sets M2 Vds above Vdsat
XCvcas2   vcas2  vss    sky130_fd_pr__cap_mim_m3_1 w=22.36  l=22.36  $ M2 cascode gate, AC ground
XM2rep    vg2    vg2    xi     vss  sky130_fd_pr__nfet_01v8 w=2.5    l=0.15 nf=1  ad=0.725  as=0.725  pd=5.58   ps=5.58   $ one M2 finger
XRinput   xi     vss    vss    sky130_fd_pr__res_high_po_0p35 l=9.887  $ input node DC level
XCvg2     vg2    vss    sky130_fd_pr__cap_mim_m3_1 w=22.36  l=22.36  $ M2 gate, AC ground

* ---------------------------------------------------------------------------
* Common-gate input
* ---------------------------------------------------------------------------
XCcouple  lin    i      sky130_fd_pr__cap_mim_m3_1 w=38.73  l=38.73  $ link coupling, with Llink = 2.4 nH
CWcc      lin    vss    30.0f $ Cc bottom plate estimate
XM2       d2     vg2    i      vss  sky130_fd_pr__nfet_01v8 w=60     l=0.15 nf=24 ad=8.7    as=9.425  pd=66.96  ps=72.54  $ gm2 + gmb2 near 12 mS
XM2cas    dout   vcas2  d2     vss  sky130_fd_pr__nfet_01v8 w=60     l=0.15 nf=24 ad=8.7    as=9.425  pd=66.96  ps=72.54  $ cuts gds2 feedback through M1
XM3       i      vn3    n3     vss  sky130_fd_pr__nfet_01v8 w=60     l=0.25 nf=12 ad=8.7    as=10.15  pd=63.48  ps=74.06  $ sinks I2, longer for mirror accuracy
XR3a      n3     vss    vss    sky130_fd_pr__res_high_po_5p73 l=2.951  $ degeneration, M3 noise
XR3b      n3     vss    vss    sky130_fd_pr__res_high_po_5p73 l=2.951  $ degeneration, M3 noise, strip 2
XR3c      n3     vss    vss    sky130_fd_pr__res_high_po_5p73 l=2.951  $ degeneration, M3 noise, strip 3
XCgate    i      gtap   sky130_fd_pr__cap_mim_m3_1 w=31.62  l=31.62  $ k = Cg / (Cg + Cgg) = 0.9
CWi       i      vss    10f $ wire load estimate
CWg       gtap   vss    5f $ wire load estimate

* ---------------------------------------------------------------------------
* Common-source half and switched degeneration
* ---------------------------------------------------------------------------
XM1       cd     gtap   s1     vss  sky130_fd_pr__nfet_01v8 w=140    l=0.15 nf=56 ad=20.3   as=21.02  pd=156.2  ps=161.8  $ k gm1 / (1 + gm1 Rs) = 2 (gm2 + gmb2)
XMcas     dout   vcas   cd     vss  sky130_fd_pr__nfet_01v8 w=120    l=0.15 nf=48 ad=17.4   as=18.12  pd=133.9  ps=139.5  $ cascode, dout high-Z
* Sized with L24 = 0.356 nH (s1 to s2) and L12 = 0.172 nH (s2 to vss), Q = 10.
XSzero    s1     gzero  azero  vss  sky130_fd_pr__nfet_01v8 w=440    l=0.15 nf=88 ad=63.8   as=65.25  pd=465.5  ps=476.1  $ state 0, 0.3 pF off
RRfixzero azero  vss    sky130_fd_pr__res_generic_m1 w=2 l=19.35  $ state 0 level
XS12      s1     g12    a12    vss  sky130_fd_pr__nfet_01v8 w=440    l=0.15 nf=88 ad=63.8   as=65.25  pd=465.5  ps=476.1  $ state 12, L24 shorted
RRfix12   a12    s2     sky130_fd_pr__res_generic_m1 w=2 l=7.742  $ state 12 level
XS24      s2     g24    vss    vss  sky130_fd_pr__nfet_01v8 w=440    l=0.15 nf=88 ad=63.8   as=65.25  pd=465.5  ps=476.1  $ state 24, L12 shorted
CWs1      s1     vss    5f $ wire load estimate
CWs2      s2     vss    5f $ wire load estimate

* ---------------------------------------------------------------------------
* Switch decode, static CMOS from vdd
* ---------------------------------------------------------------------------
* One switch is on in each state and all three are the same size, so the
* steps in source resistance between states are the coils' own ESR plus
* the fixed arm resistors, and Ron cancels at every corner. The gates swing
* rail to rail from vdd; a replica drive holding Ron itself is not used.
XPinv12   d12b   d12    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1      l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ static
XNinv12   d12b   d12    vss    vss  sky130_fd_pr__nfet_01v8 w=0.5    l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ static
XPinv24   d24b   d24    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1      l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ static
XNinv24   d24b   d24    vss    vss  sky130_fd_pr__nfet_01v8 w=0.5    l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ static
XPaZero   gzerox d12    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ NOR2
XPbZero   gzero  d24    gzerox vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ NOR2
XNaZero   gzero  d12    vss    vss  sky130_fd_pr__nfet_01v8 w=0.5    l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ NOR2
XNbZero   gzero  d24    vss    vss  sky130_fd_pr__nfet_01v8 w=0.5    l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ NOR2
XPa12     g12x   d12b   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ NOR2
XPb12     g12    d24    g12x   vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ NOR2
XNa12     g12    d12b   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5    l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ NOR2
XNb12     g12    d24    vss    vss  sky130_fd_pr__nfet_01v8 w=0.5    l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ NOR2
XPa24     g24x   d12    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ NOR2
XPb24     g24    d24b   g24x   vdd  sky130_fd_pr__pfet_01v8 w=2      l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ NOR2
XNa24     g24    d12    vss    vss  sky130_fd_pr__nfet_01v8 w=0.5    l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ NOR2
XNb24     g24    d24b   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5    l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ NOR2

* ---------------------------------------------------------------------------
* Output
* ---------------------------------------------------------------------------
* Leg widths carry the measured offsets of the M1 and M3 replicas at tt
* (nf1 and ratio2 times their diodes, less 6 % and 11 %).
XPleg1    dout   vp1    vdd    vdd  sky130_fd_pr__pfet_01v8 w=350.6  l=0.35 nf=75 ad=51.51  as=51.51  pd=377.3  ps=377.3  $ I1
XPleg2    dout   dsum   vdd    vdd  sky130_fd_pr__pfet_01v8 w=111.2  l=0.35 nf=25 ad=16.77  as=16.77  pd=123.2  ps=123.2  $ I2, follows the trim
XRload    dout   ref    vss    sky130_fd_pr__res_high_po_0p35 l=7.073  $ carries mismatch only
* No shunt MIM: the drains and the PMOS leg already put about 330 fF on
* dout, above the 150-200 fF that the link section wants.
CWdout    dout   vss    10f $ wire load estimate
XRreftop  vdd    ref    vss    sky130_fd_pr__res_high_po_0p35 l=4.56   $ mid-rail divider
XRrefbot  ref    vss    vss    sky130_fd_pr__res_high_po_0p35 l=6.872  $ mid-rail divider
XCref     ref    vss    sky130_fd_pr__cap_mim_m3_1 w=22.36  l=22.36  $ reference bypass

.ends apcell
