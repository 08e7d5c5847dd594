* startup: bias currents settling after supply ramps of 1 us and 100 us
* ---------------------------------------------------------------------------
* startup.sp  bias start-up from fast and slow supply ramps
* ---------------------------------------------------------------------------
* Two transients, the supply ramped from 0 V to vdd in 1 us, then in 100 us.
* Each runs 40 us past the ramp's end; a current's final value is its value
* there. settle_us is the time from the ramp's end until ib_lna, ib_c1,
* ib_term and ib_sum are all, and stay, within 1 % of their final values
* (0 if they already are). The pin carries the pad model and 50 pF across
* RREF, the slowest case of the loop bench.

.param tramp = 1u

* ---------------------------------------------------------------------------
* Supply and block
* ---------------------------------------------------------------------------
Vdd    vdd  0  pwl(0 0 {tramp} {vdd})
Xbias  rref ib_lna ib_c1 ib_c2 ib_c3 ib_c4 ib_c5 ib_c6 ib_term
+      ib_t0 ib_t1 ib_t2 ib_t3 ib_t4 ib_t5 ib_sum core core vdd 0 bias

* ---------------------------------------------------------------------------
* Pin: pad, bond wire, board node with RREF and its shunt capacitance
* ---------------------------------------------------------------------------
Cpad   rref   0      2p
Lbond  rref   board  1n
Rref   board  0      4.42k
Cx     board  0      50p

* ---------------------------------------------------------------------------
* Loads: diode-connected stand-ins of the blocks' ib terminations
* ---------------------------------------------------------------------------
* ammeters on the four outputs read
Vm_lna  ib_lna  l_lna  0
Vm_c1   ib_c1   l_c1   0
Vm_term ib_term l_term 0
Vm_sum  ib_sum  l_sum  0
Xl_lna  l_lna   l_lna   0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xl_c1   l_c1    l_c1    0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xl_c2   ib_c2   ib_c2   0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xl_c3   ib_c3   ib_c3   0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xl_c4   ib_c4   ib_c4   0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xl_c5   ib_c5   ib_c5   0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xl_c6   ib_c6   ib_c6   0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xl_term l_term  l_term  0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xl_t0   ib_t0   ib_t0   0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xl_t1   ib_t1   ib_t1   0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xl_t2   ib_t2   ib_t2   0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xl_t3   ib_t3   ib_t3   0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xl_t4   ib_t4   ib_t4   0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xl_t5   ib_t5   ib_t5   0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xl_sum  l_sum   l_sum   0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

.control
set num_threads=1
save i(vm_lna) i(vm_c1) i(vm_term) i(vm_sum) vdd
foreach ramp 1u 100u
  alterparam tramp = $ramp
  reset
  let tend = $ramp + 40u
  tran 10n $&tend 0 20n
  let tr = $ramp
  let worst = 0
  let lowest = 1
  foreach out vm_lna vm_c1 vm_term vm_sum
    let cur = i($out)
    let fin = cur[length(cur)-1]
    let away = abs(cur - fin) gt 0.01*abs(fin)
    let tlast = vecmax(away*time)
    let worst = max(worst, tlast - tr)
    let lowest = min(lowest, abs(fin))
    echo "ramp $ramp: $out final $&fin A, last outside 1 % at $&tlast s"
  end
  let settle = 1e6*max(worst, 0)
  * a block left in the zero-current state must not pass as settled
  if lowest lt 10u
    echo "ramp $ramp: an output ended below 10 uA"
    let settle = 1000
  end
  echo "settle_us = $&settle"
end
.endc
.end
