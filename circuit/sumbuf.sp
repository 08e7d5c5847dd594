* ---------------------------------------------------------------------------
* sumbuf.sp  summing load and 50 ohm source follower
* ---------------------------------------------------------------------------

.subckt sumbuf sum rfout ib vdd vddbuf vss

* ---- summing load ---------------------------------------------------------------
Xrsum    vdd   sum   vss  sky130_fd_pr__res_high_po_5p73 l=1.5                                             $ RLsum 150 ohm

* ---- coupling to the follower ------------------------------------------------------
* The follower is AC-coupled so that its operating point does not move with
* the DC that the selected tap draws through RLsum (tap 6 draws 2.5 mA, a
* small tap 0.6 mA). Its gate rests at vdd through 21 k.
Xccpl    sum   fg    sky130_fd_pr__cap_mim_m3_2 w=35 l=35                                                  $ 2.4 pF, 3 % lost to the gate
Cwfg     fg    vss   15f                                                                                   $ bottom plate and wire estimate
Xrfg     vdd   fg    vss  sky130_fd_pr__res_high_po_0p35 l=20                                             $ 21 k, corner far below the band

* ---- follower ---------------------------------------------------------------------
* The follower sits in an isolated p-well tied to its source, so it has no
* body effect; the well's junction to the deep n-well is an estimate.
Xmf      vddbuf fg   rfout rfout sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 m=24 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ gm 40 mS at 5 mA
Cwell    rfout vss   60f                                                                                   $ p-well to deep n-well, estimate
Cwout    rfout vss   20f                                                                                   $ wire load to the pad

* ---- sink ----------------------------------------------------------------------------
Xmb      ib    ib    vss  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58      $ one sink finger
Xrsk     ib    gsk   vss  sky130_fd_pr__res_high_po_0p35 l=20                                              $ 21 k noise filter
Xcsk     gsk   vss   sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                  $ 1.9 pF
Xmsk     rfout gsk   vss  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=100 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 5 mA sink

.ends sumbuf
