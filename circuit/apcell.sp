* ---------------------------------------------------------------------------
* apcell.sp  active all-pass delay cell, 0/12/24 ps
* ---------------------------------------------------------------------------

.subckt apcell lin dout gtap s1 s2 d12 d24 t0 t1 t2 t3 t4 ib servo servo_in vdd vss

* Sized for L24 = 0.286 nH, L12 = 0.132 nH and a 3.22 nH link coil, all Q = 10.
* M1 and M2 run at one current density, so their gm ratio is their finger
* ratio at every corner. Every bias current follows ib.

* ---------------------------------------------------------------------------
* Bias input and Pleg1 mirror
* ---------------------------------------------------------------------------
* Mfeed1 overfeeds the diode by 45 %; Pservo, driven by the dout servo, takes
* the surplus back, so Pleg1 supplies what the NMOS side draws.
XMbias      ib       ib       vss      vss      sky130_fd_pr__nfet_01v8        w=128    l=4    nf=32 ad=18.56  as=19.72  pd=137.3 ps=145.9 $ 64 units of 50 uA
XMfeed1     vp1      ib       vss      vss      sky130_fd_pr__nfet_01v8        w=55.68  l=4    nf=14 ad=8.074  as=9.227  pd=59.74 ps=68.27 $ 1.45 x the Pleg1 diode share
XPservo     vp1      servo_in vdd      vdd      sky130_fd_pr__pfet_01v8        w=6      l=1    nf=1  ad=1.74   as=1.74   pd=12.58 ps=12.58 $ servo takes diode current
XPdiode1    vp1      vp1      vdd      vdd      sky130_fd_pr__pfet_01v8        w=0.7212 l=0.35 nf=1  ad=0.2091 as=0.2091 pd=2.022 ps=2.022 $ Pleg1 mirror diode, 1/208
XCvp1       vp1      vdd                        sky130_fd_pr__cap_mim_m3_1     w=22.36 l=22.36 m=4                                         $ Pleg1 gate, AC ground

* ---------------------------------------------------------------------------
* M1 gate and cascode replica
* ---------------------------------------------------------------------------
* The replica is one device of eight M1 fingers: the kit shifts Vth at a
* corner by a factor that follows a device's total width, so a small replica
* would part from M1 by 5 to 9 % at ss and ff. Its feed is lvt at l = 4,
* where a short PMOS mirror lost 6 to 13 % to its Vsd.
XMfeedcas   casfeed  ib       vss      vss      sky130_fd_pr__nfet_01v8        w=64     l=4    nf=16 ad=9.28   as=10.44  pd=68.64 ps=77.22 $ half the ib diode, its finger width
XPcasdiode  casfeed  casfeed  vdd      vdd      sky130_fd_pr__pfet_01v8_lvt    w=25     l=4    nf=5  ad=4.35   as=4.35   pd=31.74 ps=31.74 $ low-overdrive diode, a quarter of a feed unit
XPcasa      vcas     casfeed  vdd      vdd      sky130_fd_pr__pfet_01v8_lvt    w=100    l=4    nf=20 ad=14.5   as=15.95  pd=105.8 ps=116.4 $ a quarter of the replica's current, unit 1 of 4
XPcasb      vcas     casfeed  vdd      vdd      sky130_fd_pr__pfet_01v8_lvt    w=100    l=4    nf=20 ad=14.5   as=15.95  pd=105.8 ps=116.4 $ a quarter of the replica's current, unit 2 of 4
XPcasc      vcas     casfeed  vdd      vdd      sky130_fd_pr__pfet_01v8_lvt    w=100    l=4    nf=20 ad=14.5   as=15.95  pd=105.8 ps=116.4 $ a quarter of the replica's current, unit 3 of 4
XPcasd      vcas     casfeed  vdd      vdd      sky130_fd_pr__pfet_01v8_lvt    w=100    l=4    nf=20 ad=14.5   as=15.95  pd=105.8 ps=116.4 $ a quarter of the replica's current, unit 4 of 4
XRshifta    vcas     vg1      vss               sky130_fd_pr__res_high_po_0p35 l=1.55                                                      $ M1 Vds about 0.3 V, unit 1 of 4
XRshiftb    vcas     vg1      vss               sky130_fd_pr__res_high_po_0p35 l=1.55                                                      $ M1 Vds about 0.3 V, unit 2 of 4
XRshiftc    vcas     vg1      vss               sky130_fd_pr__res_high_po_0p35 l=1.55                                                      $ M1 Vds about 0.3 V, unit 3 of 4
XRshiftd    vcas     vg1      vss               sky130_fd_pr__res_high_po_0p35 l=1.55                                                      $ M1 Vds about 0.3 V, unit 4 of 4
XMcasrep    vg1      vcas     xrep     vss      sky130_fd_pr__nfet_01v8_lvt    w=10     l=0.15 nf=4  ad=1.45   as=2.175  pd=11.16 ps=16.74 $ the cascode's current density, so M1rep sees M1's Vds
XM1rep      xrep     vg1      vss      vss      sky130_fd_pr__nfet_01v8        w=20     l=0.15 nf=8  ad=2.9    as=3.625  pd=22.32 ps=27.9  $ eight M1 fingers: the kit's corner shift of Vth follows total width
XCvcas      vcas     vss                        sky130_fd_pr__cap_mim_m3_1     w=22.36 l=22.36 m=4                                         $ cascode gate, AC ground
XCvg1       vg1      vss                        sky130_fd_pr__cap_mim_m3_1     w=15.81 l=15.81                                             $ replica gate bypass
XRgate      vg1      gtap     vss               sky130_fd_pr__res_high_po_0p35 l=19.13                                                     $ gate DC feed, far above 1/wCg

