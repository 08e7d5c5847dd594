* tap_ac  one tap between a gate node and the summing load
* ---------------------------------------------------------------------------
* tap_ac.sp  tap transconductance and input load at 4 GHz
* ---------------------------------------------------------------------------
* The gate node is driven through 83 ohm, the 1/gm2 of the node it reads in
* the channel, at M1's gate level. The summing node sits on the kit's
* 150 ohm RLsum and carries six deselected taps, as in the channel. The
* 0 V probe between RLsum and the summing node reads the tap's current.

* ---- supplies and bias ----------------------------------------------------------
Vdd      vdd   0    {vdd}
Vbias    vddi  0    {vdd}
Iib      vddi  ib   50u
Iiboff   vddi  iboff 50u
Von      selon 0    {vdd}

* ---- gate node ----------------------------------------------------------------------
Vs       src   0    dc 0.8 ac 1
Rs       src   in   83
Vq       q     0    dc 0.8
Rq       q     inoff 83

* ---- tap under test, deselected taps and the summing load ------------------------
Xdut     in    sum   selon ib    vdd 0 tap
Xoff1    inoff sum   0     iboff vdd 0 tap
Xoff2    inoff sum   0     iboff vdd 0 tap
Xoff3    inoff sum   0     iboff vdd 0 tap
Xoff4    inoff sum   0     iboff vdd 0 tap
Xoff5    inoff sum   0     iboff vdd 0 tap
Xoff6    inoff sum   0     iboff vdd 0 tap
Xrsum    vdd   load 0    sky130_fd_pr__res_high_po_5p73 l=1.5
Vsense   load  sum  0

.control
set num_threads=1
op
let idc  = i(vsense)*1e3
let sumdc = v(sum)
echo "tap_on_ma = $&idc"
echo "sum_dc = $&sumdc"

ac lin 18 3.1e9 4.8e9
let gm   = mag(i(vsense)/v(in))*1e3
let yin  = (v(src) - v(in))/(83*v(in))
let cin  = imag(yin)/(2*pi*frequency)*1e15
let gm31 = gm[0]
let gm40 = gm[9]
let gm48 = gm[17]
let cin40 = cin[9]
echo "gm_ms = $&gm40"
echo "gm_ms_3p1 = $&gm31"
echo "gm_ms_4p8 = $&gm48"
echo "cin_ff = $&cin40"
.endc
.end
