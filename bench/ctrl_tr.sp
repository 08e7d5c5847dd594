* ctrl_tr: control block latches and decode at transistor level
* ---------------------------------------------------------------------------
* ctrl_tr.sp  tobttd_ctrl cells at transistor level, load and reset
* ---------------------------------------------------------------------------

.include $ROOT/build/logic/tobttd_ctrl.sp

* ---------------------------------------------------------------------------
* Supply and block
* ---------------------------------------------------------------------------
Vdd  vdd 0 {vdd}
Xctrl load rst_n code0 code1 code2 code3 tap0 tap1 tap2
+     d12_0 d12_1 d12_2 d12_3 d12_4 d12_5 d24_0 d24_1 d24_2 d24_3 d24_4 d24_5
+     sel0 sel1 sel2 sel3 sel4 sel5 sel6 err vdd 0 tobttd_ctrl

* ---------------------------------------------------------------------------
* Pins: 100 ps edges through 1 kohm
* ---------------------------------------------------------------------------
* code  5 until 5 ns, 9, 5 from 7.5 ns, 12 from 13 ns, 13 from 19 ns, 7 from 24.5 ns
* tap   2 until 5 ns, 4, 2 from 7.5 ns,  0 from 13 ns,  7 from 19 ns, 3 from 24.5 ns
* load  high 8-12, 16-18, 20-22 and 25-26.5 ns
* rst_n low until 4 ns and from 28.5 ns
Vrst    s_rst_n s_0 pwl(0 0 4n 0 4.1n {vdd} 28.5n {vdd} 28.6n 0)
Vload   s_load  s_0 pwl(0 0 8n 0 8.1n {vdd} 12n {vdd} 12.1n 0 16n 0 16.1n {vdd} 18n {vdd} 18.1n 0
+                       20n 0 20.1n {vdd} 22n {vdd} 22.1n 0 25n 0 25.1n {vdd} 26.5n {vdd} 26.6n 0)
Vcode0  s_code0 s_0 pwl(0 {vdd} 13n {vdd} 13.1n 0 19n 0 19.1n {vdd})
Vcode1  s_code1 s_0 pwl(0 0 24.5n 0 24.6n {vdd})
Vcode2  s_code2 s_0 pwl(0 {vdd} 5n {vdd} 5.1n 0 7.5n 0 7.6n {vdd})
Vcode3  s_code3 s_0 pwl(0 0 5n 0 5.1n {vdd} 7.5n {vdd} 7.6n 0 13n 0 13.1n {vdd} 24.5n {vdd} 24.6n 0)
Vtap0   s_tap0  s_0 pwl(0 0 19n 0 19.1n {vdd})
Vtap1   s_tap1  s_0 pwl(0 {vdd} 5n {vdd} 5.1n 0 7.5n 0 7.6n {vdd} 13n {vdd} 13.1n 0 19n 0 19.1n {vdd})
Vtap2   s_tap2  s_0 pwl(0 0 5n 0 5.1n {vdd} 7.5n {vdd} 7.6n 0 19n 0 19.1n {vdd} 24.5n {vdd} 24.6n 0)
Vground s_0 0 0
Rrst    s_rst_n rst_n 1k
Rload   s_load  load  1k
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

* ---- expected outputs at each sample ----
* 3.8 ns in reset; 7.3 after release, code moved with load low; 11.8 load
* high; 15.8 and 19.8 code moved after load fell; 24.3 invalid code and tap
* latched; 24.95 code moved with load low; 28.3 latched; 31.8 reset again
let rail = v(vdd)[length(time)-1]
let errors = 0
let step = 0
compose times values 3.8n 7.3n 11.8n 15.8n 19.8n 24.3n 24.95n 28.3n 31.8n
compose settings values 0 0 5 5 12 0 0 7 0
compose taps values 6 6 2 2 0 6 6 3 6
compose flags values 0 0 0 0 0 1 1 0 0
repeat 9
  let setting = settings[step]
  let tap = taps[step]
  let sample = floor(times[step]/5p + 0.5)
  let k = 0
  foreach out d12_0 d12_1 d12_2 d12_3 d12_4 d12_5 d24_0 d24_1 d24_2 d24_3 d24_4 d24_5 sel0 sel1 sel2 sel3 sel4 sel5 sel6 err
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
        let want = tap eq k - 12
      end
    end
    if k eq 19
      let want = flags[step]
    end
    let level = v($out)[sample]
    if abs(level - want*rail) gt 0.05*rail
      let errors = errors + 1
      echo "sample $&step: $out at $&level V, expected $&want"
    end
    let k = k + 1
  end
  let step = step + 1
end
echo "ctrl_errors = $&errors"
.endc
.end