* ---------------------------------------------------------------------------
* Trim DAC, (15 + code) / 31 of I2
* ---------------------------------------------------------------------------
* I2 runs from 0.48 to 1.48 of nominal over the codes and I1 stays, so the
* gm ratio moves +44 to +57 % and -13 to -18 % at the end codes over the
* corners (bench apcell_ac). Code 16 is the all-pass point at every corner.
XMdacfix    dsum     ib       vss      vss      sky130_fd_pr__nfet_01v8        w=30     l=4    nf=8  ad=4.35   as=5.438  pd=32.32 ps=40.4  $ 15 units
XMdac0      db0      ib       vss      vss      sky130_fd_pr__nfet_01v8        w=2      l=4    nf=1  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ 1 unit
XSdac0      dsum     t0       db0      vss      sky130_fd_pr__nfet_01v8        w=0.42   l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ bit 0 switch
XMdac1      db1      ib       vss      vss      sky130_fd_pr__nfet_01v8        w=4      l=4    nf=2  ad=0.58   as=1.16   pd=4.58  ps=9.16   $ 2 units
XSdac1      dsum     t1       db1      vss      sky130_fd_pr__nfet_01v8        w=0.5    l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ bit 1 switch
XMdac2      db2      ib       vss      vss      sky130_fd_pr__nfet_01v8        w=8      l=4    nf=2  ad=1.16   as=2.32   pd=8.58  ps=17.16 $ 4 units
XSdac2      dsum     t2       db2      vss      sky130_fd_pr__nfet_01v8        w=1      l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ bit 2 switch
XMdac3      db3      ib       vss      vss      sky130_fd_pr__nfet_01v8        w=16     l=4    nf=4  ad=2.32   as=3.48   pd=17.16 ps=25.74 $ 8 units
XSdac3      dsum     t3       db3      vss      sky130_fd_pr__nfet_01v8        w=2      l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ bit 3 switch
XMdac4      db4      ib       vss      vss      sky130_fd_pr__nfet_01v8        w=32     l=4    nf=8  ad=4.64   as=5.8    pd=34.32 ps=42.9  $ 16 units
XSdac4      dsum     t4       db4      vss      sky130_fd_pr__nfet_01v8        w=4      l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58  ps=8.58  $ bit 4 switch
XPdac       dsum     dsum     vdd      vdd      sky130_fd_pr__pfet_01v8        w=7.408  l=1.4  nf=1  ad=2.148  as=2.148  pd=15.4  ps=15.4  $ DAC sum diode, long for matching
XCdsum      dsum     vdd                        sky130_fd_pr__cap_mim_m3_1     w=22.36 l=22.36 m=4                                         $ Pleg2 gate, AC ground
XPsink      vn3      dsum     vdd      vdd      sky130_fd_pr__pfet_01v8        w=27.5   l=1.4  nf=4  ad=3.988  as=5.981  pd=28.66 ps=42.99 $ I2 / 10, I2 at M1's current density
XM3repa     vn3      vn3      x3repa   vss      sky130_fd_pr__nfet_01v8        w=1      l=0.25 nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ M3 / 40, unit 1 of 4: four draws average I2's mismatch
XR3repa     x3repa   vss      vss               sky130_fd_pr__res_high_po_0p35 l=2.248                                                     $ R3 x 40, unit 1 of 4
XM3repb     vn3      vn3      x3repb   vss      sky130_fd_pr__nfet_01v8        w=1      l=0.25 nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ M3 / 40, unit 2 of 4
XR3repb     x3repb   vss      vss               sky130_fd_pr__res_high_po_0p35 l=2.248                                                     $ R3 x 40, unit 2 of 4
XM3repc     vn3      vn3      x3repc   vss      sky130_fd_pr__nfet_01v8        w=1      l=0.25 nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ M3 / 40, unit 3 of 4
XR3repc     x3repc   vss      vss               sky130_fd_pr__res_high_po_0p35 l=2.248                                                     $ R3 x 40, unit 3 of 4
XM3repd     vn3      vn3      x3repd   vss      sky130_fd_pr__nfet_01v8        w=1      l=0.25 nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ M3 / 40, unit 4 of 4
XR3repd     x3repd   vss      vss               sky130_fd_pr__res_high_po_0p35 l=2.248                                                     $ R3 x 40, unit 4 of 4
XCvn3       vn3      vss                        sky130_fd_pr__cap_mim_m3_1     w=15.81 l=15.81 m=4                                         $ sink gate, AC ground

