dartune harm: analog IP at 3.1, 4.0 and 5.0 GHz into 50 ohm
.include $ROOT/spice/dartune_core.spice
.include $ROOT/spice/dartune_top.spice

.param b3=1 b2=0 b1=0 b0=0
.param vt1=0.6 vt2=0.6 vt3=0.6

* supply
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.05

* enable with a 50 ps edge; prescaler held off as after calibration
ven en_source 0 pwl(0 0 1n 0 1.05n {vdd})
ren en_source en 1k
rpre pre_en 0 1k

* trim code
vtrim3 t3 0 {b3*vdd}
vtrim2 t2 0 {b2*vdd}
vtrim1 t1 0 {b1*vdd}
vtrim0 t0 0 {b0*vdd}
rtrim3 t3 trim3 1k
rtrim2 t2 trim2 1k
rtrim1 t1 trim1 1k
rtrim0 t0 trim0 1k

* tuning input: start-up, then three plateaus of 40 ns
vtune tune_source 0 pwl(0 {vt1} 75n {vt1} 75.5n {vt2} 115n {vt2} 115.5n {vt3})
rtune tune_source vtune 1k

xdut vdd 0 vtune trim3 trim2 trim1 trim0 en pre_en rf_out clk_div dartune_analog

* off-chip output network: pad, Q 10 choke to vdd, 50 ohm through 10 pF
cpad rf_out 0 200f
rchoke vdd choke 25.1
lchoke choke rf_out 10n
ccouple rf_out load 10p
rload load 0 50

.control
set num_threads=1
save v(xdut.xcore.sp) v(xdut.xcore.sn)

* Each tran makes a new plot, so results that must outlive it are kept in
* variables (set NAME = "$&vector").

* core frequency at code 8 and mid-range
* The core is held for about 14 ns after enable and steady by about 30 ns.
tran 5p 40n 30n
let diff = v(xdut.xcore.sp) - v(xdut.xcore.sn)
meas tran first when diff=0 rise=2
meas tran last when diff=0 rise=7
let fc_code8 = 5 / (last - first)

* code for 4.0 GHz, since frequency goes as 16 + code
let code = floor(24 * 2.0e9 / fc_code8 - 16 + 0.5)
if code < 0
  let code = 0
end
if code > 15
  let code = 15
end
let bit3 = floor(code / 8)
let bit2 = floor((code - 8 * bit3) / 4)
let bit1 = floor((code - 8 * bit3 - 4 * bit2) / 2)
let bit0 = code - 8 * bit3 - 4 * bit2 - 2 * bit1
set code = "$&code"
set fc_code8 = "$&fc_code8"
alterparam b3 = $&bit3
alterparam b2 = $&bit2
alterparam b1 = $&bit1
alterparam b0 = $&bit0

* tuning curve at that code: bottom, middle, top
set tunes = ( 0.2 0.6 1.0 )
foreach k 1 2 3
  alterparam vt1 = $tunes[$k]
  reset
  tran 5p 40n 30n
  let diff = v(xdut.xcore.sp) - v(xdut.xcore.sn)
  meas tran first when diff=0 rise=2
  meas tran last when diff=0 rise=7
  let fc = 5 / (last - first)
  set fc$k = "$&fc"
end

* tuning inputs for 1.55, 2.0 and 2.5 GHz in the core, by linear interpolation,
* then one secant step from a short run at each first guess
let low = $fc1
let mid = $fc2
let high = $fc3
* Each tran makes a new plot, so the loop keeps its values in shell variables.
set targets = ( 1.55e9 2.0e9 2.5e9 )
set known = ( $&low $&mid $&high )
set tunes = ( 0.2 0.6 1.0 )
set firsts = ( )
foreach k 1 2 3
  let target = $targets[$k]
  if target < mid
    let setting = 0.2 + 0.4 * (target - low) / (mid - low)
  else
    let setting = 0.6 + 0.4 * (target - mid) / (high - mid)
  end
  let setting = max(0.2, min(1.0, setting))
  set firsts = ( $firsts $&setting )
end
set refined = ( )
foreach k 1 2 3
  alterparam vt1 = $firsts[$k]
  reset
  tran 5p 40n 30n
  let diff = v(xdut.xcore.sp) - v(xdut.xcore.sn)
  meas tran first when diff=0 rise=2
  meas tran last when diff=0 rise=7
  let fc = 5 / (last - first)
  let setting = $firsts[$k]
  let target = $targets[$k]
  let mid = $known[2]
  * partner: the known tuning point on the far side of the target, else the middle one
  if target > mid
    let partner = 3
    if setting < 0.6
      let partner = 2
    end
  else
    let partner = 1
    if setting > 0.6
      let partner = 2
    end
  end
  set partner = "$&partner"
  let vp = $tunes[$partner]
  let fp = $known[$partner]
  let better = setting
  if abs(fc - fp) > 1e6
    let better = max(0.2, min(1.0, setting + (target - fc) * (setting - vp) / (fc - fp)))
  end
  set refined = ( $refined $&better )
end
let code = $code
let fc_code8_ghz = $fc_code8 / 1e9
let fc_low_ghz = $known[1] / 1e9
let fc_mid_ghz = $known[2] / 1e9
let fc_high_ghz = $known[3] / 1e9
let vt_3g1 = $refined[1]
let vt_4g0 = $refined[2]
let vt_5g0 = $refined[3]
let vt_3g1_first = $firsts[1]
let vt_5g0_first = $firsts[3]
print code fc_code8_ghz fc_low_ghz fc_mid_ghz fc_high_ghz vt_3g1 vt_4g0 vt_5g0 vt_3g1_first vt_5g0_first
alterparam vt1 = $&vt_3g1
alterparam vt2 = $&vt_4g0
alterparam vt3 = $&vt_5g0
reset

* three plateaus
save v(load) i(vsupply)
tran 5p 155n 0 5p
linearize v(load) i(vsupply)
wrdata harm_out.dat v(load)
wrdata harm_supply.dat i(vsupply)

* CPU of the analyses, for the run-time budget
rusage time
.endc
.end
