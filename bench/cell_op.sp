* cell_op  all-pass cell operating point at trim codes 0 and 31
* ---------------------------------------------------------------------------
* cell_op.sp  headroom of the signal devices and dout level
* ---------------------------------------------------------------------------
* The cell sits in its chain (link coil, terminator) with its sections in
* circuit through their coils. For each trim end code the smallest
* |Vds| - |Vdsat| over the signal devices and the dout level are printed,
* with the cell's and terminator's supply currents (bias input excluded).

.param llink = 2.4n
.param l24   = 0.356n
.param l12   = 0.172n

* ---------------------------------------------------------------------------
* Supplies, bias and controls
* ---------------------------------------------------------------------------
Vdd     vdd   0     {vdd}
Vddc    vddc  0     {vdd}
Vddt    vddt  0     {vdd}
Ibc     vdd   c_ib  50u
Ibt     vdd   t_ib  50u
Vt0     t0    0     0
Vt1     t1    0     0
Vt2     t2    0     0
Vt3     t3    0     0
Vt4     t4    0     0

* ---------------------------------------------------------------------------
* Cell, link and terminator
* ---------------------------------------------------------------------------
Rsrc    c_lin 0     50
Xc      c_lin c_dout c_g c_s1 c_s2 0 vddc t0 t1 t2 t3 t4 c_ib vddc 0 apcell
Xc24    c_s1  c_s2  coil lval={l24}
Xc12    c_s2  0     coil lval={l12}
Xlc     c_dout t_lin coil lval={llink}
Xt      t_lin t_g   t_ib vddt 0 term

.control
set num_threads=1
let worst = 10
foreach code 0 31
  if $code = 0
    alter vt0 dc = 0
    alter vt1 dc = 0
    alter vt2 dc = 0
    alter vt3 dc = 0
    alter vt4 dc = 0
  else
    let vhigh = v(vdd)
    alter vt0 dc = $&vhigh
    alter vt1 dc = $&vhigh
    alter vt2 dc = $&vhigh
    alter vt3 dc = $&vhigh
    alter vt4 dc = $&vhigh
  end
  op
  let m_m1   = abs(@m.xc.xm1.msky130_fd_pr__nfet_01v8[vds])     - abs(@m.xc.xm1.msky130_fd_pr__nfet_01v8[vdsat])
  let m_mcas = abs(@m.xc.xmcas.msky130_fd_pr__nfet_01v8[vds])   - abs(@m.xc.xmcas.msky130_fd_pr__nfet_01v8[vdsat])
  let m_m2   = abs(@m.xc.xm2.msky130_fd_pr__nfet_01v8[vds])     - abs(@m.xc.xm2.msky130_fd_pr__nfet_01v8[vdsat])
  let m_m2c  = abs(@m.xc.xm2cas.msky130_fd_pr__nfet_01v8[vds])  - abs(@m.xc.xm2cas.msky130_fd_pr__nfet_01v8[vdsat])
  let m_m3   = abs(@m.xc.xm3.msky130_fd_pr__nfet_01v8[vds])     - abs(@m.xc.xm3.msky130_fd_pr__nfet_01v8[vdsat])
  let m_p1   = abs(@m.xc.xpleg1.msky130_fd_pr__pfet_01v8[vds])  - abs(@m.xc.xpleg1.msky130_fd_pr__pfet_01v8[vdsat])
  let m_p2   = abs(@m.xc.xpleg2.msky130_fd_pr__pfet_01v8[vds])  - abs(@m.xc.xpleg2.msky130_fd_pr__pfet_01v8[vdsat])
  let m_term2 = abs(@m.xt.xm2.msky130_fd_pr__nfet_01v8[vds])    - abs(@m.xt.xm2.msky130_fd_pr__nfet_01v8[vdsat])
  let m_term3 = abs(@m.xt.xm3.msky130_fd_pr__nfet_01v8[vds])    - abs(@m.xt.xm3.msky130_fd_pr__nfet_01v8[vdsat])
  let margin = min(min(min(m_m1, m_mcas), min(m_m2, m_m2c)), min(min(m_m3, m_p1), m_p2))
  let doutdc = v(c_dout)
  let icell = -i(vddc)*1000
  let iterm = -i(vddt)*1000
  echo "vds_margin_m1_code{$code} = $&m_m1"
  echo "vds_margin_mcas_code{$code} = $&m_mcas"
  echo "vds_margin_m2_code{$code} = $&m_m2"
  echo "vds_margin_m2cas_code{$code} = $&m_m2c"
  echo "vds_margin_m3_code{$code} = $&m_m3"
  echo "vds_margin_pleg1_code{$code} = $&m_p1"
  echo "vds_margin_pleg2_code{$code} = $&m_p2"
  echo "vds_margin_min_code{$code} = $&margin"
  echo "dout_dc_code{$code} = $&doutdc"
  echo "cell_current_ma_code{$code} = $&icell"
  let worst = min(worst, margin)
  set worst = $&worst
  let worst = $worst
end
echo "vds_margin_min = $&worst"
echo "term_current_ma = $&iterm"
echo "term_vds_margin_m2 = $&m_term2"
echo "term_vds_margin_m3 = $&m_term3"
.endc
.end
