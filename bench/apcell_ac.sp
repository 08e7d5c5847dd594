* apcell_ac  one all-pass cell inside a short chain, states and trim codes
* ---------------------------------------------------------------------------
* apcell_ac.sp  one cell in a chain, per-state gain and delay
* ---------------------------------------------------------------------------
* A 50 ohm source drives a bypassed cell, whose link feeds the cell under
* test; a bypassed cell and the terminator load it. The cell's transfer is
* the current out of its dout over the current into its lin, read by two
* 0 V probes: one stage, cell plus the link it drives. Group delay is the
* phase step over +/-10 MHz. Every ib pin takes an ideal 50 uA, so the
* cell is seen at its nominal bias at every corner; cell_op runs the bias
* block itself. The taps are the real ones: off on the cells, on on the
* terminator (delay mode). M2's body is on its source. The effective ratio is k gm1 / gm2
* with the degeneration, from the devices' small-signal currents at 4 GHz,
* at codes 0, 16 and 31.

.param llink = 3.22n
.param l24   = 0.286n
.param l12   = 0.132n

* ---------------------------------------------------------------------------
* Supply, stimulus and bias
* ---------------------------------------------------------------------------
Vdd     vdd   0     {vdd}
Vsrc    src   0     dc 0 ac 1
Rsrc    src   a_lin 50
Iba     vdd   a_ib  50u
Ibd     vdd   d_ib  50u
Ibb     vdd   b_ib  50u
Ibt     vdd   t_ib  50u
Ita     vdd   a_tib 50u
Itd     vdd   d_tib 50u
Itb     vdd   b_tib 50u

* ---------------------------------------------------------------------------
* Controls: neighbours bypassed at code 16, cell under test set below
* ---------------------------------------------------------------------------
Vhi     hi    0     {vdd}
Vd12    d_d12 0     0
Vd24    d_d24 0     0
Vt0     d_t0  0     0
Vt1     d_t1  0     0
Vt2     d_t2  0     0
Vt3     d_t3  0     0
Vt4     d_t4  0     {vdd}

* ---------------------------------------------------------------------------
* Chain
* ---------------------------------------------------------------------------
Xa      a_lin a_dout a_g a_s1 a_s2 0 0 0 0 0 0 hi a_ib a_sv a_sv vdd 0 apcell
Xa24    a_s1  a_s2  coil lval={l24}
Xa12    a_s2  0     coil lval={l12}
Xla     a_dout d_lp coil lval={llink}
Vin     d_lp  d_lin 0
Xd      d_lin d_dout d_g d_s1 d_s2 d_d12 d_d24 d_t0 d_t1 d_t2 d_t3 d_t4 d_ib d_sv d_sv vdd 0 apcell
Xd24    d_s1  d_s2  coil lval={l24}
Xd12    d_s2  0     coil lval={l12}
Vout    d_dout d_lo 0
Xld     d_lo  b_lin coil lval={llink}
Xb      b_lin b_dout b_g b_s1 b_s2 0 0 0 0 0 0 hi b_ib b_sv b_sv vdd 0 apcell
Xb24    b_s1  b_s2  coil lval={l24}
Xb12    b_s2  0     coil lval={l12}
Xlb     b_dout t_lin coil lval={llink}
Xt      t_lin t_g   sumx  hi    t_ib vdd 0 term

* ---------------------------------------------------------------------------
* Taps and the summing load
* ---------------------------------------------------------------------------
XTa     a_g   sumx  0     a_tib vdd 0 tap
XTd     d_g   sumx  0     d_tib vdd 0 tap
XTb     b_g   sumx  0     b_tib vdd 0 tap
XRsum   vdd   sumx  0     sky130_fd_pr__res_high_po_5p73 l=1.5

