* ---------------------------------------------------------------------------
* lna.sp  two-stage common-gate LNA with steered current output
* ---------------------------------------------------------------------------

.subckt lna rfin out lpk g0 g1 g2 g3 ib level level_in vdd vss

* ---- bias reference -------------------------------------------------------
* Copies of one long unit: short mirrors moved the DAC by 2:1 over corners.
Xmbl     ib   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=1    nf=1  m=14 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ 14 units, ib = 50 uA
Xmbf     pb   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=1    nf=1  m=14 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ 50 uA to PMOS reference
* The pfet's threshold rises with its length: the PMOS mirrors are short.
Xmpb     pb   pb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.18 nf=1  m=4  ad=1.45  as=1.45  pd=10.6 ps=10.6   $ PMOS reference
Xmpc     vcas pb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.18 nf=1  m=4  ad=1.45  as=1.45  pd=10.6 ps=10.6   $ cascode bias current
Xmps     bs   pb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.18 nf=1  m=4  ad=1.45  as=1.45  pd=10.6 ps=10.6   $ Min reference current
Xmbs     bs   bs   vss  vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1       ad=0.487 as=0.487 pd=3.94 ps=3.94   $ sets Min's density

* ---- cascode gate ---------------------------------------------------------
Xmdc     vcas vcas rc   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1       ad=0.58  as=0.58  pd=4.58 ps=4.58   $ Vgs of a cascode
Xrc      rc   vss  vss  sky130_fd_pr__res_high_po_0p35 l=12                                             $ 13 k, Mo's drain room
Xccas    vcas vss  sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                                  $ bypass

* ---- input stage ----------------------------------------------------------
Xrgin    bs   gin  vss  sky130_fd_pr__res_high_po_0p35 l=20                                             $ 21 k filter
Xcgin    gin  vss  sky130_fd_pr__cap_mim_m3_1 w=40 l=40                                                  $ AC ground, 3.3 pF
Xmin     d1   gin  rfin vss  sky130_fd_pr__nfet_01v8 w=80   l=0.15 nf=32 ad=11.6  as=12.3  pd=89.3 ps=94.9   $ gm + gmb = 19 mS, the 50 ohm match
Xmc1     nl   vcas d1   vss  sky130_fd_pr__nfet_01v8 w=24.5 l=0.15 nf=5  ad=3.55  as=4.12  pd=26.0 ps=30.1   $ input cascode, small drain
Xrlna    nl   lpk  vss  sky130_fd_pr__res_high_po_5p73 l=1.66                                           $ Rlna 165 ohm, in series with Lpk
Xrp      nl   vdd  vss  sky130_fd_pr__res_high_po_5p73 l=12.9                                           $ Rp 810 ohm across the node
Cwnl     nl   vss  10f                                                                                   $ wire load

* ---- first transconductor, MSB steering and RC node ------------------------
* 16 like cascode fingers share Mo1's current: 7 always pass, 9 pass when
* g3 = 1 and dump to vdd when g3 = 0 (their dump twins take the share).
Xcc1     nl   go1  sky130_fd_pr__cap_mim_m3_1 w=29.3 l=29.3                                              $ 1.7 pF coupling
Cwg1     go1  vss  21f                                                                                   $ wire load and bottom plate
Xrg1     x1   go1  vss  sky130_fd_pr__res_high_po_0p35 l=20                                             $ 21 k gate feed
Xmo1     dm1  go1  vss  vss  sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 nf=1  m=21 ad=0.696 as=0.696 pd=5.38 ps=5.38   $ gm1 14 mS at 1.6 mA
Xmc2a    n2   vcas dm1  vss  sky130_fd_pr__nfet_01v8 w=2.6  l=0.15 nf=1  m=7  ad=0.754 as=0.754 pd=5.78 ps=5.78   $ 7 units, always pass
Xmc2b    n2   pass3 dm1 vss  sky130_fd_pr__nfet_01v8 w=2.6  l=0.15 nf=1  m=9  ad=0.754 as=0.754 pd=5.78 ps=5.78   $ 9 units, pass at g3
Xmc2c    vdd  dump3 dm1 vss  sky130_fd_pr__nfet_01v8 w=2.6  l=0.15 nf=1  m=9  ad=0.754 as=0.754 pd=5.78 ps=5.78   $ their dump twins
Xrb      n2   vdd  vss  sky130_fd_pr__res_high_po_5p73 l=5.8                                            $ RB 400 ohm
Cwn2     n2   vss  10f                                                                                   $ wire load

