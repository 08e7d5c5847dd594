* link_ac  link from one cell's dout to the next cell's input node
* ---------------------------------------------------------------------------
* link_ac.sp  link loss and group delay flatness, cell k to cell k+1
* ---------------------------------------------------------------------------
* An AC current stimulus at cell k's dout stands for its drain current. The
* link is cell k's own dout loading (Cd, RL, PMOS leg and drains), the coil
* and cell k+1's Cc and input node capacitance Cn, a pi section ended in
* M2's source. The output is the current that M2 conveys, from its
* small-signal parameters at the operating point and the AC node voltages.
* The current into lin (read by a 0 V probe) is printed too. Group delay is
* the phase step over +/-10 MHz.

.param llink = 2.4n
.param l24   = 0.356n
.param l12   = 0.172n

* ---------------------------------------------------------------------------
* Supply, bias and stimulus
* ---------------------------------------------------------------------------
Vdd     vdd   0     {vdd}
Vhi     hi    0     {vdd}
Ibk     vdd   k_ib  50u
Ibn     vdd   n_ib  50u
Ibt     vdd   t_ib  50u
Rterm   k_lin 0     50
Iinj    0     k_dout dc 0 ac 1

* ---------------------------------------------------------------------------
* Cell k, link, cell k+1 and terminator, all bypassed at code 16
* ---------------------------------------------------------------------------
Xk      k_lin k_dout k_g k_s1 k_s2 0 0 0 0 0 0 hi k_ib vdd 0 apcell
Xk24    k_s1  k_s2  coil lval={l24}
Xk12    k_s2  0     coil lval={l12}
Xlk     k_dout n_lp coil lval={llink}
Vlp     n_lp  n_lin 0
Xn      n_lin n_dout n_g n_s1 n_s2 0 0 0 0 0 0 hi n_ib vdd 0 apcell
Xn24    n_s1  n_s2  coil lval={l24}
Xn12    n_s2  0     coil lval={l12}
Xln     n_dout t_lin coil lval={llink}
Xt      t_lin t_g   t_ib vdd 0 term

* ---------------------------------------------------------------------------
* Tap inputs, deselected (transistor stand-ins, tail off)
* ---------------------------------------------------------------------------
XTk     vdd k_g  k_ts 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.74 pd=9.16 ps=13.74
XTkoff  k_ts 0   0    0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTn     vdd n_g  n_ts 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.74 pd=9.16 ps=13.74
XTnoff  n_ts 0   0    0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTt     vdd t_g  t_ts 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.74 pd=9.16 ps=13.74
XTtoff  t_ts 0   0    0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
op
let gm2  = @m.xn.xm2.msky130_fd_pr__nfet_01v8[gm]
let gmb2 = @m.xn.xm2.msky130_fd_pr__nfet_01v8[gmbs]
let gds2 = @m.xn.xm2.msky130_fd_pr__nfet_01v8[gds]
set gm2 = $&gm2
set gmb2 = $&gmb2
set gds2 = $&gds2

* 3.09 to 4.81 GHz in 10 MHz steps: 3.1, 4.0 and 4.8 GHz at points 1, 91, 171
ac lin 173 3.09e9 4.81e9
let t = $gm2*(v(xn.i) - v(xn.vg2)) + $gmb2*v(xn.i) + $gds2*(v(xn.i) - v(xn.d2))
let tlin = i(vlp)
let losslin = -db(tlin[91])
echo "link_loss_lin_db = $&losslin"
let loss = -db(t[91])
let gd = -ph(t[2,172]/t[0,170])/1.2566370614e8*1e12
let gdmax = vecmax(gd)
let gdmin = vecmin(gd)
let gdmean = mean(gd)
let var = (gdmax - gdmin)/gdmean*100
let gd4 = gd[90]
let loss31 = -db(t[1])
let loss48 = -db(t[171])
echo "link_loss_db = $&loss"
echo "link_loss_db_3p1 = $&loss31"
echo "link_loss_db_4p8 = $&loss48"
echo "link_gd_ps_4p0 = $&gd4"
echo "link_gd_var_pct = $&var"
.endc
.end
