dartune core start-up, trim and vtune steps, tail headroom
.include $ROOT/spice/dartune_core.spice

.param vt=0.2 b3=0 b2=0 b1=0 b0=0 b0next=1 tstep=45n vtnext=0.2 tvstep=1u

* supply, tuning input, enable and trim
vdd vdd 0 {vdd}
vtn vtn 0 pwl(0 {vt} {tvstep} {vt} {tvstep+1n} {vtnext})
rtn vtn vtune 1k
ven enn 0 pulse({vdd} 0 2n 50p 50p 1u 2u)
xien en enn vdd 0 sg13g2_inv_1
vt3 t3r 0 {vdd*(1-b3)}
vt2 t2r 0 {vdd*(1-b2)}
vt1 t1r 0 {vdd*(1-b1)}
vt0 t0r 0 pwl(0 {vdd*(1-b0)} {tstep} {vdd*(1-b0)} {tstep+50p} {vdd*(1-b0next)})
xi3 trim3 t3r vdd 0 sg13g2_inv_1
xi2 trim2 t2r vdd 0 sg13g2_inv_1
xi1 trim1 t1r vdd 0 sg13g2_inv_1
xi0 trim0 t0r vdd 0 sg13g2_inv_1

* vtoi and core, with the buffer and prescaler inputs on dbl
xv vdd 0 vtune trim3 trim2 trim1 trim0 en vtail vswref vbias dartune_vtoi
xcore vdd 0 vtail vswref vbias trim3 trim2 trim1 trim0 en dbl dartune_core

* Tail replicas: each copies its tail's gate and drain voltage, so its operating point
* gives the tail's V_DS - V_DSsat with the extracted multivibrator as well. The size must
* follow MT1 and MT2.
xrt1 rt1 vtail 0 0 sg13_lv_nmos w=170u l=0.6u ng=17 m=1
ert1 rt1s 0 xcore.sp 0 1
vrt1 rt1s rt1 0
xrt2 rt2 vtail 0 0 sg13_lv_nmos w=170u l=0.6u ng=17 m=1
ert2 rt2s 0 xcore.sn 0 1
vrt2 rt2s rt2 0
cbuf dbl 0 10f
cpre dbl 0 5f

.control
set num_threads=1
set failed = 0

* start-up at code 0 and vtune 0.2 V, then code 1 from 45 ns
save v(xcore.sp) v(xcore.sn) v(en)
tran 2p 70n 0 2p
let vc = v(xcore.sp) - v(xcore.sn)
let ten = -1
meas tran ten when v(en)=0.6 rise=1
let tcross = vector(120)
let ncross = 0
let tlast = -1
meas tran tlast when vc=0 rise=last
let i = 1
while i <= 120
  if tlast < 0
    break
  end
  let tc = -1
  meas tran tc when vc=0 rise=$&i
  let tcross[ncross] = tc
  let ncross = ncross + 1
  if tc >= tlast
    break
  end
  let i = i + 1
end

* The oscillation is steady from the first cycle after which every period stays within
* 1% of the final period and every peak within 10% of the final peak.
let nbefore = 0
let j = 0
while j < ncross
  if tcross[j] < 45n
    let nbefore = j + 1
  end
  let j = j + 1
end
let startup_ns = 999
if nbefore >= 8
  let period = vector(nbefore - 1)
  let peak = vector(nbefore - 1)
  let j = 0
  while j < nbefore - 1
    let ta = tcross[j]
    let tb = tcross[j + 1]
    let period[j] = tb - ta
    meas tran pk max vc from=$&ta to=$&tb
    let peak[j] = pk
    let j = j + 1
  end
  let last = nbefore - 2
  let pfinal = (period[last] + period[last - 1] + period[last - 2])/3
  let afinal = (peak[last] + peak[last - 1] + peak[last - 2])/3
  let first = last
  let j = last
  let steady = 1
  while j >= 0
    if abs(period[j]/pfinal - 1) > 0.01
      let steady = 0
    end
    if abs(peak[j]/afinal - 1) > 0.1
      let steady = 0
    end
    if steady = 0
      break
    end
    let first = j
    let j = j - 1
  end
  let tsteady = tcross[first]
  let startup_ns = (tsteady - ten)*1e9
  let fstart = 1e-9/pfinal
  echo "code 0, vtune 0.2 V: f_c $&fstart GHz, peak $&afinal V, steady from $&tsteady s"
else
  set failed = 1
  echo "start-up: fewer than 8 cycles before the trim step"
end

