* ---------------------------------------------------------------------------
* term.sp  chain terminator, a cell input without CS half
* ---------------------------------------------------------------------------

.subckt term lin gtap ib vdd vss

* The same input node as a cell's (Cc, M2 and its cascode, M3, Cg, replica
* bias at code 16), so that cell 6 sees the link every cell sees. M2's
* drain goes to vdd through 100 ohm; a gate dummy behind Cg stands for M1.

* ---------------------------------------------------------------------------
* Bias input
* ---------------------------------------------------------------------------
XMbias      ib       ib       vss      vss      sky130_fd_pr__nfet_01v8        w=32    l=1    nf=8  ad=4.64   as=5.8    pd=34.32 ps=42.9  $ 64 units of 50 uA

* ---------------------------------------------------------------------------
* M1 gate and cascode replica
* ---------------------------------------------------------------------------
XMfeedcas   casfeed  ib       vss      vss      sky130_fd_pr__nfet_01v8        w=3.024 l=1    nf=1  ad=0.877  as=0.877  pd=6.628 ps=6.628 $ replica feed, 1.26 x
XPcasdiode  casfeed  casfeed  vdd      vdd      sky130_fd_pr__pfet_01v8        w=2.5   l=1    nf=1  ad=0.725  as=0.725  pd=5.58  ps=5.58  $ low-overdrive diode
XPcas       vcas     casfeed  vdd      vdd      sky130_fd_pr__pfet_01v8        w=20    l=1    nf=1  ad=5.8    as=5.8    pd=40.58 ps=40.58 $ half an M1 finger of current
XRshift     vcas     vg1      vss               sky130_fd_pr__res_high_po_0p35 l=10.76                                                    $ M1 Vds about 0.3 V
XMcasrep    vg1      vcas     xrep     vss      sky130_fd_pr__nfet_01v8_lvt    w=1.25  l=0.15 nf=1  ad=0.3625 as=0.3625 pd=3.08  ps=3.08  $ half a cascode finger
XM1rep      xrep     vg1      vss      vss      sky130_fd_pr__nfet_01v8        w=1.25  l=0.15 nf=1  ad=0.3625 as=0.3625 pd=3.08  ps=3.08  $ half an M1 finger
XCvcas      vcas     vss                        sky130_fd_pr__cap_mim_m3_1     w=44.72 l=44.72                                            $ cascode gate, AC ground
XCvg1       vg1      vss                        sky130_fd_pr__cap_mim_m3_1     w=15.81 l=15.81                                            $ replica gate bypass
XRgate      vg1      gtap     vss               sky130_fd_pr__res_high_po_0p35 l=19.13                                                    $ gate DC feed, far above 1/wCg

* ---------------------------------------------------------------------------
* DAC fixed at code 16
* ---------------------------------------------------------------------------
XMdacfix    dsum     ib       vss      vss      sky130_fd_pr__nfet_01v8        w=7.5   l=1    nf=1  ad=2.175  as=2.175  pd=15.58 ps=15.58 $ 15 units
XMdacmid    dsum     ib       vss      vss      sky130_fd_pr__nfet_01v8        w=8     l=1    nf=2  ad=1.16   as=2.32   pd=8.58  ps=17.16 $ code 16
XPdac       dsum     dsum     vdd      vdd      sky130_fd_pr__pfet_01v8        w=1.852 l=0.35 nf=1  ad=0.5371 as=0.5371 pd=4.284 ps=4.284 $ DAC sum diode
XCdsum      dsum     vdd                        sky130_fd_pr__cap_mim_m3_1     w=44.72 l=44.72                                            $ Pleg2 gate, AC ground
XPsink      vn3      dsum     vdd      vdd      sky130_fd_pr__pfet_01v8        w=1.3   l=0.35 nf=1  ad=0.377  as=0.377  pd=3.18  ps=3.18  $ I2 / 40
XM3rep      vn3      vn3      x3rep    vss      sky130_fd_pr__nfet_01v8        w=1     l=0.25 nf=1  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ M3 / 40
XR3rep      x3rep    vss      vss               sky130_fd_pr__res_high_po_0p35 l=2.248                                                    $ R3 x 40
XCvn3       vn3      vss                        sky130_fd_pr__cap_mim_m3_1     w=31.62 l=31.62                                            $ sink gate, AC ground

