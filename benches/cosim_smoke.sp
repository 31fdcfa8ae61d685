dartune calibration logic through d_cosim, clk_div held at 1.0 GHz

.include $ROOT/spice/dartune_logic.spice

* supply and stimulus
Vdd vdd 0 {vdd}
Vref ref_source 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
Rref ref_source clk_ref 50
Vrst rst_source 0 pwl(0 0 20n 0 20.05n {vdd})
Rrst rst_source rst_n 50
Vdiv div_source 0 pulse(0 {vdd} 0.3n 50p 50p 0.45n 1n)
Rdiv div_source clk_div 50

Xlogic vdd 0 clk_ref rst_n clk_div trim3 trim2 trim1 trim0 osc_en pre_en cal_done dartune_logic

* estimated loads of the analog blocks and their wires
Ct3 trim3 0 10f
Ct2 trim2 0 10f
Ct1 trim1 0 10f
Ct0 trim0 0 10f
Cosc osc_en 0 20f
Cpre pre_en 0 10f
Cdone cal_done 0 10f

.control
set num_threads=1
save v(vdd) v(trim3) v(trim2) v(trim1) v(trim0) v(osc_en) v(pre_en) v(cal_done)
tran 5p 420n 0 10p

let threshold = v(vdd)[0] / 2
let done_ns = -1
let osc_ns = -1
meas tran done_at when v(cal_done)=threshold rise=1
meas tran osc_at when v(osc_en)=threshold rise=1
if length(done_at) gt 0
  let done_ns = done_at * 1e9
end
if length(osc_at) gt 0
  let osc_ns = osc_at * 1e9
end

let last = length(time) - 1
let code = 8 * (v(trim3)[last] gt threshold) + 4 * (v(trim2)[last] gt threshold)
+        + 2 * (v(trim1)[last] gt threshold) + (v(trim0)[last] gt threshold)
let pre_off = v(pre_en)[last] lt threshold

if osc_ns gt 20 and done_ns gt 20 and pre_off
  let cosim_loaded = 1
  let cal_done_ns = done_ns
  let cal_time_ns = done_ns - 20
  let trim_code = code
  print cosim_loaded trim_code cal_done_ns cal_time_ns
else
  echo "cosim_smoke: no calibration seen (osc_en at $&osc_ns ns, cal_done at $&done_ns ns)"
  quit 1
end
.endc
.end
