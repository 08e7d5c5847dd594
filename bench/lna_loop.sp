* lna_loop: loop gain of the LNA output's level loop at every gain code
* ---------------------------------------------------------------------------
* lna_loop.sp  LNA level loop gain, broken between Rf and Mpl
* ---------------------------------------------------------------------------
* The loop runs from Mpl's gate (pin level_in) through out and Rf to Rf's
* far end (pin level) and is broken between the two by double injection
* (Middlebrook), so both sides keep their loading. out carries the link
* coil, cell 1 at the nominal word and the terminator, all fed by the bias
* block. Each code's T goes to codeN.txt in the run folder ($SIGNOFF_DIR),
* where the post script reads its margins.

* ---- coils and codes --------------------------------------------------------
.param lin_l  = 10n
.param lpk_l  = 12n
.param link_l = 3.22n
.param l24    = 0.286n
.param l12    = 0.132n
.param code   = 0
.param bit0   = {floor(code/1) - 2*floor(code/2)}
.param bit1   = {floor(code/2) - 2*floor(code/4)}
.param bit2   = {floor(code/4) - 2*floor(code/8)}
.param bit3   = {floor(code/8) - 2*floor(code/16)}

* ---- supplies, codes and bias -----------------------------------------------
Vdd      vdd  0    {vdd}
Vg0      g0   0    {vdd*bit0}
Vg1      g1   0    {vdd*bit1}
Vg2      g2   0    {vdd*bit2}
Vg3      g3   0    {vdd*bit3}
Rref     rref 0    4.42k
Xbias    rref ib_lna ib_c1 nc_c2 nc_c3 nc_c4 nc_c5 nc_c6 ib_term nc_t0 nc_t1 nc_t2 nc_t3
+        nc_t4 nc_t5 nc_sum core core vdd 0 bias

* ---- 50 ohm port and LNA ----------------------------------------------------
Rs       rfin 0    50
Xlin     rfin 0    coil lval={lin_l}
Xlpk     lpk  vdd  coil lval={lpk_l}
Xdut     rfin out  lpk  g0 g1 g2 g3 ib_lna level level_in vdd 0 lna

* ---- link, cell 1 and the terminator ----------------------------------------
Xlink    out  lin  coil lval={link_l}
Xcell    lin  dout gt1  s1 s2 0 0 0 0 0 0 vdd ib_c1 sv sv vdd 0 apcell
Xl24     s1   s2   coil lval={l24}
Xl12     s2   0    coil lval={l12}
Xlink2   dout l2   coil lval={link_l}
Xterm    l2   gt2  sumt vdd ib_term vdd 0 term
XRsumt   vdd  sumt 0    sky130_fd_pr__res_high_po_5p73 l=1.5

* ---- loop break -------------------------------------------------------------
Vprobe   level level_in dc 0 ac 0
Iinj     0     level    dc 0 ac 0

.control
set num_threads=1
set wr_singlescale

* A file is written only for a code whose operating point is the working
* one (out inside its window, Mpl switched on), so a lost operating point
* leaves a file missing and the post fails.
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $c
  reset
  op
  let outdc = v(out)
  let vsg = v(vdd) - v(level_in)
  echo "code $c: out $&outdc V, Mpl's Vsg $&vsg V"
  let working = (outdc gt 0.5) and (outdc lt v(vdd) - 0.3) and (vsg gt 0.4)
  set working = $&working

  alter @vprobe[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 40 1k 20g
  set vplot = $curplot
  let tv = -v(level)/v(level_in)

  alter @vprobe[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 1k 20g
  let iprobe = vprobe#branch
  let ti = -(iprobe - 1)/iprobe
  let tvv = {$vplot}.tv
  let loop = (tvv*ti - 1)/(tvv + ti + 2)

  if $working eq 1
    wrdata code{$c}.txt loop
  else
    echo "code $c: operating point outside its window, no loop gain written"
  end
end
.endc
.end