.control
set num_threads=1
op
let vhi = v(hi)
set vh = $&vhi
* The cell is simulated finger by finger (layout/annotate.tcl): XM1_1 is
* one group of M1's 52 fingers and XM2_1 of M2's 21, instanced with m equal
* to the group's size. Every finger of a device sits at one bias, so a
* finger's conductance times the count is the device's.
let gm1  = 52*@m.xd.xm1_1.msky130_fd_pr__nfet_01v8[gm]/@m.xd.xm1_1.msky130_fd_pr__nfet_01v8[m]
let gmb1 = 52*@m.xd.xm1_1.msky130_fd_pr__nfet_01v8[gmbs]/@m.xd.xm1_1.msky130_fd_pr__nfet_01v8[m]
let gds1 = 52*@m.xd.xm1_1.msky130_fd_pr__nfet_01v8[gds]/@m.xd.xm1_1.msky130_fd_pr__nfet_01v8[m]
let gm2  = 21*@m.xd.xm2_1.msky130_fd_pr__nfet_01v8[gm]/@m.xd.xm2_1.msky130_fd_pr__nfet_01v8[m]
let gmb2 = 21*@m.xd.xm2_1.msky130_fd_pr__nfet_01v8[gmbs]/@m.xd.xm2_1.msky130_fd_pr__nfet_01v8[m]
let gds2 = 21*@m.xd.xm2_1.msky130_fd_pr__nfet_01v8[gds]/@m.xd.xm2_1.msky130_fd_pr__nfet_01v8[m]
let ratio_dev = gm1/gm2
let gm1ms = gm1*1000
let gm2ms = gm2*1000
let gmb2ms = gmb2*1000
echo "gm1_ms = $&gm1ms"
echo "gm2_ms = $&gm2ms"
echo "gmb2_ms = $&gmb2ms"
echo "ratio_device = $&ratio_dev"

* node i tally of the devices: M1's gate through Cg (k Cgg), M2's source,
* M3's drain; the wiring comes from the extraction
let cgg1 = 52*@m.xd.xm1_1.msky130_fd_pr__nfet_01v8[cgg]/@m.xd.xm1_1.msky130_fd_pr__nfet_01v8[m]
let cm2  = -21*(@m.xd.xm2_1.msky130_fd_pr__nfet_01v8[csg] + @m.xd.xm2_1.msky130_fd_pr__nfet_01v8[csd])/@m.xd.xm2_1.msky130_fd_pr__nfet_01v8[m]*1e15
let cm3  = 8*(@m.xd.xm3_1.msky130_fd_pr__nfet_01v8[cdd] + @m.xd.xm3_1.msky130_fd_pr__nfet_01v8[capbd])/@m.xd.xm3_1.msky130_fd_pr__nfet_01v8[m]*1e15
echo "node_m2_ff = $&cm2"
echo "node_m3_ff = $&cm3"
set cgg1 = $&cgg1
set gm1 = $&gm1
set gmb1 = $&gmb1
set gds1 = $&gds1
set gm2 = $&gm2
set gmb2 = $&gmb2
set gds2 = $&gds2

* Frequency grid: 3.09 to 4.81 GHz in 10 MHz steps, so 3.1, 4.0 and 4.8 GHz
* sit at points 1, 91 and 171 with a neighbour on either side.

* ---------------------------------------------------------------------------
* States at code 16
* ---------------------------------------------------------------------------
foreach state 0 12 24
  if $state = 12
    alter vd12 dc = $vh
    alter vd24 dc = 0
  else
    alter vd12 dc = 0
    if $state = 24
      alter vd24 dc = $vh
    else
      alter vd24 dc = 0
    end
  end
  ac lin 173 3.09e9 4.81e9
  let h = i(vout)/i(vin)
  let m1 = db(h[1])
  let m91 = db(h[91])
  let m171 = db(h[171])
  let g1 = -ph(h[2]/h[0])/1.2566370614e8*1e12
  let g91 = -ph(h[92]/h[90])/1.2566370614e8*1e12
  let g171 = -ph(h[172]/h[170])/1.2566370614e8*1e12
  echo "state{$state}_h_db_3p1 = $&m1"
  echo "state{$state}_h_db_4p0 = $&m91"
  echo "state{$state}_h_db_4p8 = $&m171"
  echo "state{$state}_gd_ps_3p1 = $&g1"
  echo "state{$state}_gd_ps_4p0 = $&g91"
  echo "state{$state}_gd_ps_4p8 = $&g171"
  set gd{$state} = "$&g91"
  set hm{$state} = "$&m91"
  if $state = 0
    let id1 = $gm1*(v(d_g) - v(d_s1)) - $gmb1*v(d_s1) + $gds1*(v(xd.cd) - v(d_s1))
    let id2 = $gm2*(v(xd.i) - v(xd.vg2)) + $gds2*(v(xd.i) - v(xd.d2))
    let ratio_eff = mag(id1[91]/id2[91])
    echo "ratio_effective = $&ratio_eff"
    let gr1 = v(d_g)[1]/v(xd.i)[1]
    let gr171 = v(d_g)[171]/v(xd.i)[171]
    let grm1 = mag(gr1)
    let grm171 = mag(gr171)
    let grp1 = ph(gr1)*57.29577951
    let grp171 = ph(gr171)*57.29577951
    echo "vg_vi_mag_3p1 = $&grm1"
    echo "vg_vi_mag_4p8 = $&grm171"
    echo "vg_vi_deg_3p1 = $&grp1"
    echo "vg_vi_deg_4p8 = $&grp171"
    let cm1 = mag(gr171)*$cgg1*1e15
    echo "node_m1_ff = $&cm1"
  end
