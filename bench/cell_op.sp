* cell_op  all-pass cell operating point at trim codes 0 and 31
* ---------------------------------------------------------------------------
* cell_op.sp  headroom of the signal devices, dout level and current
* ---------------------------------------------------------------------------
* The cell sits in its chain (link coil, terminator) with its 24 ps section
* in circuit through its coils, and the bias block on its reference
* resistor feeds both ib pins, so every current follows the corner as in
* the channel. For each trim end code the smallest |Vds| - |Vdsat| over the
* signal devices, the dout level and its error against the servo reference,
* the share of the Pleg1 diode feed the servo takes back (0 to 1) and the
* cell's supply current are printed; then the terminator's current and
* margins, and a step test of the servo. Currents come from the end of a
* 200 ns transient started at the operating point, so a lost operating
* point cannot pass as a current.

.param llink = 3.22n
.param l24   = 0.286n
.param l12   = 0.132n

* ---------------------------------------------------------------------------
* Supplies, bias and controls
* ---------------------------------------------------------------------------
Vdd     vdd   0     {vdd}
Vddc    vddc  0     {vdd}
Vddt    vddt  0     {vdd}
Rref    rref  0     4.42k
Xbias   rref  nc_lna c_ib nc_c2 nc_c3 nc_c4 nc_c5 nc_c6 t_ib nc_t0 nc_t1 nc_t2 nc_t3
+       nc_t4 nc_t5 nc_sum core core vdd 0 bias
Vt0     t0    0     0
Vt1     t1    0     0
Vt2     t2    0     0
Vt3     t3    0     0
Vt4     t4    0     0

* ---------------------------------------------------------------------------
* Cell, link and terminator
* ---------------------------------------------------------------------------
Rsrc    c_lin 0     50
Xc      c_lin c_dout c_g c_s1 c_s2 0 vddc t0 t1 t2 t3 t4 c_ib c_sv c_sv vddc 0 apcell
Xc24    c_s1  c_s2  coil lval={l24}
Xc12    c_s2  0     coil lval={l12}
Xlc     c_dout t_lin coil lval={llink}
Xt      t_lin t_g   sumt  vddt  t_ib vddt 0 term
XRsumt  vddt  sumt  0     sky130_fd_pr__res_high_po_5p73 l=1.5
Istep   c_dout 0    dc 0 pulse(0 20u 2u 1n 1n 1 2)

.control
set num_threads=1
set worst = 10
set imax = 0
op
let vhigh = v(vdd)
set vh = $&vhigh
foreach code 0 31
  if $code = 0
    alter vt0 dc = 0
    alter vt1 dc = 0
    alter vt2 dc = 0
    alter vt3 dc = 0
    alter vt4 dc = 0
  else
    alter vt0 dc = $vh
    alter vt1 dc = $vh
    alter vt2 dc = $vh
    alter vt3 dc = $vh
    alter vt4 dc = $vh
  end
  op
  * first finger group of each device (layout/annotate.tcl); each shares its nets
  let m_m1   = abs(@m.xc.xm1_1.msky130_fd_pr__nfet_01v8[vds])     - abs(@m.xc.xm1_1.msky130_fd_pr__nfet_01v8[vdsat])
  let m_mcas = abs(@m.xc.xmcas_1.msky130_fd_pr__nfet_01v8_lvt[vds])   - abs(@m.xc.xmcas_1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let m_m2   = abs(@m.xc.xm2_1.msky130_fd_pr__nfet_01v8[vds])     - abs(@m.xc.xm2_1.msky130_fd_pr__nfet_01v8[vdsat])
  let m_m2c  = abs(@m.xc.xm2cas_1.msky130_fd_pr__nfet_01v8_lvt[vds])  - abs(@m.xc.xm2cas_1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let m_m3   = abs(@m.xc.xm3_1.msky130_fd_pr__nfet_01v8[vds])     - abs(@m.xc.xm3_1.msky130_fd_pr__nfet_01v8[vdsat])
  let m_p1   = abs(@m.xc.xpleg1_1.msky130_fd_pr__pfet_01v8[vds])  - abs(@m.xc.xpleg1_1.msky130_fd_pr__pfet_01v8[vdsat])
  let m_p2   = abs(@m.xc.xpleg2_1.msky130_fd_pr__pfet_01v8[vds])  - abs(@m.xc.xpleg2_1.msky130_fd_pr__pfet_01v8[vdsat])
  let margin = min(min(min(m_m1, m_mcas), min(m_m2, m_m2c)), min(min(m_m3, m_p1), m_p2))
  let doutdc = v(c_dout)
  let derr = v(c_dout) - v(xc.ref)
  let iadj = abs(@m.xc.xpservo_1.msky130_fd_pr__pfet_01v8[id])
  let ifeed = 14*abs(@m.xc.xmfeed1_1.msky130_fd_pr__nfet_01v8[id])/@m.xc.xmfeed1_1.msky130_fd_pr__nfet_01v8[m]
  let share = iadj/ifeed
  echo "vds_margin_m1_code{$code} = $&m_m1"
  echo "vds_margin_mcas_code{$code} = $&m_mcas"
  echo "vds_margin_m2_code{$code} = $&m_m2"
  echo "vds_margin_m2cas_code{$code} = $&m_m2c"
  echo "vds_margin_m3_code{$code} = $&m_m3"
  echo "vds_margin_pleg1_code{$code} = $&m_p1"
  echo "vds_margin_pleg2_code{$code} = $&m_p2"
  echo "vds_margin_min_code{$code} = $&margin"
  echo "dout_dc_code{$code} = $&doutdc"
  echo "dout_servo_error_v_code{$code} = $&derr"
  echo "servo_share_code{$code} = $&share"
  let worst = min($worst, margin)
  set worst = $&worst
  let tm2 = abs(@m.xt.xm2_1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xt.xm2_1.msky130_fd_pr__nfet_01v8[vdsat])
  let tm3 = abs(@m.xt.xm3_1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xt.xm3_1.msky130_fd_pr__nfet_01v8[vdsat])
  set tm2 = $&tm2
  set tm3 = $&tm3
  tran 1n 200n
  linearize i(vddc) i(vddt) v(c_dout)
  let icell = -mean(i(vddc)[150,200])*1000
  let iterm = -mean(i(vddt)[150,200])*1000
  let doutend = v(c_dout)[200]
  echo "dout_after_tran_code{$code} = $&doutend"
  echo "cell_current_ma_code{$code} = $&icell"
  let imax = max($imax, icell)
  set imax = $&imax
  set iterm = $&iterm
end
echo "vds_margin_min = $worst"
echo "cell_current_max_ma = $imax"
echo "term_current_ma = $iterm"
echo "term_vds_margin_m2 = $tm2"
echo "term_vds_margin_m3 = $tm3"

* Servo step: 20 uA pulled from dout at 2 us (code 31 still set). The
* loop's integrator returns dout to its reference; the overshoot past the
* reference on the way back is read as a share of the first excursion.
tran 5n 12u
linearize v(c_dout)
let dv = v(c_dout) - v(c_dout)[380]
let dip = vecmin(dv[400,2400])
let back = vecmax(dv[400,2400])
let over = back/abs(dip)*100
let dipmv = abs(dip)*1000
echo "servo_step_dip_mv = $&dipmv"
echo "servo_step_overshoot_pct = $&over"
.endc
.end
