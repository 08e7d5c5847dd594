* ---------------------------------------------------------------------------
* bias.sp  constant-gm bias on the reference resistor, 15 outputs
* ---------------------------------------------------------------------------

.subckt bias rref ib_lna ib_c1 ib_c2 ib_c3 ib_c4 ib_c5 ib_c6 ib_term
+ ib_t0 ib_t1 ib_t2 ib_t3 ib_t4 ib_t5 ib_sum core core_in vdd vss

* ---------------------------------------------------------------------------
* Core
* ---------------------------------------------------------------------------
* The loop leaves the block between the diode node (core) and the M2 gates
* (core_in), so that its bench can break it there. Every instance joins the
* two pins by a wire.

* NMOS units W/L = 32/2 at 25 uA: moderate inversion, L = 2 for low lambda
XM1   core core vss vss  sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* M2: eight units drawn apart; body on source (isolated p-well in deep
* n-well) so that no body effect moves gm*RREF
XM2a  g  core_in rref rref sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XM2b  g  core_in rref rref sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XM2c  g  core_in rref rref sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XM2d  g  core_in rref rref sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XM2e  g  core_in rref rref sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XM2f  g  core_in rref rref sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XM2g  g  core_in rref rref sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XM2h  g  core_in rref rref sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* PMOS unit lvt 40/4 at 25 uA: lvt for headroom at 1.62 V, L = 4 for
* output resistance
XM3   core g  vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XM4   g  g  vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

* dominant-pole MOS capacitor, 2 x 400 um2 (about 7 pF), inverted in use
XCPa  vdd g  vdd vdd  sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCPb  vdd g  vdd vdd  sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------
* CK holds kick low while vdd rises, so MK injects into core; the running
* core's copy MC then lifts kick to vdd, where MK is off and MC sits at
* Vds = 0: no static current
XMK   core  kick vdd vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC   kick  g    vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* kick capacitor 0.2 pF, MIM: linear at 0 V, where a MOS capacitor is not
XCK   kick  vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ---------------------------------------------------------------------------
* Outputs: two M4 units each, 50 uA
* ---------------------------------------------------------------------------
XOlna  ib_lna  g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XOc1   ib_c1   g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XOc2   ib_c2   g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XOc3   ib_c3   g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XOc4   ib_c4   g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XOc5   ib_c5   g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XOc6   ib_c6   g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XOterm ib_term g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XOt0   ib_t0   g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XOt1   ib_t1   g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XOt2   ib_t2   g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XOt3   ib_t3   g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XOt4   ib_t4   g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XOt5   ib_t5   g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XOsum  ib_sum  g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74

* ---------------------------------------------------------------------------
* Wire loads (estimated)
* ---------------------------------------------------------------------------
Cwire_g     g     vdd  200f
Cwire_n     core  vss  30f
Cwire_rref  rref  vss  50f

.ends bias