end
let step12 = $gd12 - $gd0
let step24 = $gd24 - $gd0
echo "step12_ps = $&step12"
echo "step24_ps = $&step24"
let spread = max(max($hm0, $hm12), $hm24) - min(min($hm0, $hm12), $hm24)
echo "state_spread_db = $&spread"

* ---------------------------------------------------------------------------
* State ratio r = |H24 / H0|, its tilt and the gm ratio at codes 0, 16, 31
* ---------------------------------------------------------------------------
alter vd12 dc = 0
foreach code 0 16 31
  if $code = 0
    alter vt0 dc = 0
    alter vt1 dc = 0
    alter vt2 dc = 0
    alter vt3 dc = 0
    alter vt4 dc = 0
  end
  if $code = 16
    alter vt4 dc = $vh
  end
  if $code = 31
    alter vt0 dc = $vh
    alter vt1 dc = $vh
    alter vt2 dc = $vh
    alter vt3 dc = $vh
    alter vt4 dc = $vh
  end
  alter vd24 dc = 0
  op
  let gm1c  = 52*@m.xd.xm1_1.msky130_fd_pr__nfet_01v8[gm]/@m.xd.xm1_1.msky130_fd_pr__nfet_01v8[m]
  let gmb1c = 52*@m.xd.xm1_1.msky130_fd_pr__nfet_01v8[gmbs]/@m.xd.xm1_1.msky130_fd_pr__nfet_01v8[m]
  let gds1c = 52*@m.xd.xm1_1.msky130_fd_pr__nfet_01v8[gds]/@m.xd.xm1_1.msky130_fd_pr__nfet_01v8[m]
  let gm2c  = 21*@m.xd.xm2_1.msky130_fd_pr__nfet_01v8[gm]/@m.xd.xm2_1.msky130_fd_pr__nfet_01v8[m]
  let gmb2c = 21*@m.xd.xm2_1.msky130_fd_pr__nfet_01v8[gmbs]/@m.xd.xm2_1.msky130_fd_pr__nfet_01v8[m]
  let gds2c = 21*@m.xd.xm2_1.msky130_fd_pr__nfet_01v8[gds]/@m.xd.xm2_1.msky130_fd_pr__nfet_01v8[m]
  set gm1c = $&gm1c
  set gmb1c = $&gmb1c
  set gds1c = $&gds1c
  set gm2c = $&gm2c
  set gmb2c = $&gmb2c
  set gds2c = $&gds2c
  ac lin 173 3.09e9 4.81e9
  let h0 = i(vout)/i(vin)
  let h0lo = mag(h0[1])
  let h0hi = mag(h0[171])
  set h0lo = "$&h0lo"
  set h0hi = "$&h0hi"
  let id1c = $gm1c*(v(d_g) - v(d_s1)) - $gmb1c*v(d_s1) + $gds1c*(v(xd.cd) - v(d_s1))
  let id2c = $gm2c*(v(xd.i) - v(xd.vg2)) + $gds2c*(v(xd.i) - v(xd.d2))
  let rc = mag(id1c[91]/id2c[91])
  set rc{$code} = "$&rc"
  echo "ratio_effective_code{$code} = $&rc"
  alter vd24 dc = $vh
  ac lin 173 3.09e9 4.81e9
  let h24 = i(vout)/i(vin)
  let rlo = db(mag(h24[1])/$h0lo)
  let rhi = db(mag(h24[171])/$h0hi)
  let tilt = rhi - rlo
  echo "r_db_3p1_code{$code} = $&rlo"
  echo "r_db_4p8_code{$code} = $&rhi"
  echo "tilt_db_code{$code} = $&tilt"
  if $code = 16
    echo "t0_db = $&tilt"
    let rabs = max(abs(rlo), abs(rhi))
    echo "r_abs_max_db = $&rabs"
  end
end
let up = ($rc0/$rc16 - 1)*100
let down = (1 - $rc31/$rc16)*100
echo "ratio_up_pct_code0 = $&up"
echo "ratio_down_pct_code31 = $&down"
.endc
.end
