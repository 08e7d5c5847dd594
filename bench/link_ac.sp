* link_ac  link from one cell's dout to the next cell's input node
* ---------------------------------------------------------------------------
* link_ac.sp  link loss and group delay flatness, cell k to cell k+1
* ---------------------------------------------------------------------------
* An AC current stimulus at cell k's dout stands for its drain current. The
* link is cell k's own dout loading (legs, cascode drains, servo sense), the
* coil, and cell k+1's Cc and input node, a pi section ended in M2's
* source. The output is the current that M2 conveys, from its small-signal
* parameters at the operating point and the AC node voltages; the current
* into lin (0 V probe) is printed too. Group delay is the phase step over
* +/-10 MHz. Ideal 50 uA bias; real taps, on for the terminator.

.param llink = 3.22n
.param l24   = 0.286n
.param l12   = 0.132n

* ---------------------------------------------------------------------------
* Supply, bias and stimulus
* ---------------------------------------------------------------------------
Vdd     vdd   0     {vdd}
Vhi     hi    0     {vdd}
Ibk     vdd   k_ib  50u
Ibn     vdd   n_ib  50u
Ibt     vdd   t_ib  50u
Itk     vdd   k_tib 50u
Itn     vdd   n_tib 50u
Rterm   k_lin 0     50
Iinj    0     k_dout dc 0 ac 1

* ---------------------------------------------------------------------------
* Cell k, link, cell k+1 and terminator, all bypassed at code 16
* ---------------------------------------------------------------------------
Xk      k_lin k_dout k_g k_s1 k_s2 0 0 0 0 0 0 hi k_ib k_sv k_sv vdd 0 apcell
Xk24    k_s1  k_s2  coil lval={l24}
Xk12    k_s2  0     coil lval={l12}
Xlk     k_dout n_lp coil lval={llink}
Vlp     n_lp  n_lin 0
Xn      n_lin n_dout n_g n_s1 n_s2 0 0 0 0 0 0 hi n_ib n_sv n_sv vdd 0 apcell
Xn24    n_s1  n_s2  coil lval={l24}
Xn12    n_s2  0     coil lval={l12}
Xln     n_dout t_lin coil lval={llink}
Xt      t_lin t_g   sumx  hi    t_ib vdd 0 term

* ---------------------------------------------------------------------------
* Taps and the summing load
* ---------------------------------------------------------------------------
XTk     k_g   sumx  0     k_tib vdd 0 tap
XTn     n_g   sumx  0     n_tib vdd 0 tap
XRsum   vdd   sumx  0     sky130_fd_pr__res_high_po_5p73 l=1.5

.control
set num_threads=1
op
* XM2_1 is one group of M2's 21 fingers, m of them (layout/annotate.tcl)
let gm2  = 21*@m.xn.xm2_1.msky130_fd_pr__nfet_01v8[gm]/@m.xn.xm2_1.msky130_fd_pr__nfet_01v8[m]
let gmb2 = 21*@m.xn.xm2_1.msky130_fd_pr__nfet_01v8[gmbs]/@m.xn.xm2_1.msky130_fd_pr__nfet_01v8[m]
let gds2 = 21*@m.xn.xm2_1.msky130_fd_pr__nfet_01v8[gds]/@m.xn.xm2_1.msky130_fd_pr__nfet_01v8[m]
set gm2 = $&gm2
set gmb2 = $&gmb2
set gds2 = $&gds2

* 3.09 to 4.81 GHz in 10 MHz steps: 3.1, 4.0 and 4.8 GHz at points 1, 91, 171
ac lin 173 3.09e9 4.81e9
let t = $gm2*(v(xn.i) - v(xn.vg2)) + $gds2*(v(xn.i) - v(xn.d2))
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
