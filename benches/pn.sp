dartune pn: estimate of the phase noise at 1 MHz from 4.0 GHz, from .noise of the tail, swing and op-amp paths
.include $ROOT/spice/dartune_core.spice

.param b3=1 b2=0 b1=0 b0=0 vt=0.6 dtail=0 dswing=0 running=1

* supply, enable, trim and tuning input
vsupply vdd 0 {vdd}
ven en_source 0 pwl(0 0 1n 0 1.05n {running*vdd})
ren en_source en 1k
vquiet quiet_source 0 {vdd}
rquiet quiet_source en_quiet 1k
vtrim3 t3 0 {b3*vdd}
vtrim2 t2 0 {b2*vdd}
vtrim1 t1 0 {b1*vdd}
vtrim0 t0 0 {b0*vdd}
rtrim3 t3 trim3 1k
rtrim2 t2 trim2 1k
rtrim1 t1 trim1 1k
rtrim0 t0 trim0 1k
vtune tune_source 0 {vt}
rtune tune_source vtune 1k

* V-to-I and core, with probes in the tail and swing lines
* The probes are 0 V sources: .noise refers the bias noise to them, and a small
* DC step on each gives the frequency's sensitivity to that line.
xvtoi vdd 0 vtune trim3 trim2 trim1 trim0 en vtail vswref vbias dartune_vtoi
vprobe_tail vtail vtail_core {dtail}
vprobe_swing vswref vswref_core {dswing}
xcore vdd 0 vtail_core vswref_core vbias trim3 trim2 trim1 trim0 en dbl dartune_core
cbuf dbl 0 15f

* quiet copy for .noise
* An oscillating core has no operating point, so the noise runs on a copy of the
* bias paths whose multivibrator tails are off; the main core is disabled then.
xvtoi_q vdd 0 vtune trim3 trim2 trim1 trim0 en_quiet vtail_q vswref_q vbias_q dartune_vtoi
vnoise_tail vtail_q vtail_qc dc 0 ac 1
vnoise_swing vswref_q vswref_qc dc 0 ac 1
xrep_q vdd 0 vtail_qc vctl_q vrep_q trim3 trim2 trim1 trim0 en_quiet vload_q dartune_replica
xop_q vdd 0 vrep_q vswref_qc vctl_q en_quiet dartune_opamp
xmvb_q vdd 0 0 vload_q trim3 trim2 trim1 trim0 en_quiet sp_q sn_q dartune_mvb
ctail_q vtail_qc 0 1p

.control
set num_threads=1
save v(xcore.sp) v(xcore.sn)

* Each tran makes a new plot, so results are kept in variables.

* code for 4.0 GHz out at mid-range, from code 8, since frequency goes as 16 + code
tran 5p 40n 30n
let diff = v(xcore.sp) - v(xcore.sn)
meas tran first when diff=0 rise=2
meas tran last when diff=0 rise=7
let fc_code8 = 5 / (last - first)
let code = floor(24 * 2.0e9 / fc_code8 - 16 + 0.5)
let code = max(0, min(15, code))
let bit3 = floor(code / 8)
let bit2 = floor((code - 8 * bit3) / 4)
let bit1 = floor((code - 8 * bit3 - 4 * bit2) / 2)
let bit0 = code - 8 * bit3 - 4 * bit2 - 2 * bit1
alterparam b3 = $&bit3
alterparam b2 = $&bit2
alterparam b1 = $&bit1
alterparam b0 = $&bit0
set code = "$&code"

* output frequency at that code
reset
tran 5p 40n 30n
let diff = v(xcore.sp) - v(xcore.sn)
meas tran first when diff=0 rise=2
meas tran last when diff=0 rise=7
let fout = 10 / (last - first)
set fout = "$&fout"

* sensitivity to the tail line (+-5 mV) and the swing reference (+-10 mV)
* Each probe returns to 0 V at the next reset, before the other one steps.
set probes = ( dtail dtail dswing dswing )
set steps = ( 0.005 -0.005 0.01 -0.01 )
foreach k 1 2 3 4
  alterparam $probes[$k] = $steps[$k]
  reset
  tran 5p 40n 30n
  let diff = v(xcore.sp) - v(xcore.sn)
  meas tran first when diff=0 rise=2
  meas tran last when diff=0 rise=7
  let fstep = 10 / (last - first)
  set fstep$k = "$&fstep"
  alterparam $probes[$k] = 0
end

* bias noise at 1 MHz, referred to each probe
alterparam running = 0
reset
noise v(vtail_qc) vnoise_tail lin 1 1e6 1e6
let tail_noise = mean(inoise_spectrum)
set tail_noise = "$&tail_noise"
noise v(vload_q) vnoise_swing lin 1 1e6 1e6
let swing_noise = mean(inoise_spectrum)
set swing_noise = "$&swing_noise"

* narrowband FM of the output: L = (K^2 S_v) / (2 df^2), summed over both paths
let fout_ghz = $fout / 1e9
let k_tail = ($fstep1 - $fstep2) / 0.01
let k_swing = ($fstep3 - $fstep4) / 0.02
let s_tail = (k_tail * $tail_noise)^2
let s_swing = (k_swing * $swing_noise)^2
let pn_tail_dbc = 10 * log10(s_tail / (2 * 1e12))
let pn_swing_dbc = 10 * log10(s_swing / (2 * 1e12))
let pn_1m_dbc = 10 * log10((s_tail + s_swing) / (2 * 1e12))
let tail_nv = $tail_noise * 1e9
let swing_nv = $swing_noise * 1e9
let k_tail_mhz_mv = k_tail / 1e9
let k_swing_mhz_mv = k_swing / 1e9
let code = $code
print code fout_ghz k_tail_mhz_mv k_swing_mhz_mv tail_nv swing_nv pn_tail_dbc pn_swing_dbc pn_1m_dbc

* CPU of the analyses, for the run-time budget
rusage time
.endc
.end
