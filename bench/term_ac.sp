* term_ac  the terminator alone, tap 6 into the summing load
* ---------------------------------------------------------------------------
* term_ac.sp  terminator current gain into sum at 4 GHz
* ---------------------------------------------------------------------------
* A 50 ohm source drives lin through the last link coil; tap 6 is selected
* and its current into the kit's 150 ohm summing resistor is read by a 0 V
* probe. The figure is that current over the current into lin.

.param llink = 3.22n

Vdd     vdd   0     {vdd}
Vsrc    src   0     dc 0 ac 1
Rsrc    src   drive 50
Vin     drive lfeed 0
Iib     vdd   ib    50u
Vsel    sel   0     {vdd}

* The coil is circuit/coil.sp's model written out (L and its ESR at 4 GHz,
* Q = 10), so that the deck holds only drawn cells and kit devices.
Llin    lfeed lm    {llink}
Rlin    lm    lin   {2*3.14159265*4e9*llink/10}
Xdut    lin   gtap  sum  sel ib vdd 0 term
XCtap   gtap  0     sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XRsum   vdd   load  0    sky130_fd_pr__res_high_po_5p73 l=1.5
Vsense  load  sum   0

.control
set num_threads=1
op
let isum = i(vsense)*1e3
echo "sum_ma = $&isum"
ac lin 3 3.99e9 4.01e9
let h = i(vsense)/i(vin)
let gain = db(h[1])
let gd = -ph(h[2]/h[0])/1.2566370614e8*1e12
echo "gain_db = $&gain"
echo "gd_ps = $&gd"
.endc
.end