* ---- output transconductor and LSB steering --------------------------------
* 15 like cascode units of two fingers share Mo2's current: 8 always pass,
* 1, 2 and 4 pass with g0, g1 and g2 or else their twins dump to vdd. The
* conducting width is the same at every code, so dm2 does not move.
Xcc2     n2   go2  sky130_fd_pr__cap_mim_m3_1 w=25 l=25                                                  $ 1.25 pF coupling
Cwg2     go2  vss  18f                                                                                   $ wire load and bottom plate
Xrg2     x2   go2  vss  sky130_fd_pr__res_high_po_0p35 l=20                                             $ 21 k gate feed
Xmo2     dm2  go2  vss  vss  sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 nf=1  m=42 ad=0.696 as=0.696 pd=5.38 ps=5.38   $ gm2 28 mS at 3.3 mA, wide for gm per mA
Xmca     out  vcas dm2  vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 nf=1  m=16 ad=0.87  as=0.87  pd=6.58 ps=6.58   $ 8 units, always pass
Xmcp0    out  pass0 dm2 vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 nf=1  m=2  ad=0.87  as=0.87  pd=6.58 ps=6.58   $ 1 unit, pass at g0
Xmcd0    vdd  dump0 dm2 vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 nf=1  m=2  ad=0.87  as=0.87  pd=6.58 ps=6.58   $ its dump twin
Xmcp1    out  pass1 dm2 vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 nf=1  m=4  ad=0.87  as=0.87  pd=6.58 ps=6.58   $ 2 units, pass at g1
Xmcd1    vdd  dump1 dm2 vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 nf=1  m=4  ad=0.87  as=0.87  pd=6.58 ps=6.58   $ their dump twins
Xmcp2    out  pass2 dm2 vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 nf=1  m=8  ad=0.87  as=0.87  pd=6.58 ps=6.58   $ 4 units, pass at g2
Xmcd2    vdd  dump2 dm2 vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 nf=1  m=8  ad=0.87  as=0.87  pd=6.58 ps=6.58   $ their dump twins
Xmpl     out  level_in vdd vdd sky130_fd_pr__pfet_01v8 w=5  l=0.18 nf=1  m=23 ad=1.45  as=1.45  pd=10.6 ps=10.6   $ load leg, wide for drain room
Xcd      out  vss  sky130_fd_pr__cap_mim_m3_1 w=3 l=3                                                    $ link Cd trim, 18 fF
Cwout    out  vss  10f                                                                                   $ wire load

* ---- output DC level -------------------------------------------------------
* Mpl's gate follows out through Rf below a few MHz, so Mpl carries the
* passed current exactly at every code and out sits at vdd - Vsg(Mpl) +
* Ils Rf; at 4 GHz Cgl holds the gate and Mpl is a current source. A replica
* leg would leave out at the mercy of a one-finger replica's mismatch.
* The loop leaves the block between Rf (level) and Mpl's gate (level_in) for
* its loop-gain bench. Every instance joins the two pins by a wire.
Xrf      out  level vss sky130_fd_pr__res_high_po_0p35 l=60                                              $ Rf 61 k
Xcgl     level_in vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                $ 1.8 pF gate hold
Xmls     level_in ib vss vss sky130_fd_pr__nfet_01v8 w=1  l=1    nf=1  m=2  ad=0.29  as=0.29  pd=2.58 ps=2.58   $ Ils 7 uA, lifts out 0.43 V

* ---- replicas of the transconductors ---------------------------------------
* Each replica is one finger of its transconductor under one cascode finger,
* fed the fixed current, so Mo1 and Mo2 run at 21 and 42 times it.
Xmpr1    x1   pg   vdd  vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.18 nf=1  m=2  ad=1.45  as=1.45  pd=10.6 ps=10.6   $ fixed current to replica 1
Xmc2r    x1   vcas dr1  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1       ad=0.58  as=0.58  pd=4.58 ps=4.58   $ Mo1's cascodes / 21
Xmo1r    dr1  x1   vss  vss  sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 nf=1       ad=0.696 as=0.696 pd=5.38 ps=5.38   $ Mo1 / 21
Xmpr2    x2   pg   vdd  vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.18 nf=1  m=2  ad=1.45  as=1.45  pd=10.6 ps=10.6   $ fixed current to replica 2
Xmcor    x2   vcas dr2  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1       ad=0.58  as=0.58  pd=4.58 ps=4.58   $ Mo2's cascodes / 42
Xmo2r    dr2  x2   vss  vss  sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 nf=1       ad=0.696 as=0.696 pd=5.38 ps=5.38   $ Mo2 / 42

* ---- fixed transconductor current: 23 units of about 3.6 uA ---------------
Xmpg     pg   pg   vdd  vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.18 nf=1  m=2  ad=1.45  as=1.45  pd=10.6 ps=10.6   $ mirror diode
Xmub     sb   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=1    nf=1  m=23 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ 23 units, 82 uA
Xmsb     pg   vdd  sb   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1       ad=0.29  as=0.29  pd=2.58 ps=2.58   $ drain room as Mls

