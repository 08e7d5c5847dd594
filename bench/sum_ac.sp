* sum_ac: seven taps on the summing node, one selected, into the 50 ohm load
* ---------------------------------------------------------------------------
* sum_ac.sp  tap transconductance, summing pole, follower gain, tap load
* ---------------------------------------------------------------------------

* ---- supplies and bias ---------------------------------------------------------
Vdd      vdd   0    {vdd}
Vddbuf   vddbuf 0   {vdd}
Vbias    vddi  0    {vdd}
Iib0     vddi  ib0  50u
Iib1     vddi  ib1  50u
Iib2     vddi  ib2  50u
Iib3     vddi  ib3  50u
Iib4     vddi  ib4  50u
Iib5     vddi  ib5  50u
Iib6     vddi  ib6  50u
Iibs     vddi  ibs  50u
Von      selon 0    {vdd}

* ---- gate nodes -------------------------------------------------------------------
* Each tap reads a gate node of about 83 ohm at M1's gate level; tap 6 is
* driven, taps 0-5 see quiet nodes of the same impedance.
Vs       src   0    dc 0.8 ac 1
Rs       src   in6  83
Vq       q     0    dc 0.8 ac 1
Rq0      q     in0  83
Rq1      q     in1  83
Rq2      q     in2  83
Rq3      q     in3  83
Rq4      q     in4  83
Rq5      q     in5  83

* ---- taps, summing node and buffer ---------------------------------------------------
Xtap0    in0   sum0 0     ib0 vdd 0 tap
Xtap1    in1   sum1 0     ib1 vdd 0 tap
Xtap2    in2   sum2 0     ib2 vdd 0 tap
Xtap3    in3   sum3 0     ib3 vdd 0 tap
Xtap4    in4   sum4 0     ib4 vdd 0 tap
Xtap5    in5   sum5 0     ib5 vdd 0 tap
Xtap6    in6   sum6 selon ib6 vdd 0 tap
Vt0      sum   sum0 0
Vt1      sum   sum1 0
Vt2      sum   sum2 0
Vt3      sum   sum3 0
Vt4      sum   sum4 0
Vt5      sum   sum5 0
Vt6      sum   sum6 0
Cwsum    sum   0    20f                                                             $ wire load, bus along seven taps
Xsum     sum   rfout ibs vdd vddbuf 0 sumbuf

* ---- off-chip DC block and 50 ohm load ------------------------------------------------
Cblock   rfout load 100n
Rload    load  0    50

.control
set num_threads=1
op
let ion  = i(vt6)*1e3
let ioff = vector(6)
let ioff[0] = abs(i(vt0))
let ioff[1] = abs(i(vt1))
let ioff[2] = abs(i(vt2))
let ioff[3] = abs(i(vt3))
let ioff[4] = abs(i(vt4))
let ioff[5] = abs(i(vt5))
let ioffmax = vecmax(ioff)*1e9
let itap = ion + @m.xtap6.xmpb.msky130_fd_pr__pfet_01v8[id]*1e3 + @m.xtap6.xmpc.msky130_fd_pr__pfet_01v8[id]*1e3
let sumdc = v(sum)
let outdc = v(rfout)
let ibtap = v(vdd) - v(ib6)
let ibsum = v(vdd) - v(ibs)
echo "tap_on_ma = $&itap"
echo "tap_ib_headroom_v = $&ibtap"
echo "sum_ib_headroom_v = $&ibsum"
echo "tap_off_na = $&ioffmax"
echo "sum_dc = $&sumdc"
echo "rfout_dc = $&outdc"

* summing pole: first point below the low-frequency level less 3 dB,
* interpolated on the 40-a-decade grid
ac dec 40 1e8 4e10
let zdb  = db(v(sum)/i(vt6))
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
set pole = "$&fpg"

* point figures at 4 GHz
ac lin 1 4e9 4e9
let gmtm = mag(i(vt6)/v(in6))*1e3
let gsf  = mag(v(load)/v(sum))
let yin  = (v(src) - v(in6))/(83*v(in6))
let cinf = imag(yin)/(2*pi*4e9)*1e15
let yq   = (v(q) - v(in0))/(83*v(in0))
let cqf  = imag(yq)/(2*pi*4e9)*1e15
echo "gmt_ms = $&gmtm"
echo "sum_pole_ghz = $pole"
echo "follower_gain = $&gsf"
echo "cin_on_ff = $&cinf"
echo "cin_off_ff = $&cqf"
.endc
.end