* ---------------------------------------------------------------------------
* M2 gate and cascode bias
* ---------------------------------------------------------------------------
* Three quarters of the replica current is fixed and one quarter follows
* the code: node i then moves from 0.45 to 0.50 V (tt), enough for M3 at
* code 31 while the cascode gate stays about 0.2 V below vdd. At ss_hot
* and code 31 Pgate2 sits at the edge of saturation.
XMfeedfixed gatefeed ib       vss      vss      sky130_fd_pr__nfet_01v8        w=54.84  l=4    nf=14 ad=7.952  as=9.088  pd=58.9  ps=67.31 $ fixed three quarters
XMfeedcode  gatefeed vn3      codefeed vss      sky130_fd_pr__nfet_01v8        w=0.42   l=0.25 nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ quarter that follows the code
XRfeedcode  codefeed vss      vss               sky130_fd_pr__res_high_po_0p35 l=6.69                                                      $ scaled degeneration
XPgatediode gatefeed gatefeed vdd      vdd      sky130_fd_pr__pfet_01v8        w=100.8  l=1    nf=13 ad=15.74  as=15.74  pd=112.6 ps=112.6 $ low-overdrive diode
XPgate2     vcas2    gatefeed vdd      vdd      sky130_fd_pr__pfet_01v8        w=155    l=1    nf=20 ad=22.47  as=24.72  pd=160.8 ps=176.9 $ one M2 finger of current
XRshift2    vcas2    vg2      vss               sky130_fd_pr__res_high_po_0p35 l=3.8                                                       $ M2 Vds about 0.22 V
XCvcas2     vcas2    vss                        sky130_fd_pr__cap_mim_m3_1     w=22.36 l=22.36 m=4                                         $ M2 cascode gate, AC ground
XM2rep      vg2      vg2      xi       xi       sky130_fd_pr__nfet_01v8        w=2.5    l=0.15 nf=1  ad=0.725  as=0.725  pd=5.58  ps=5.58  $ one M2 finger, same bin, body on source as M2's
XRinput     xi       vss      vss               sky130_fd_pr__res_high_po_0p35 l=8.98                                                      $ node i near 0.48 V
XCvg2       vg2      vss                        sky130_fd_pr__cap_mim_m3_1     w=22.36 l=22.36 m=4                                         $ M2 gate, AC ground