* frequency 7 ns after the step against the final frequency
let step_err_pct = 999
let tprobe = 52n
let p7 = -1
let j = nbefore
while j < ncross - 1
  if tcross[j] <= tprobe
    if tcross[j + 1] > tprobe
      let p7 = tcross[j + 1] - tcross[j]
    end
  end
  let j = j + 1
end
if ncross - nbefore >= 8
  let m = ncross - 1
  let pend = (tcross[m] - tcross[m - 3])/3
  if p7 > 0
    let step_err_pct = 100*abs(pend/p7 - 1)
  end
  let fend = 1e-9/pend
  echo "code 1, vtune 0.2 V: final f_c $&fend GHz"
else
  set failed = 1
end
print startup_ns step_err_pct

* f_c at code 8 and vtune 0.6 V
alterparam vt = 0.6
alterparam b3 = 1
alterparam b0 = 0
alterparam b0next = 0
reset
save v(xcore.sp) v(xcore.sn)
tran 2p 30n 0 2p
let vc = v(xcore.sp) - v(xcore.sn)
let t1 = -1
let t2 = -1
meas tran t1 when vc=0 rise=1 from=24n
meas tran t2 when vc=0 rise=5 from=24n
let fc_ghz = -1
if t1 > 0
  if t2 > t1
    let fc_ghz = 4e-9/(t2 - t1)
  end
end
if fc_ghz < 0
  set failed = 1
end
print fc_ghz

* tail headroom at the top current
alterparam vt = 1.0
alterparam b2 = 1
alterparam b1 = 1
alterparam b0 = 1
alterparam b0next = 1
reset
save v(xcore.sp) v(xcore.sn) @n.xrt1.nsg13_lv_nmos[vsat] @n.xrt2.nsg13_lv_nmos[vsat]
tran 2p 24n 0 2p
let vc = v(xcore.sp) - v(xcore.sn)
let t1 = -1
let t2 = -1
meas tran t1 when vc=0 rise=1 from=19n
meas tran t2 when vc=0 rise=2 from=19n
let tail_headroom_v = -1
if t2 > t1
  meas tran h1 min @n.xrt1.nsg13_lv_nmos[vsat] from=$&t1 to=$&t2
  meas tran h2 min @n.xrt2.nsg13_lv_nmos[vsat] from=$&t1 to=$&t2
  let tail_headroom_v = h1
  if h2 < h1
    let tail_headroom_v = h2
  end
  let ftop = 1e-9/(t2 - t1)
  echo "code 15, vtune 1.0 V: f_c $&ftop GHz"
else
  set failed = 1
end
print tail_headroom_v

* vtune steps from 0.6 V in 1 ns at code 8: the smallest plate swing in the 20 ns after the
* step, over the swing settled at the new vtune. The 4.5 ns window holds a whole period down
* to the slowest corner.
set vnlist = ( 0.2 1.0 )
set step_swing = 999
foreach k 1 2
  alterparam vt = 0.6
  alterparam vtnext = $vnlist[$k]
  alterparam tvstep = 30n
  alterparam b3 = 1
  alterparam b2 = 0
  alterparam b1 = 0
  alterparam b0 = 0
  alterparam b0next = 0
  reset
  save v(xcore.sp) v(xcore.sn)
  tran 4p 66n 0 4p
  let vc = v(xcore.sp) - v(xcore.sn)
  meas tran before max vc from=25.5n to=30n
  meas tran settled max vc from=58n to=66n
  let lowest = 999
  let tw = 31n
  while tw < 51n
    let tend = tw + 4.5n
    meas tran pw max vc from=$&tw to=$&tend
    if pw < lowest
      let lowest = pw
    end
    let tw = tw + 0.5n
  end
  let ratio = lowest/settled
  echo "vtune step 0.6 to $vnlist[$k] V at code 8: swing before $&before V, lowest $&lowest V, settled $&settled V, ratio $&ratio"

  * A ratio between two dead swings means nothing, so both ends must run.
  if before < 0.02
    echo "vtune step 0.6 to $vnlist[$k] V: no oscillation before the step"
    let ratio = 0
    set failed = 1
  end
  if settled < 0.02
    echo "vtune step 0.6 to $vnlist[$k] V: no oscillation at the new vtune"
    let ratio = 0
    set failed = 1
  end
  if ratio < $step_swing
    set step_swing = "$&ratio"
  end
end
* a swing under a tenth of its settled value is taken as a stopped core
if $step_swing < 0.1
  echo "startup: the core stopped after a vtune step"
  set failed = 1
end
alterparam tvstep = 1u
let step_swing = $step_swing
print step_swing

if $failed > 0
  echo "startup: a measure failed"
  quit 1
end

* CPU of the analyses, for the run-time budget
rusage time
.endc
.end
