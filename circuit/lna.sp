* ---------------------------------------------------------------------------
* lna.sp  two-stage common-gate LNA with gain-coded current output
* ---------------------------------------------------------------------------
* Why two stages. The Rlna node carries Mo's gate, so one transconductor
* reaches a current gain of about fT/f at 4 GHz whatever Rlna is. A load tuned
* to 4 GHz (Lpk across the node, Q about 2, 300-400 ohm) lifts that by the Q,
* but its group delay then moves by 30-60 ps over 3.1-4.8 GHz; a mirror
* output keeps the same fT/f bound. Here a small Mo1 on the peaked node and
* an RC node before Mo2 give the gain for about 1.5 mA more. Lpk peaks the
* Rlna node near the top of the band, so its rising delay cancels the
* falling delay of the RC node. Rlna in series with Lpk and Rp across the
* node damp it in opposite senses, so its Q moves little with the poly
* resistors' corner.
* Min's source reaches vss only through the outside input coil, whose series
* resistance degenerates Min's mirror: Min runs at about 1.5 mA, not
* 48 x 50 uA. The same coil tunes out Min's input capacitance.

.subckt lna rfin out lpk g0 g1 g2 g3 ib vdd vss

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

* ---- first transconductor and RC node -------------------------------------
Xcc1     nl   go1  sky130_fd_pr__cap_mim_m3_1 w=29.3 l=29.3                                              $ 1.7 pF coupling
Cwg1     go1  vss  21f                                                                                   $ wire load and bottom plate
Xrg1     x1   go1  vss  sky130_fd_pr__res_high_po_0p35 l=20                                             $ 21 k gate feed
Xmo1     dm1  go1  vss  vss  sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 nf=1  m=21 ad=0.696 as=0.696 pd=5.38 ps=5.38   $ gm1 13 mS at code 8
Xmc2     n2   vcas dm1  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1  m=21 ad=0.58  as=0.58  pd=4.58 ps=4.58   $ cascode, no Miller on nl
Xrb      n2   vdd  vss  sky130_fd_pr__res_high_po_5p73 l=5.8                                            $ RB 400 ohm
Cwn2     n2   vss  10f                                                                                   $ wire load

* ---- output transconductor -------------------------------------------------
Xcc2     n2   go2  sky130_fd_pr__cap_mim_m3_1 w=25 l=25                                                  $ 1.25 pF coupling
Cwg2     go2  vss  18f                                                                                   $ wire load and bottom plate
Xrg2     x2   go2  vss  sky130_fd_pr__res_high_po_0p35 l=20                                             $ 21 k gate feed
Xmo2     dm2  go2  vss  vss  sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 nf=1  m=33 ad=0.696 as=0.696 pd=5.38 ps=5.38   $ gm2 21 mS at code 8
Xmco     out  vcas dm2  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1  m=33 ad=0.58  as=0.58  pd=4.58 ps=4.58   $ output cascode
Xmpl     out  pgl  vdd  vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.18 nf=1  m=23 ad=1.45  as=1.45  pd=10.6 ps=10.6   $ load leg, wide for drain room
Xcd      out  vss  sky130_fd_pr__cap_mim_m3_1 w=3 l=3                                                    $ link Cd trim, 18 fF
Cwout    out  vss  10f                                                                                   $ wire load

* ---- output DC level -------------------------------------------------------
* Mpl's gate follows out through Rf below a few MHz, so Mpl carries Mo2's
* current exactly and out sits at vdd - Vsg(Mpl) + Ils Rf; at 4 GHz Cgl holds
* the gate and Mpl is a current source. A replica leg would leave out at the
* mercy of a one-finger replica's mismatch.
Xrf      out  pgl  vss  sky130_fd_pr__res_high_po_0p35 l=60                                             $ Rf 61 k
Xcgl     pgl  vdd  sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                  $ 1.8 pF gate hold
Xmls     pgl  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=1    nf=1  m=2  ad=0.29  as=0.29  pd=2.58 ps=2.58   $ Ils 7 uA, lifts out 0.43 V

* ---- replicas of the transconductors ---------------------------------------
* Each replica is one finger of its transconductor under one cascode finger,
* fed the DAC current, so Mo1 and Mo2 run at 21 and 33 times it.
Xmpr1    x1   pg   vdd  vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.18 nf=1  m=2  ad=1.45  as=1.45  pd=10.6 ps=10.6   $ DAC current to replica 1
Xmc2r    x1   vcas dr1  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1       ad=0.58  as=0.58  pd=4.58 ps=4.58   $ Mc2 / 21
Xmo1r    dr1  x1   vss  vss  sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 nf=1       ad=0.696 as=0.696 pd=5.38 ps=5.38   $ Mo1 / 21
Xmpr2    x2   pg   vdd  vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.18 nf=1  m=2  ad=1.45  as=1.45  pd=10.6 ps=10.6   $ DAC current to replica 2
Xmcor    x2   vcas dr2  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1       ad=0.58  as=0.58  pd=4.58 ps=4.58   $ Mco / 33
Xmo2r    dr2  x2   vss  vss  sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 nf=1       ad=0.696 as=0.696 pd=5.38 ps=5.38   $ Mo2 / 33

* ---- gain DAC: (12 + code) units of about 3.6 uA --------------------------
* The code moves both transconductors, so the current at code 15 is only
* 1.35 times that at code 8.
Xmpg     pg   pg   vdd  vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.18 nf=1  m=2  ad=1.45  as=1.45  pd=10.6 ps=10.6   $ DAC diode
Xmub     sb   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=1    nf=1  m=12 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ base, 12 units
Xmsb     pg   vdd  sb   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1       ad=0.29  as=0.29  pd=2.58 ps=2.58   $ always on, as the switches
Xmu0     s0   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=1    nf=1       ad=0.29  as=0.29  pd=2.58 ps=2.58   $ 1 unit
Xms0     pg   g0   s0   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1       ad=0.29  as=0.29  pd=2.58 ps=2.58   $ switch
Xmu1     s1   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=1    nf=1  m=2  ad=0.29  as=0.29  pd=2.58 ps=2.58   $ 2 units
Xms1     pg   g1   s1   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1       ad=0.29  as=0.29  pd=2.58 ps=2.58   $ switch
Xmu2     s2   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=1    nf=1  m=4  ad=0.29  as=0.29  pd=2.58 ps=2.58   $ 4 units
Xms2     pg   g2   s2   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1       ad=0.29  as=0.29  pd=2.58 ps=2.58   $ switch
Xmu3     s3   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=1    nf=1  m=8  ad=0.29  as=0.29  pd=2.58 ps=2.58   $ 8 units
Xms3     pg   g3   s3   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1       ad=0.29  as=0.29  pd=2.58 ps=2.58   $ switch

.ends lna
