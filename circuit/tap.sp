* ---------------------------------------------------------------------------
* tap.sp  switched common-source tap into the summing node
* ---------------------------------------------------------------------------
* Deselected, the tap's bias branches are cut and its gate and cascode gate
* are pulled to vss, so it draws nothing and holds only junctions on sum.

.subckt tap in sum sel ib vdd vss

* ---- select buffer -----------------------------------------------------------
Xi1p     selb  sel   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ sel inverted
Xi1n     selb  sel   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xi2p     selp  selb  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ sel restored
Xi2n     selp  selb  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- bias reference ----------------------------------------------------------
Xmb      ib    ib    vss  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ one Mt finger
Xmsw     ib    selp  bs   vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ gate bias pass
Xmpd     bs    selb  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ gate off
Xrb      bs    tg    vss  sky130_fd_pr__res_high_po_0p35 l=20                                             $ 21 k gate feed

* ---- transconductor ------------------------------------------------------------
* Coupled through Ct so that Mt's current follows its own mirror, not the
* gate node's DC. Ct's bottom plate faces tg.
Xct      in    tg    sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8                                                $ 200 fF, 5 x tg's own load
Xmt      dt    tg    vss  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=14 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.6 mA, 14 reference fingers
Xmtc     sum   cg    dt   vss  sky130_fd_pr__nfet_01v8 w=12  l=0.15 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2      $ cascode and switch, one shared drain

* ---- cascode gate, switched with the tap -------------------------------------------
Xmbn     pb1   ib    vss  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 50 uA copy
Xmbs     pb    selp  pb1  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ off with the tap
Xmpb     pb    pb    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.5  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ PMOS reference
Xmpc     cg    pb    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2   l=0.5  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ cascode bias current
Xmdc     cg    cg    rc   vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ Vgs of the cascode
Xrc      rc    vss   vss  sky130_fd_pr__res_high_po_0p35 l=11                                             $ 12 k, Mt's drain room
Xmcpd    cg    selb  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ cascode off
Xccg     cg    vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                                  $ cascode gate bypass

.ends tap
