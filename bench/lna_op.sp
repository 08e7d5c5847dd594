* lna_op: LNA operating point at every gain code
* ---------------------------------------------------------------------------
* lna_op.sp  LNA headroom and output level at every gain code
* ---------------------------------------------------------------------------

* ---- coils and codes --------------------------------------------------------
.param lin_l  = 10n
.param lpk_l  = 12n
.param link_l = 3n
.param code   = 0
.param bit0   = {floor(code/1) - 2*floor(code/2)}
.param bit1   = {floor(code/2) - 2*floor(code/4)}
.param bit2   = {floor(code/4) - 2*floor(code/8)}
.param bit3   = {floor(code/8) - 2*floor(code/16)}

* ---- supplies and bias ---------------------------------------------------------
Vdd      vdd  0    {vdd}
Vnext    vddn 0    {vdd}
Iib      vddn ib   50u
Vg0      g0   0    {vdd*bit0}
Vg1      g1   0    {vdd*bit1}
Vg2      g2   0    {vdd*bit2}
Vg3      g3   0    {vdd*bit3}

* ---- 50 ohm port and LNA ----------------------------------------------------------
Rs       rfin 0    50
Xlin     rfin 0    coil lval={lin_l}
Xlpk     lpk  vdd  coil lval={lpk_l}
Xdut     rfin out  lpk  g0 g1 g2 g3 ib level level vdd 0 lna

* ---- link, cell 1 and the terminator ------------------------------------------------
* Cell 1 in its 0 ps state at the nominal trim word; the terminator loads
* its output as cell 2 would.
Xlink    out  lin  coil lval={link_l}
Xcell    lin  dout gt1  s1 s2 0 0 0 0 0 0 vddn ib1 ib1_sv ib1_sv vddn 0 apcell
Xl24     s1   s2   coil lval=0.45n
Xl12     s2   0    coil lval=0.22n
Iib1     vddn ib1  50u
Xlink2   dout l2   coil lval={link_l}
Xterm    l2   gt2  sumn vddn ib2  vddn 0 term
XRsumn   vddn sumn 0    sky130_fd_pr__res_high_po_5p73 l=1.5
Iib2     vddn ib2  50u

.control
set num_threads=1

* smallest Vds - Vdsat of the signal path at every code; the steered
* cascodes are read through their always-passing units and the largest
* switched group
set margin = 10
set outlo = 10
set outhi = -10
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $c
  reset
  op
  let nm = vector(11)
  let nm[0] = @m.xdut.xmin.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmin.msky130_fd_pr__nfet_01v8[vdsat]
  let nm[1] = @m.xdut.xmc1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmc1.msky130_fd_pr__nfet_01v8[vdsat]
  let nm[2] = @m.xdut.xmo1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmo1.msky130_fd_pr__nfet_01v8[vdsat]
  let nm[3] = @m.xdut.xmc2a.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmc2a.msky130_fd_pr__nfet_01v8[vdsat]
  let nm[4] = @m.xdut.xmc2c.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmc2c.msky130_fd_pr__nfet_01v8[vdsat]
  let nm[5] = @m.xdut.xmo2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmo2.msky130_fd_pr__nfet_01v8[vdsat]
  let nm[6] = @m.xdut.xmca.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmca.msky130_fd_pr__nfet_01v8[vdsat]
  let nm[7] = @m.xdut.xmcp2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmcp2.msky130_fd_pr__nfet_01v8[vdsat]
  let nm[8] = @m.xdut.xmcd2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmcd2.msky130_fd_pr__nfet_01v8[vdsat]
  let nm[9] = abs(@m.xdut.xmpl.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpl.msky130_fd_pr__pfet_01v8[vdsat])
  let nm[10] = $margin
  let low = vecmin(nm)
  set margin = "$&low"
  let lo = min(v(out), $outlo)
  let hi = max(v(out), $outhi)
  set outlo = "$&lo"
  set outhi = "$&hi"
  let idd = -i(vdd)*1e3
  set idd_c$c = "$&idd"
end
let ibroom = v(vdd) - v(ib)
echo "vds_margin_min = $margin"
echo "ib_headroom_v = $&ibroom"
echo "out_dc_min = $outlo"
echo "out_dc_max = $outhi"
echo "idd_code0_ma = $idd_c0"
echo "idd_code15_ma = $idd_c15"

* supply current from transients at codes 8 and 15, which no failed .op can
* fake
foreach c 8 15
  alterparam code = $c
  reset
  tran 2n 1u
  let iddt = -i(vdd)[length(time) - 1]*1e3
  set iddt_c$c = "$&iddt"
end
echo "idd_code8_ma = $iddt_c8"
echo "idd_code15_tran_ma = $iddt_c15"
.endc
.end
