* ---------------------------------------------------------------------------
* term.sp  chain terminator, a cell input without CS half
* ---------------------------------------------------------------------------

.subckt term lin gtap ib vdd vss

* ---------------------------------------------------------------------------
* Bias input and mirror
* ---------------------------------------------------------------------------
XMbias    ib     ib     vss    vss  sky130_fd_pr__nfet_01v8 w=16     l=1    nf=4  ad=2.32   as=3.48   pd=17.16  ps=25.74  $ 32 units, ib = 50 uA
XMfeed1   vp1    ib     vss    vss  sky130_fd_pr__nfet_01v8 w=16.86  l=1    nf=2  ad=2.445  as=4.889  pd=17.44  ps=34.88  $ one M1 finger of current
XPdiode1  vp1    vp1    vdd    vdd  sky130_fd_pr__pfet_01v8 w=6.696  l=0.35 nf=1  ad=1.942  as=1.942  pd=13.97  ps=13.97  $ replica mirror diode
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
XMdacmid  dsum   ib     vss    vss  sky130_fd_pr__nfet_01v8 w=8      l=1    nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16  $ code 16
XPdac     dsum   dsum   vdd    vdd  sky130_fd_pr__pfet_01v8 w=12.5   l=0.35 nf=1  ad=3.625  as=3.625  pd=25.58  ps=25.58  $ DAC sum diode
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
XM2cas    dterm  vcas2  d2     vss  sky130_fd_pr__nfet_01v8 w=60     l=0.15 nf=24 ad=8.7    as=9.425  pd=66.96  ps=72.54  $ cuts gds2 feedback through M1
XM3       i      vn3    n3     vss  sky130_fd_pr__nfet_01v8 w=60     l=0.25 nf=12 ad=8.7    as=10.15  pd=63.48  ps=74.06  $ sinks I2, longer for mirror accuracy
XR3a      n3     vss    vss    sky130_fd_pr__res_high_po_5p73 l=2.951  $ degeneration, M3 noise
XR3b      n3     vss    vss    sky130_fd_pr__res_high_po_5p73 l=2.951  $ degeneration, M3 noise, strip 2
XR3c      n3     vss    vss    sky130_fd_pr__res_high_po_5p73 l=2.951  $ degeneration, M3 noise, strip 3
XCgate    i      gtap   sky130_fd_pr__cap_mim_m3_1 w=31.62  l=31.62  $ k = Cg / (Cg + Cgg) = 0.9
CWi       i      vss    10f $ wire load estimate
CWg       gtap   vss    5f $ wire load estimate
XRdraina  dterm  vdd    vss    sky130_fd_pr__res_high_po_5p73 l=2.244  $ M2 drain to vdd
XRdrainb  dterm  vdd    vss    sky130_fd_pr__res_high_po_5p73 l=2.244  $ M2 drain to vdd, strip 2

* ---------------------------------------------------------------------------
* M1 gate dummy
* ---------------------------------------------------------------------------
* Drain and source at vss: the channel is inverted but carries no current,
* and its width sets the gate capacitance seen by the cells' input node.
XMdummy   vss    gtap   vss    vss  sky130_fd_pr__nfet_01v8 w=140    l=0.15 nf=56 ad=20.3   as=21.02  pd=156.2  ps=161.8  $ input admittance within 3 % of a cell

.ends term
