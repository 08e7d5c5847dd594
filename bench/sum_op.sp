* sum_op  summing node and follower with tap 6 and with tap 0 selected
* ---------------------------------------------------------------------------
* sum_op.sp  summing node, follower and sink headroom, summing pole
* ---------------------------------------------------------------------------
* The terminator (with tap 6), taps 0 to 5 and the summing load with its
* follower, all fed from the bias block on its reference resistor, into the
* off-chip DC block and 50 ohm load. The operating point is taken with tap 6
* selected and again with tap 0 selected; the smallest Vds - Vdsat of tap 6's
* transconductor and cascode (when selected), the follower and its sink is
* printed for each. Tap 0 is drawn, so its own devices are judged by its
* extracted bench in the core's sign-off. The
* summing pole is read from an AC current into sum with tap 6 selected.

* ---------------------------------------------------------------------------
* Supplies, bias and selects
* ---------------------------------------------------------------------------
Vdd      vdd    0      {vdd}
Vddbuf   vddbuf 0      {vdd}
Rref     rref   0      4.42k
Xbias    rref   nc_lna nc_c1 nc_c2 nc_c3 nc_c4 nc_c5 nc_c6 ib_term ib_t0 ib_t1 ib_t2 ib_t3
+        ib_t4  ib_t5  ib_sum core core vdd 0 bias
Vsel6    sel6   0      {vdd}
Vsel0    sel0   0      0

* ---------------------------------------------------------------------------
* Terminator, taps and output
* ---------------------------------------------------------------------------
* The gate nodes are AC-coupled inside each block; the 83 ohm sources stand
* for node i of the chain.
Rlin     lin    0      83
Xterm    lin    g6     sum sel6 ib_term vdd 0 term
Rg0      g0     0      83
Rg1      g1     0      83
Rg2      g2     0      83
Rg3      g3     0      83
Rg4      g4     0      83
Rg5      g5     0      83
Xtap0    g0     sum    sel0 ib_t0 vdd 0 tap
Xtap1    g1     sum    0    ib_t1 vdd 0 tap
Xtap2    g2     sum    0    ib_t2 vdd 0 tap
Xtap3    g3     sum    0    ib_t3 vdd 0 tap
Xtap4    g4     sum    0    ib_t4 vdd 0 tap
Xtap5    g5     sum    0    ib_t5 vdd 0 tap
Cwsum    sum    0      20f                                                        $ wire load, bus along seven taps
Xsum     sum    rfout  ib_sum vdd vddbuf 0 sumbuf
Iinj     0      sum    dc 0 ac 1
Cblock   rfout  load   100p
Rload    load   0      50

.control
set num_threads=1
set worst = 10
op
let vhigh = v(vdd)
set vh = $&vhigh
foreach selected 6 0
  if $selected = 0
    alter vsel6 dc = 0
    alter vsel0 dc = $vh
  end
  op
  * first finger group of tap 6 and its cascode (layout/annotate.tcl)
  let m_c6  = abs(@m.xterm.xmc6_1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xterm.xmc6_1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let m_t6  = abs(@m.xterm.xmt6_1.msky130_fd_pr__nfet_01v8[vds])     - abs(@m.xterm.xmt6_1.msky130_fd_pr__nfet_01v8[vdsat])
  let m_mf  = abs(@m.xsum.xmf.msky130_fd_pr__nfet_01v8[vds])       - abs(@m.xsum.xmf.msky130_fd_pr__nfet_01v8[vdsat])
  let m_msk = abs(@m.xsum.xmsk.msky130_fd_pr__nfet_01v8[vds])      - abs(@m.xsum.xmsk.msky130_fd_pr__nfet_01v8[vdsat])
  if $selected = 6
    let margin = min(min(m_c6, m_t6), min(m_mf, m_msk))
  else
    let margin = min(m_mf, m_msk)
  end
  let sumdc = v(sum)
  let outdc = v(rfout)
  echo "sum_dc_tap{$selected} = $&sumdc"
  echo "rfout_dc_tap{$selected} = $&outdc"
  echo "follower_margin_tap{$selected} = $&m_mf"
  echo "sink_margin_tap{$selected} = $&m_msk"
  echo "vds_margin_tap{$selected} = $&margin"
  let worst = min($worst, margin)
  set worst = $&worst
end
echo "vds_margin_min = $worst"

* summing pole with tap 6 selected: the first point 3 dB below 100 MHz
alter vsel0 dc = 0
alter vsel6 dc = $vh
ac dec 40 1e8 4e10
let zdb = db(v(sum))
let zcut = zdb[0] - 3.0103
let k = 1
let npts = length(zdb)
dowhile (zdb[k] > zcut) & (k < npts - 1)
  let k = k + 1
end
let lf0 = log10(real(frequency[k - 1]))
let lf1 = log10(real(frequency[k]))
let fpg = 10^(lf0 + (lf1 - lf0)*(zdb[k - 1] - zcut)/(zdb[k - 1] - zdb[k]))/1e9
if k = npts - 1
  let fpg = 0
end
echo "sum_pole_ghz = $&fpg"
.endc
.end