* ---------------------------------------------------------------------------
* Common-gate input
* ---------------------------------------------------------------------------
* Both MIMs are cap_mim_m3_2 (met4 bottom plate, about 0.5 % to substrate)
* with the bottom plate on node i.
XCcouple    lin      i                          sky130_fd_pr__cap_mim_m3_2     w=25 l=25 m=4                                               $ link coupling, top plate on lin
XM2         d2       vg2      i        i        sky130_fd_pr__nfet_01v8        w=52.5   l=0.15 nf=21 ad=7.975  as=7.975  pd=61.38 ps=61.38 $ M1's current density, 21 of M1's 52 fingers; body on source
XM2cas      dout     vcas2    d2       vss      sky130_fd_pr__nfet_01v8_lvt    w=30     l=0.15 nf=12 ad=4.35   as=5.075  pd=33.48 ps=39.06 $ lvt: room for M2 below
XM3         i        vn3      n3       vss      sky130_fd_pr__nfet_01v8        w=40     l=0.25 nf=8  ad=5.8    as=7.25   pd=42.32 ps=52.9  $ sinks I2, l = 0.25 for output resistance
XR3a        n3       vss      vss               sky130_fd_pr__res_high_po_5p73 l=2.951                                                     $ degeneration, M3 noise
XR3b        n3       vss      vss               sky130_fd_pr__res_high_po_5p73 l=2.951                                                     $ degeneration, M3 noise, strip 2
XR3c        n3       vss      vss               sky130_fd_pr__res_high_po_5p73 l=2.951                                                     $ degeneration, M3 noise, strip 3
XCgate      gtap     i                          sky130_fd_pr__cap_mim_m3_2     w=15 l=15 m=4                                               $ k = Cg / (Cg + Cgg + gate wiring), about 0.89: sets the common ratio with the arm-0 degeneration

* ---------------------------------------------------------------------------
* Common-source half and switched degeneration
* ---------------------------------------------------------------------------
* One switch is on in each state and all three are the same size. Ron is
* not common to the states all the same: the state-24 arm bypasses L12 in
* parallel with its 3 ohm of reactance, so that state sees about half of
* Ron's swing over the corners (about 0.7 to 1.6 ohm here) while state 0 sees
* all of it. The switches are wide to keep that swing small, and the
* sections are sized with their junctions. The li1 level resistors (small
* temperature coefficient) set the three states' levels.
XM1         cd       gtap     s1       vss      sky130_fd_pr__nfet_01v8        w=130    l=0.15 nf=52 ad=18.85  as=19.57  pd=145.1 ps=150.7 $ gm1 = 28 mS at 2.7 mA
XMcas       dout     vcas     cd       vss      sky130_fd_pr__nfet_01v8_lvt    w=60     l=0.15 nf=24 ad=8.7    as=9.425  pd=66.96 ps=72.54 $ lvt cascode, dout high-Z
XSzero      s1       gzero    azero    vss      sky130_fd_pr__nfet_01v8        w=660    l=0.15 nf=132 ad=95.7  as=97.2   pd=698.3 ps=708.9 $ state 0, 1.2 ohm on
Rlevel0     azero    vss                        sky130_fd_pr__res_generic_l1   w=10 l=0.48                                                 $ state 0 level
XS12        s1       g12      a12      vss      sky130_fd_pr__nfet_01v8        w=660    l=0.15 nf=132 ad=95.7  as=97.2   pd=698.3 ps=708.9 $ state 12, L24 shorted
Rlevel12    a12      s2                         sky130_fd_pr__res_generic_l1   w=10 l=0.40                                                 $ state 12 level
XS24        s2       g24      a24      vss      sky130_fd_pr__nfet_01v8        w=660    l=0.15 nf=132 ad=95.7  as=97.2   pd=698.3 ps=708.9 $ state 24, L12 shorted
Rlevel24    a24      vss                        sky130_fd_pr__res_generic_l1   w=10 l=0.75                                                 $ state 24 level, cancels the Cgs step