* ---------------------------------------------------------------------------
* M2 gate and cascode bias
* ---------------------------------------------------------------------------
XMfeedfixed gatefeed ib       vss      vss      sky130_fd_pr__nfet_01v8        w=13.71 l=1    nf=1  ad=3.976  as=3.976  pd=28    ps=28    $ fixed three quarters
XMfeedcode  gatefeed vn3      codefeed vss      sky130_fd_pr__nfet_01v8        w=0.42  l=0.25 nf=1  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ quarter that follows the code
XRfeedcode  codefeed vss      vss               sky130_fd_pr__res_high_po_0p35 l=6.69                                                     $ scaled degeneration
XPgatediode gatefeed gatefeed vdd      vdd      sky130_fd_pr__pfet_01v8        w=100.8 l=1    nf=1  ad=29.23  as=29.23  pd=202.2 ps=202.2 $ low-overdrive diode
XPgate2     vcas2    gatefeed vdd      vdd      sky130_fd_pr__pfet_01v8        w=50    l=1    nf=1  ad=14.5   as=14.5   pd=100.6 ps=100.6 $ half an M2 finger of current
XRshift2    vcas2    vg2      vss               sky130_fd_pr__res_high_po_0p35 l=8.965                                                    $ M2 Vds about 0.22 V
XCvcas2     vcas2    vss                        sky130_fd_pr__cap_mim_m3_1     w=44.72 l=44.72                                            $ M2 cascode gate, AC ground
XM2rep      vg2      vg2      xi       vss      sky130_fd_pr__nfet_01v8        w=1.25  l=0.15 nf=1  ad=0.3625 as=0.3625 pd=3.08  ps=3.08  $ half an M2 finger
XRinput     xi       vss      vss               sky130_fd_pr__res_high_po_0p35 l=30.96                                                    $ node i near 0.48 V
XCvg2       vg2      vss                        sky130_fd_pr__cap_mim_m3_1     w=44.72 l=44.72                                            $ M2 gate, AC ground

* ---------------------------------------------------------------------------
* Common-gate input
* ---------------------------------------------------------------------------
XCcouple    lin      i                          sky130_fd_pr__cap_mim_m3_2     w=50 l=50                                                  $ link coupling, top plate on lin
CWcc        i        vss                        25f                                                                                       $ Cc bottom plate estimate
XM2         d2       vg2      i        vss      sky130_fd_pr__nfet_01v8        w=60    l=0.15 nf=24 ad=8.7    as=9.425  pd=66.96 ps=72.54 $ gm2 + gmb2 = 11 mS at 0.8 mA
XM2cas      dterm    vcas2    d2       vss      sky130_fd_pr__nfet_01v8_lvt    w=30    l=0.15 nf=12 ad=4.35   as=5.075  pd=33.48 ps=39.06 $ lvt: room for M2 below
XM3         i        vn3      n3       vss      sky130_fd_pr__nfet_01v8        w=40    l=0.25 nf=8  ad=5.8    as=7.25   pd=42.32 ps=52.9  $ sinks I2, l = 0.25 for output resistance
XR3a        n3       vss      vss               sky130_fd_pr__res_high_po_5p73 l=2.951                                                    $ degeneration, M3 noise
XR3b        n3       vss      vss               sky130_fd_pr__res_high_po_5p73 l=2.951                                                    $ degeneration, M3 noise, strip 2
XR3c        n3       vss      vss               sky130_fd_pr__res_high_po_5p73 l=2.951                                                    $ degeneration, M3 noise, strip 3
XCgate      gtap     i                          sky130_fd_pr__cap_mim_m3_2     w=38.73 l=38.73                                            $ k = Cg / (Cg + Cgg) = 0.93
CWcg        i        vss                        15f                                                                                       $ Cg bottom plate estimate
CWi         i        vss                        10f                                                                                       $ wire load estimate
CWg         gtap     vss                        5f                                                                                        $ wire load estimate
XRdraina    dterm    vdd      vss               sky130_fd_pr__res_high_po_5p73 l=2.244                                                    $ M2 drain to vdd
XRdrainb    dterm    vdd      vss               sky130_fd_pr__res_high_po_5p73 l=2.244                                                    $ M2 drain to vdd, strip 2

* ---------------------------------------------------------------------------
* M1 gate dummy
* ---------------------------------------------------------------------------
* Drain and source at vss: the channel is inverted but carries no current.
* Width and the li1 series resistor match a cell's input admittance within
* 1.5 % at 3.1-4.8 GHz (2.5 % at ss_hot).
Rdummy      gtap     dummy                      sky130_fd_pr__res_generic_l1   w=2 l=3.902                                                $ real part of M1's gate admittance
XMdummy     vss      dummy    vss      vss      sky130_fd_pr__nfet_01v8        w=128   l=0.15 nf=52 ad=18.56  as=19.27  pd=143.1 ps=148.6 $ M1 gate as seen from the node

.ends term
