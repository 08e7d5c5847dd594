* bias_loop: positive loop gain of the constant-gm core
* ---------------------------------------------------------------------------
* bias_loop.sp  bias core loop gain with the rref pad model
* ---------------------------------------------------------------------------
* Double injection (Middlebrook) where the loop leaves the block, from the
* diode node (pin core) to the M2 gates (pin core_in): a voltage run through
* the bench's probe source between the pins, then a current run into core.
* Both ratios give the true loop gain T, loading included. The rref pin
* carries the pad model (2 pF, 1 nH) and the external capacitance Cx across
* RREF: 2, 10 and 50 pF, one figure each.
* Prints loop_gain_db = the largest |T| over 1 kHz to 20 GHz, in dB.

* ---------------------------------------------------------------------------
* Supply and block
* ---------------------------------------------------------------------------
Vdd    vdd  0  {vdd}
Xbias  rref ib_lna ib_c1 ib_c2 ib_c3 ib_c4 ib_c5 ib_c6 ib_term
+      ib_t0 ib_t1 ib_t2 ib_t3 ib_t4 ib_t5 ib_sum core core_in vdd 0 bias

* ---------------------------------------------------------------------------
* Pin: pad, bond wire, board node with RREF and its shunt capacitance
* ---------------------------------------------------------------------------
Cpad   rref   0      2p
Lbond  rref   board  1n
Rref   board  0      4.42k
Cx     board  0      2p

* ---------------------------------------------------------------------------
* Loads: diode-connected stand-ins of the blocks' ib terminations
* ---------------------------------------------------------------------------
Xl_lna  ib_lna  ib_lna  0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xl_c1   ib_c1   ib_c1   0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xl_c2   ib_c2   ib_c2   0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xl_c3   ib_c3   ib_c3   0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xl_c4   ib_c4   ib_c4   0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xl_c5   ib_c5   ib_c5   0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xl_c6   ib_c6   ib_c6   0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xl_term ib_term ib_term 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xl_t0   ib_t0   ib_t0   0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xl_t1   ib_t1   ib_t1   0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xl_t2   ib_t2   ib_t2   0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xl_t3   ib_t3   ib_t3   0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xl_t4   ib_t4   ib_t4   0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xl_t5   ib_t5   ib_t5   0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xl_sum  ib_sum  ib_sum  0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ---------------------------------------------------------------------------
* Loop break: probe source between the pins, current into the driving side
* ---------------------------------------------------------------------------
Vprobe core   core_in  dc 0 ac 0
Iinj   0      core     dc 0 ac 0

.control
set num_threads=1
* running state first: the zero-current state must not be the one measured
op
let i_c1 = abs(@m.xbias.xoc1.msky130_fd_pr__pfet_01v8_lvt[id])
echo "operating point: ib_c1 $&i_c1 A"
set running = 0
if i_c1 gt 10u
  set running = 1
end
foreach cx 2p 10p 50p
  alter Cx $cx
  * voltage injection through the probe source
  alter @vprobe[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 40 1k 20g
  set vplot = $curplot
  let tv = -v(core)/v(core_in)
  * current injection into core
  alter @vprobe[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 1k 20g
  let iprobe = vprobe#branch
  let ti = -(iprobe - 1)/iprobe
  let tvv = {$vplot}.tv
  let loop = (tvv*ti - 1)/(tvv + ti + 2)
  let loopdb = db(loop)
  let peak = vecmax(loopdb)
  let top = loopdb ge peak
  let fpeak = vecmax(top*real(frequency))
  echo "Cx $cx: largest |T| at $&fpeak Hz"
  if $running eq 1
    echo "loop_gain_db = $&peak"
  else
    echo "operating point not the running state"
    echo "loop_gain_db = 100"
  end
end
.endc
.end
