* ---------------------------------------------------------------------------
* lna.sp  cascoded common-gate LNA with gain-coded current output
* ---------------------------------------------------------------------------
* Min's source reaches vss only through the outside input coil, whose series
* resistance (about 25 ohm for 10 nH) degenerates Min's mirror from Mb: Min
* runs at about 1.7 mA, not 48 x 50 uA. The same coil tunes out Min's input
* capacitance at about 10 nH.

.subckt lna rfin out lpk g0 g1 g2 g3 ib vdd vss

* ---- bias reference -------------------------------------------------------
Xmb      ib   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1  ad=0.487 as=0.487 pd=3.94 ps=3.94  $ sets Min's density
Xmbn     pb   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1  ad=0.487 as=0.487 pd=3.94 ps=3.94  $ 50 uA to PMOS reference
Xmpb     pb   pb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.5  nf=1  ad=1.16  as=1.16  pd=8.58 ps=8.58  $ PMOS reference
Xmpc     vcas pb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.5  nf=1  ad=1.16  as=1.16  pd=8.58 ps=8.58  $ cascode bias current

* ---- cascode gate ---------------------------------------------------------
Xmdc     vcas vcas rc   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58 ps=4.58  $ Vgs of a cascode
Xrc      rc   vss  vss  sky130_fd_pr__res_high_po_0p35 l=12                                        $ 13 k, 0.5 V of drain room
Xccas    vcas vss  sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                             $ bypass

* ---- input stage ----------------------------------------------------------
* Min's gate is filtered so that the reference's noise stays off the input.
Xrgin    ib   gin  vss  sky130_fd_pr__res_high_po_0p35 l=20                                         $ 21 k filter
Xcgin    gin  vss  sky130_fd_pr__cap_mim_m3_1 w=40 l=40                                             $ AC ground, 3.3 pF
Xmin     d1   gin  rfin vss  sky130_fd_pr__nfet_01v8 w=80  l=0.15 nf=32 ad=11.6 as=12.3 pd=89.3 ps=94.9  $ gm + gmb = 20 mS, the 50 ohm match
Xmc1     nl   vcas d1   vss  sky130_fd_pr__nfet_01v8 w=60  l=0.15 nf=12 ad=8.7  as=10.1 pd=63.5 ps=74.1  $ input cascode
Xrlna    nl   lpk  vss  sky130_fd_pr__res_high_po_5p73 l=2.3                                        $ Rlna 200 ohm, in series with Lpk
Cwnl     nl   vss  10f                                                                              $ wire load

* ---- output transconductor -------------------------------------------------
Xcco     nl   go   sky130_fd_pr__cap_mim_m3_1 w=40 l=40                                             $ 3.3 pF coupling, 10 x Mo's Cgg
Cwgo     go   vss  30f                                                                              $ wire load and bottom plate
Xrgo     x    go   vss  sky130_fd_pr__res_high_po_0p35 l=20                                         $ 21 k gate feed
Xmo      dm   go   vss  vss  sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 m=30 ad=0.51 as=0.54 pd=3.8 ps=4.03  $ gm_o 30 mS at code 8
Xmco     out  vcas dm   vss  sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 m=30 ad=0.41 as=0.43 pd=3.09 ps=3.3  $ output cascode
Xmpl     out  pgf  vdd  vdd  sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 nf=1 m=30 ad=0.65 as=0.7 pd=4.8 ps=5.1   $ load leg, 10 x replica
Xcd      out  vss  sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                               $ link Cd, 100 fF
Xrl      out  mid  vss  sky130_fd_pr__res_high_po_1p41 l=7.5                                        $ RL 2 k, mismatch only
Cwout    out  vss  10f                                                                              $ wire load

* ---- replica of the output leg ---------------------------------------------
* Mo's replica sits under its own cascode, so both run at one Vds. Mpg and
* Mpl share a gate, so the code's top current sets Mpl's width. Ratioed
* devices are copies of one finger: the kit's bins give a multi-finger
* device a current that is not its finger count times one finger's.
Xmor     dr   x    vss  vss  sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 m=3  ad=0.51 as=0.54 pd=3.8 ps=4.03  $ Mo / 10
Xmcor    x    vcas dr   vss  sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 m=3  ad=0.41 as=0.43 pd=3.09 ps=3.3  $ Mco / 10
Xmpr     x    pg   vdd  vdd  sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 nf=1 m=3  ad=0.65 as=0.7 pd=4.8 ps=5.1   $ Mpl / 10
Xmpg     pg   pg   vdd  vdd  sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 nf=1 m=2  ad=0.65 as=0.7 pd=4.8 ps=5.1   $ replica takes 1.5 x the DAC
Xrpl     pg   pgf  vss  sky130_fd_pr__res_high_po_0p35 l=10                                         $ 11 k noise filter
Xcpl     pgf  vdd  sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                             $ 1.9 pF

* ---- mid-rail reference ----------------------------------------------------
Xrm1     vdd  mid  vss  sky130_fd_pr__res_high_po_1p41 l=11.75                                      $ 3 k
Xrm2     mid  vss  vss  sky130_fd_pr__res_high_po_1p41 l=11.75                                      $ 3 k
Xcmid    mid  vss  sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                             $ bypass

* ---- gain DAC: (4 + code) units of about 18 uA ------------------------------
Xmdb     sb   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ base, 4 units
Xmsb     pg   vdd  sb   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always on, as the switches
Xmd0     s0   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 unit
Xms0     pg   g0   s0   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmd1     s1   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 units
Xms1     pg   g1   s1   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmd2     s2   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 units
Xms2     pg   g2   s2   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmd3     s3   ib   vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 units
Xms3     pg   g3   s3   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends lna
