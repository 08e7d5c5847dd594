* decode_tr: transistor-level spot check of the synthesised delay decode
* ---------------------------------------------------------------------------
* decode_tr.sp  delay_decode cells at transistor level, eight input steps
* ---------------------------------------------------------------------------
* The netlist from the logic build (kit cells) with the kit's cell
* definitions. Inputs switch every 4 ns with 100 ps edges through 1 kOhm,
* about a kit cell's drive; each output drives a kit inverter and a wire
* load. Steps (code, tap): (0,6) (5,6) (12,0) (7,3) (13,7) (11,5) (1,2)
* (15,6), invalid codes and taps included. At 3.8 ns into a step every
* output must sit within 5 % of the rail its decode names. Prints
* decode_errors = outputs wrong or off the rails, and decode_settle_ns =
* the longest time from a step's input edge until every output stays
* within 10 % of its final rail.
* Not a sign-off deck yet: it reads build/logic/delay_decode.sp, so the
* logic build runs first; the model header comes from the runner.

.include $ROOT/build/logic/delay_decode.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---------------------------------------------------------------------------
* Supply and decode
* ---------------------------------------------------------------------------
Vdd  vdd 0 {vdd}
Xdecode code0 code1 code2 code3 tap0 tap1 tap2
+       d12_0 d12_1 d12_2 d12_3 d12_4 d12_5 d24_0 d24_1 d24_2 d24_3 d24_4 d24_5
+       sel0 sel1 sel2 sel3 sel4 sel5 sel6 err vdd 0 delay_decode

* ---------------------------------------------------------------------------
* Inputs: steps every 4 ns, 100 ps edges, 1 kOhm source
* ---------------------------------------------------------------------------
Vcode0  s_code0 0 pwl(0 0 4n 0 4.1n {vdd} 8n {vdd} 8.1n 0 12n 0 12.1n {vdd})
Vcode1  s_code1 0 pwl(0 0 12n 0 12.1n {vdd} 16n {vdd} 16.1n 0 20n 0 20.1n {vdd} 24n {vdd} 24.1n 0 28n 0 28.1n {vdd})
Vcode2  s_code2 0 pwl(0 0 4n 0 4.1n {vdd} 20n {vdd} 20.1n 0 28n 0 28.1n {vdd})
Vcode3  s_code3 0 pwl(0 0 8n 0 8.1n {vdd} 12n {vdd} 12.1n 0 16n 0 16.1n {vdd} 24n {vdd} 24.1n 0 28n 0 28.1n {vdd})
Vtap0   s_tap0  0 pwl(0 0 12n 0 12.1n {vdd} 24n {vdd} 24.1n 0)
Vtap1   s_tap1  0 pwl(0 {vdd} 8n {vdd} 8.1n 0 12n 0 12.1n {vdd} 20n {vdd} 20.1n 0 24n 0 24.1n {vdd})
Vtap2   s_tap2  0 pwl(0 {vdd} 8n {vdd} 8.1n 0 16n 0 16.1n {vdd} 24n {vdd} 24.1n 0 28n 0 28.1n {vdd})
Rcode0  s_code0 code0 1k
Rcode1  s_code1 code1 1k
Rcode2  s_code2 code2 1k
Rcode3  s_code3 code3 1k
Rtap0   s_tap0  tap0  1k
Rtap1   s_tap1  tap1  1k
Rtap2   s_tap2  tap2  1k

* ---------------------------------------------------------------------------
* Output loads: a kit inverter and 10 fF of wire each
* ---------------------------------------------------------------------------
.subckt output_load in vdd vss
Xinv  in vss vss vdd vdd out sky130_fd_sc_hd__inv_1
Cwire in vss 10f
Cout  out vss 2f
.ends output_load
Xl_d12_0 d12_0 vdd 0 output_load
Xl_d12_1 d12_1 vdd 0 output_load
Xl_d12_2 d12_2 vdd 0 output_load
Xl_d12_3 d12_3 vdd 0 output_load
Xl_d12_4 d12_4 vdd 0 output_load
Xl_d12_5 d12_5 vdd 0 output_load
Xl_d24_0 d24_0 vdd 0 output_load
Xl_d24_1 d24_1 vdd 0 output_load
Xl_d24_2 d24_2 vdd 0 output_load
Xl_d24_3 d24_3 vdd 0 output_load
Xl_d24_4 d24_4 vdd 0 output_load
Xl_d24_5 d24_5 vdd 0 output_load
Xl_sel0  sel0  vdd 0 output_load
Xl_sel1  sel1  vdd 0 output_load
Xl_sel2  sel2  vdd 0 output_load
Xl_sel3  sel3  vdd 0 output_load
Xl_sel4  sel4  vdd 0 output_load
Xl_sel5  sel5  vdd 0 output_load
Xl_sel6  sel6  vdd 0 output_load
Xl_err   err   vdd 0 output_load

.control
set num_threads=1
save d12_0 d12_1 d12_2 d12_3 d12_4 d12_5 d24_0 d24_1 d24_2 d24_3 d24_4 d24_5
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 err vdd
tran 5p 32n 0 5p
linearize
let rail = v(vdd)[length(time)-1]
let errors = 0
let settle = 0
let step = 0
compose codes values 0 5 12 7 13 11 1 15
compose taps values 6 6 0 3 7 5 2 6
repeat 8
  * expected decode of this step
  let code = codes[step]
  let tap = taps[step]
  let setting = code*(code le 12)
  let tapped = tap - (tap eq 7)
  let t0 = 4n*step
  let sample = floor((t0 + 3.8n)/5p + 0.5)
  let first = floor((t0 + 0.1n)/5p + 0.5)
  let last = floor((t0 + 4n)/5p + 0.5) - 1
  let k = 0
  foreach out d12_0 d12_1 d12_2 d12_3 d12_4 d12_5 d24_0 d24_1 d24_2 d24_3 d24_4 d24_5 sel0 sel1 sel2 sel3 sel4 sel5 sel6 err
    * expected level: d12 k, d24 k, sel k, err
    if k lt 6
      let want = setting eq 2*k + 1
    end
    if k ge 6
      if k lt 12
        let want = setting ge 2*(k - 6) + 2
      end
    end
    if k ge 12
      if k lt 19
        let want = tapped eq k - 12
      end
    end
    if k eq 19
      let want = (code gt 12) | (tap eq 7)
    end
    let level = v($out)[sample]
    if abs(level - want*rail) gt 0.05*rail
      let errors = errors + 1
      echo "step $&step (code $&code, tap $&tap): $out at $&level V, expected $&want"
    end
    * settling: last sample of the step off the 10 % band around its rail
    let window = v($out)[first,last]
    let off = abs(window - want*rail) gt 0.1*rail
    let index = vecmax(off*(vector(length(off)) + 1))
    let settle = max(settle, index*5p - 0.05n)
    let k = k + 1
  end
  let step = step + 1
end
let settle_ns = 1e9*settle
echo "decode_errors = $&errors"
echo "decode_settle_ns = $&settle_ns"
.endc
.end
