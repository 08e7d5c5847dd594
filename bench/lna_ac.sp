* lna_ac: LNA match, current gain, gain code, group delay and noise figure
* ---------------------------------------------------------------------------
* lna_ac.sp  LNA AC, gain code and noise into cell 1
* ---------------------------------------------------------------------------

* ---- coils and codes --------------------------------------------------------
.param lin_l  = 10n     $ input coil, tunes Min's input capacitance
.param lpk_l  = 12n     $ peaks the Rlna node
.param link_l = 3n      $ link to the next stage
.param code   = 8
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
Btemp    tc   0    v = temper

* ---- 50 ohm port -------------------------------------------------------------------
Vs       src  0    dc 0 ac 1
Rs       src  rfp  50
Vin      rfp  rfin 0

* ---- LNA and its coils -----------------------------------------------------------
Xlin     rfin 0    coil lval={lin_l}
Xlpk     lpk  vdd  coil lval={lpk_l}
Xdut     rfin out  lpk  g0 g1 g2 g3 ib level level vdd 0 lna

* ---- link, cell 1 and the terminator ------------------------------------------------
* Cell 1 in its 0 ps state at the nominal trim word; the terminator loads
* its output as cell 2 would.
Xlink    out  lk   coil lval={link_l}
Vlk      lk   lin  0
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
op
let tk = v(tc) + 273.15
set tk = "$&tk"

* match, gain and delay at every code; the 10 MHz grid puts 3.1, 4.0 and
* 4.8 GHz on points 10, 100 and 180; gd_var_pct is (max - min) / mean of the
* delay over that band, worst code; a step is the gain change from one code
* to the next at 4 GHz (a negative smallest step would be a non-monotonic
* code)
set s11w = -100
set gdvw = 0
set stepmax = -100
set stepmin = 100
set gprev = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $c
  reset
  ac lin 201 3e9 5e9
  let s11 = db(2*v(rfin) - 1)
  let gi = i(vlk)/i(vin)
  let gidb = db(gi)
  let gd = -deriv(cph(gi))/(2*pi)*1e12
  let worst = vecmax(s11[10,180])
  let worst = max(worst, $s11w)
  set s11w = "$&worst"
  let gdb = gd[10,180]
  let gdv = 100*(vecmax(gdb) - vecmin(gdb))/mean(gdb)
  let gdv = max(gdv, $gdvw)
  set gdvw = "$&gdv"
  let gi40 = gidb[100]
  set gi40_c$c = "$&gi40"
  if $c > 0
    let step = gi40 - $gprev
    let smax = max(step, $stepmax)
    let smin = min(step, $stepmin)
    set stepmax = "$&smax"
    set stepmin = "$&smin"
  end
  set gprev = "$&gi40"
end

* band figures and noise at the nominal code 8
alterparam code = 8
reset
ac lin 201 3e9 5e9
let gi = i(vlk)/i(vin)
let gidb = db(gi)
let gd = -deriv(cph(gi))/(2*pi)*1e12
let gi31 = gidb[10]
let gi40 = gidb[100]
let gi48 = gidb[180]
let gd31 = gd[10]
let gd40 = gd[100]
let gd48 = gd[180]
let below = $gi40_c0 - $gi40_c8
let above = $gi40_c15 - $gi40_c8
let range = $gi40_c15 - $gi40_c0
echo "s11_max_db = $s11w"
echo "gi31_db = $&gi31"
echo "gi40_db = $&gi40"
echo "gi48_db = $&gi48"
echo "gi40_code0_db = $gi40_c0"
echo "gi40_code15_db = $gi40_c15"
echo "gain_code0_rel_db = $&below"
echo "gain_code15_rel_db = $&above"
echo "gd31_ps = $&gd31"
echo "gd40_ps = $&gd40"
echo "gd48_ps = $&gd48"
echo "gd_var_pct = $gdvw"
echo "gain_range_db = $&range"
echo "gain_step_max_db = $stepmax"
echo "gain_step_min_db = $stepmin"

* noise figure: the source resistor sits at the simulation temperature
noise v(lin) vs lin 1 4e9 4e9
let fsim = inoise_spectrum^2/(4*1.380649e-23*$tk*50)
let f290 = 1 + (fsim - 1)*$tk/290
let nfsim = 10*log10(fsim)
let nf290 = 10*log10(f290)
echo "nf_db = $&nfsim"
echo "nf290_db = $&nf290"
.endc
.end