* ---- steering gate drivers ---------------------------------------------------
* Each bit drives a pass line and a dump line with inverters that run from
* vcas, so a line sits at vcas or at vss. 0.45 pF on each line holds the
* cascode gates at 4 GHz, as Ccas holds vcas.
Xnb0     g0n  g0   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1       ad=0.122 as=0.122 pd=1.42 ps=1.42   $ bit 0 complement
Xpb0     g0n  g0   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1       ad=0.244 as=0.244 pd=2.26 ps=2.26
Xnp0     pass0 g0n vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1       ad=0.122 as=0.122 pd=1.42 ps=1.42   $ pass line to vss
Xpp0     pass0 g0n vcas vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1       ad=0.58  as=0.58  pd=4.58 ps=4.58   $ pass line to vcas
Xnd0     dump0 g0  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1       ad=0.122 as=0.122 pd=1.42 ps=1.42   $ dump line to vss
Xpd0     dump0 g0  vcas vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1       ad=0.58  as=0.58  pd=4.58 ps=4.58   $ dump line to vcas
Xcp0     pass0 vss  sky130_fd_pr__cap_mim_m3_1 w=15 l=15                                                  $ line hold, 0.45 pF
Xcu0     dump0 vss  sky130_fd_pr__cap_mim_m3_1 w=15 l=15                                                  $ line hold, 0.45 pF
Xnb1     g1n  g1   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1       ad=0.122 as=0.122 pd=1.42 ps=1.42   $ bit 1 complement
Xpb1     g1n  g1   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1       ad=0.244 as=0.244 pd=2.26 ps=2.26
Xnp1     pass1 g1n vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1       ad=0.122 as=0.122 pd=1.42 ps=1.42   $ pass line to vss
Xpp1     pass1 g1n vcas vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1       ad=0.58  as=0.58  pd=4.58 ps=4.58   $ pass line to vcas
Xnd1     dump1 g1  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1       ad=0.122 as=0.122 pd=1.42 ps=1.42   $ dump line to vss
Xpd1     dump1 g1  vcas vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1       ad=0.58  as=0.58  pd=4.58 ps=4.58   $ dump line to vcas
Xcp1     pass1 vss  sky130_fd_pr__cap_mim_m3_1 w=15 l=15                                                  $ line hold, 0.45 pF
Xcu1     dump1 vss  sky130_fd_pr__cap_mim_m3_1 w=15 l=15                                                  $ line hold, 0.45 pF
Xnb2     g2n  g2   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1       ad=0.122 as=0.122 pd=1.42 ps=1.42   $ bit 2 complement
Xpb2     g2n  g2   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1       ad=0.244 as=0.244 pd=2.26 ps=2.26
Xnp2     pass2 g2n vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1       ad=0.122 as=0.122 pd=1.42 ps=1.42   $ pass line to vss
Xpp2     pass2 g2n vcas vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1       ad=0.58  as=0.58  pd=4.58 ps=4.58   $ pass line to vcas
Xnd2     dump2 g2  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1       ad=0.122 as=0.122 pd=1.42 ps=1.42   $ dump line to vss
Xpd2     dump2 g2  vcas vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1       ad=0.58  as=0.58  pd=4.58 ps=4.58   $ dump line to vcas
Xcp2     pass2 vss  sky130_fd_pr__cap_mim_m3_1 w=15 l=15                                                  $ line hold, 0.45 pF
Xcu2     dump2 vss  sky130_fd_pr__cap_mim_m3_1 w=15 l=15                                                  $ line hold, 0.45 pF
Xnb3     g3n  g3   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1       ad=0.122 as=0.122 pd=1.42 ps=1.42   $ bit 3 complement
Xpb3     g3n  g3   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1       ad=0.244 as=0.244 pd=2.26 ps=2.26
Xnp3     pass3 g3n vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1       ad=0.122 as=0.122 pd=1.42 ps=1.42   $ pass line to vss
Xpp3     pass3 g3n vcas vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1       ad=0.58  as=0.58  pd=4.58 ps=4.58   $ pass line to vcas
Xnd3     dump3 g3  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1       ad=0.122 as=0.122 pd=1.42 ps=1.42   $ dump line to vss
Xpd3     dump3 g3  vcas vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1       ad=0.58  as=0.58  pd=4.58 ps=4.58   $ dump line to vcas
Xcp3     pass3 vss  sky130_fd_pr__cap_mim_m3_1 w=15 l=15                                                  $ line hold, 0.45 pF
Xcu3     dump3 vss  sky130_fd_pr__cap_mim_m3_1 w=15 l=15                                                  $ line hold, 0.45 pF

.ends lna
