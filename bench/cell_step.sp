* cell_step  one all-pass cell alone, its 12 and 24 ps steps
* ---------------------------------------------------------------------------
* cell_step.sp  state delay steps of one cell at 4 GHz
* ---------------------------------------------------------------------------
* A 50 ohm source drives the cell through a link coil; dout drives the next
* link into the next cell's input (Cc on 1/gm2 of about 96 ohm) and gtap
* carries a tap's input. The transfer is the current into the next cell
* over the current into lin; group delay is the phase step over +/-10 MHz.

.param llink = 3.22n
.param l24   = 0.286n
.param l12   = 0.132n

* ---------------------------------------------------------------------------
* Supply, stimulus and bias
* ---------------------------------------------------------------------------
Vdd     vdd   0     {vdd}
Vsrc    src   0     dc 0 ac 1
Rsrc    src   drive 50
Vin     drive lfeed 0
Iib     vdd   ib    50u
Vhi     hi    0     {vdd}
Vd12    d12   0     0
Vd24    d24   0     0

* ---------------------------------------------------------------------------
* Cell between its links
* ---------------------------------------------------------------------------
* The coils are circuit/coil.sp's model written out (L and its ESR at
* 4 GHz, Q = 10), so that the deck holds only drawn cells and kit devices.
Llin    lfeed lm1   {llink}
Rlin    lm1   lin   {2*3.14159265*4e9*llink/10}
Xdut    lin   dout  gtap s1 s2 d12 d24 0 0 0 0 hi ib sv sv vdd 0 apcell
L24     s1    sm1   {l24}
R24     sm1   s2    {2*3.14159265*4e9*l24/10}
L12     s2    sm2   {l12}
R12     sm2   0     {2*3.14159265*4e9*l12/10}
XCtap   gtap  0     sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Llout   dout  lm2   {llink}
Rlout   lm2   nxt   {2*3.14159265*4e9*llink/10}
XCnext  nxt   ni    sky130_fd_pr__cap_mim_m3_2 w=25 l=25 m=4
Vout    ni    nr    0
XRnext  nr    0     0   sky130_fd_pr__res_high_po_5p73 l=1.15

.control
set num_threads=1
op
let vhi = v(hi)
set vh = $&vhi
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
  ac lin 3 3.99e9 4.01e9
  let h = i(vout)/i(vin)
  let gd = -ph(h[2]/h[0])/1.2566370614e8*1e12
  let mag = db(h[1])
  echo "gd_ps_state{$state} = $&gd"
  echo "h_db_state{$state} = $&mag"
  if $state = 0
    set gd0 = $&gd
  end
  if $state = 12
    set gd12 = $&gd
  end
  if $state = 24
    set gd24 = $&gd
  end
end
let step12 = $gd12 - $gd0
let step24 = $gd24 - $gd0
echo "step12_ps = $&step12"
echo "step24_ps = $&step24"
.endc
.end