* ---------------------------------------------------------------------------
* Switch decode, static CMOS from vdd
* ---------------------------------------------------------------------------
XPinv12     d12b     d12      vdd      vdd      sky130_fd_pr__pfet_01v8        w=1      l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ static
XNinv12     d12b     d12      vss      vss      sky130_fd_pr__nfet_01v8        w=0.5    l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ static
XPinv24     d24b     d24      vdd      vdd      sky130_fd_pr__pfet_01v8        w=1      l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ static
XNinv24     d24b     d24      vss      vss      sky130_fd_pr__nfet_01v8        w=0.5    l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ static
XPaZero     gzerox   d12      vdd      vdd      sky130_fd_pr__pfet_01v8        w=2      l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ NOR2
XPbZero     gzero    d24      gzerox   vdd      sky130_fd_pr__pfet_01v8        w=2      l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ NOR2
XNaZero     gzero    d12      vss      vss      sky130_fd_pr__nfet_01v8        w=0.5    l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ NOR2
XNbZero     gzero    d24      vss      vss      sky130_fd_pr__nfet_01v8        w=0.5    l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ NOR2
XPa12       g12x     d12b     vdd      vdd      sky130_fd_pr__pfet_01v8        w=2      l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ NOR2
XPb12       g12      d24      g12x     vdd      sky130_fd_pr__pfet_01v8        w=2      l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ NOR2
XNa12       g12      d12b     vss      vss      sky130_fd_pr__nfet_01v8        w=0.5    l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ NOR2
XNb12       g12      d24      vss      vss      sky130_fd_pr__nfet_01v8        w=0.5    l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ NOR2
XPa24       g24x     d12      vdd      vdd      sky130_fd_pr__pfet_01v8        w=2      l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ NOR2
XPb24       g24      d24b     g24x     vdd      sky130_fd_pr__pfet_01v8        w=2      l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ NOR2
XNa24       g24      d12      vss      vss      sky130_fd_pr__nfet_01v8        w=0.5    l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ NOR2
XNb24       g24      d24b     vss      vss      sky130_fd_pr__nfet_01v8        w=0.5    l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ NOR2

* ---------------------------------------------------------------------------
* Output legs
* ---------------------------------------------------------------------------
* No resistor on dout and no shunt MIM: its 135 fF are the legs' and the
* cascodes' drains, and the servo below holds its level.
XPleg1      dout     vp1      vdd      vdd      sky130_fd_pr__pfet_01v8        w=150    l=0.35 nf=52 ad=21.75  as=22.59  pd=165.1 ps=171.4 $ I1, Vdsat 0.42 V for a small drain
XPleg2      dout     dsum     vdd      vdd      sky130_fd_pr__pfet_01v8        w=70.35  l=0.35 nf=24 ad=10.2   as=11.05  pd=77.18 ps=83.59 $ I2, follows the trim

* ---------------------------------------------------------------------------
* dout level servo
* ---------------------------------------------------------------------------
* A slow integrating loop compares dout with 0.63 vdd and trims Pleg1
* through Pservo: unity gain 0.25 to 1 MHz, overshoot under 20 %, nothing
* left at 3 GHz. The long lvt pair keeps its tail in saturation at ss_cold.
XRsense     dout     sense    vss               sky130_fd_pr__res_high_po_0p35 l=99.54                                                     $ keeps the sense gate off dout
XMref       mirror   ref      tail     vss      sky130_fd_pr__nfet_01v8_lvt    w=0.5    l=10   nf=1  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ reference side
XMsense     servo    sense    tail     vss      sky130_fd_pr__nfet_01v8_lvt    w=0.5    l=10   nf=1  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ sense side
XPmirror    mirror   mirror   vdd      vdd      sky130_fd_pr__pfet_01v8        w=1      l=4    nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ mirror load diode
XPload      servo    mirror   vdd      vdd      sky130_fd_pr__pfet_01v8        w=1      l=4    nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ mirror load
XMtail      tail     ib       vss      vss      sky130_fd_pr__nfet_01v8        w=2      l=4    nf=1  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ one unit
XCservo     servo    vdd                        sky130_fd_pr__cap_mim_m3_1     w=23.57 l=23.57 m=9                                         $ servo integrator
XRreftop    vdd      ref      vss               sky130_fd_pr__res_high_po_0p35 l=73.41                                                     $ dout reference, 0.63 vdd
XRrefbot    ref      vss      vss               sky130_fd_pr__res_high_po_0p35 l=125.7                                                     $ dout reference
XCref       ref      vss                        sky130_fd_pr__cap_mim_m3_1     w=22.36 l=22.36                                             $ reference bypass

.ends apcell
