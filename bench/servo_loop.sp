* servo_loop: loop gain of an all-pass cell's drain-node servo
* ---------------------------------------------------------------------------
* servo_loop.sp  cell dout servo loop gain at ratio words 0, 16, 31
* ---------------------------------------------------------------------------
* The loop runs from Pservo's gate (pin servo_in) through the Pleg1 mirror,
* dout and the integrating pair to the integrator output (pin servo) and is
* broken between the two by double injection (Middlebrook), so both sides
* keep their loading. The cell sits in its chain as in cell_op, with its
* 24 ps section in circuit. Each word's T goes to wordN.txt in the run
* folder ($SIGNOFF_DIR), where the post script reads its margins.

.param llink = 3.22n
.param l24   = 0.286n
.param l12   = 0.132n
.param word  = 16
.param bit0  = {floor(word/1)  - 2*floor(word/2)}
.param bit1  = {floor(word/2)  - 2*floor(word/4)}
.param bit2  = {floor(word/4)  - 2*floor(word/8)}
.param bit3  = {floor(word/8)  - 2*floor(word/16)}
.param bit4  = {floor(word/16) - 2*floor(word/32)}

* ---------------------------------------------------------------------------
* Supplies, bias and controls
* ---------------------------------------------------------------------------
Vdd     vdd   0     {vdd}
Rref    rref  0     4.42k
Xbias   rref  nc_lna c_ib nc_c2 nc_c3 nc_c4 nc_c5 nc_c6 t_ib nc_t0 nc_t1 nc_t2 nc_t3
+       nc_t4 nc_t5 nc_sum core core vdd 0 bias
Vt0     t0    0     {vdd*bit0}
Vt1     t1    0     {vdd*bit1}
Vt2     t2    0     {vdd*bit2}
Vt3     t3    0     {vdd*bit3}
Vt4     t4    0     {vdd*bit4}

* ---------------------------------------------------------------------------
* Cell, link and terminator
* ---------------------------------------------------------------------------
Rsrc    c_lin 0     50
Xc      c_lin c_dout c_g c_s1 c_s2 0 vdd t0 t1 t2 t3 t4 c_ib servo servo_in vdd 0 apcell
Xc24    c_s1  c_s2  coil lval={l24}
Xc12    c_s2  0     coil lval={l12}
Xlc     c_dout t_lin coil lval={llink}
Xt      t_lin t_g   sumt  vdd   t_ib vdd 0 term
XRsumt  vdd   sumt  0     sky130_fd_pr__res_high_po_5p73 l=1.5

* ---------------------------------------------------------------------------
* Loop break
* ---------------------------------------------------------------------------
Vprobe  servo servo_in dc 0 ac 0
Iinj    0     servo    dc 0 ac 0

.control
set num_threads=1
set wr_singlescale

* A file is written only for a word whose operating point is the working
* one (dout inside its window, the integrator off both rails), so a lost or
* railed servo leaves a file missing and the post fails.
foreach w 0 16 31
  alterparam word = $w
  reset
  op
  let doutdc = v(c_dout)
  let servodc = v(servo)
  echo "word $w: dout $&doutdc V, integrator $&servodc V"
  let inwindow = (doutdc gt 0.3) and (doutdc lt v(vdd) - 0.3)
  let offrails = (servodc gt 0.15) and (servodc lt v(vdd) - 0.15)
  let working = inwindow and offrails
  set working = $&working

  alter @vprobe[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 40 1k 20g
  set vplot = $curplot
  let tv = -v(servo)/v(servo_in)

  alter @vprobe[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 1k 20g
  let iprobe = vprobe#branch
  let ti = -(iprobe - 1)/iprobe
  let tvv = {$vplot}.tv
  let loop = (tvv*ti - 1)/(tvv + ti + 2)

  if $working eq 1
    wrdata word{$w}.txt loop
  else
    echo "word $w: operating point outside its window, no loop gain written"
  end
end
.endc
.end
