dartune replica loop and multivibrator: phase margin, loop-gain margin, swing ratio and load bias
.include $ROOT/spice/dartune_core.spice

.param vt=0.6 b3=1 b2=0 b1=0 b0=0

* supply, tuning input, enable and trim
vdd vdd 0 {vdd}
vtn vtn 0 {vt}
rtn vtn vtune 1k
ven enn 0 pulse({vdd} 0 1n 50p 50p 1u 2u)
xien en enn vdd 0 sg13g2_inv_1
vt3 t3r 0 {vdd*(1-b3)}
vt2 t2r 0 {vdd*(1-b2)}
vt1 t1r 0 {vdd*(1-b1)}
vt0 t0r 0 {vdd*(1-b0)}
xi3 trim3 t3r vdd 0 sg13g2_inv_1
xi2 trim2 t2r vdd 0 sg13g2_inv_1
xi1 trim1 t1r vdd 0 sg13g2_inv_1
xi0 trim0 t0r vdd 0 sg13g2_inv_1

* loop opened at the op-amp input
* The op-amp input is a gate, so a 1 GH choke with a 1 GF injection cap opens the loop
* for AC without changing the operating point. The mvb copy has its tails off and
* only loads vload with its gates.
vena enar 0 0
xiena ena enar vdd 0 sg13g2_inv_1
xva vdd 0 vtune trim3 trim2 trim1 trim0 ena vtaila vswrefa vbiasa dartune_vtoi
xrepa vdd 0 vtaila vctla vrepa trim3 trim2 trim1 trim0 ena vloada dartune_replica
xopa vdd 0 inpa vswrefa vctla ena dartune_opamp
xmvba vdd 0 0 vloada trim3 trim2 trim1 trim0 ena spa sna dartune_mvb

* Replica of the replica's load ML0: it copies the gate and drain voltage, so its operating
* point gives V_DS/V_ov with the extracted replica as well. The size must follow ML0.
xrl rl vctla vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=16 m=1
erl rls 0 vrepa 0 1
vrl rls rl 0
lbrk vrepa inpa 1g
cinj inpa inj 1g
vinj inj 0 dc 0 ac 1

* balanced multivibrator for the loop-gain margin
* With en held high the operating point is the balanced state. An AC current pair into the
* drains gives the drain admittance Y(f); at the frequency where its imaginary part crosses
* zero, G_dc - Re Y over G_dc is the loop gain over the gain that oscillation needs.
venb enb 0 {vdd}
vtb vtuneb 0 {vt}
xvb vdd 0 vtuneb trim3 trim2 trim1 trim0 enb vtailb vswrefb vbiasb dartune_vtoi
xmvbb vdd 0 vtailb vloadb trim3 trim2 trim1 trim0 enb spb snb dartune_mvb
xrepb vdd 0 vtailb vctlb vrepb trim3 trim2 trim1 trim0 enb vloadb dartune_replica
xopb vdd 0 vrepb vswrefb vctlb enb dartune_opamp
xdblb vdd 0 vbiasb enb spb snb dblb dartune_doubler
rdblb vdd dblb 1k
idp xmvbb.dp 0 dc 0 ac 1
idn xmvbb.dn 0 dc 0 ac 1 180

* running core for the swing ratio
xv vdd 0 vtune trim3 trim2 trim1 trim0 en vtail vswref vbias dartune_vtoi
xcore vdd 0 vtail vswref vbias trim3 trim2 trim1 trim0 en dbl dartune_core

.control
set num_threads=1
set vtlist = ( 0.2 0.6 1.0 )
set b3list = ( 0 1 1 )
set b0list = ( 0 0 1 )
set b2list = ( 0 0 1 )

* phase margin and swing ratio at the lowest, middle and highest tail current
foreach k 1 2 3
  alterparam vt = $vtlist[$k]
  alterparam b3 = $b3list[$k]
  alterparam b2 = $b2list[$k]
  alterparam b1 = $b2list[$k]
  alterparam b0 = $b0list[$k]
  reset
  alter @idp[acmag] = 0
  alter @idn[acmag] = 0
  save v(vrepa) v(inpa)
  ac dec 40 1e5 1e10
  let loopgain = -v(vrepa)/v(inpa)
  let mag = db(loopgain)
  let phase = cph(loopgain)*180/pi
  let pmv = -999
  let fu = 0
  meas ac fu when mag=0 fall=1
  meas ac phu find phase at=fu
  if fu > 0
    let pmv = 180 + phu
  end
  let dc0 = mag[0]
  set pm$k = "$&pmv"
  echo "vtune $vtlist[$k] bits $b3list[$k]$b2list[$k]$b2list[$k]$b0list[$k]: loop gain $&dc0 dB at DC, unity at $&fu Hz, margin $&pmv deg"

  save v(xcore.sp) v(xcore.sn) v(xcore.xmvb.dp) v(vswref) v(vdd)
  tran 2p 30n 0 2p
  let vc = v(xcore.sp) - v(xcore.sn)
  let ratio = -1
  let tmid = 0
  meas tran tmid when vc=0 rise=1 from=26n
  if tmid > 0
    meas tran dpmid find v(xcore.xmvb.dp) at=tmid
    meas tran vref find v(vswref) at=tmid
    meas tran vddv find v(vdd) at=tmid
    let ratio = (vddv - dpmid)/(vddv - vref)
  end
  set r1$k = "$&ratio"
  echo "vtune $vtlist[$k]: on-side drop over vdd - vswref $&ratio"
end

* loop-gain margin of the balanced multivibrator at the ends of code and vtune
set vtlist = ( 0.2 1.0 0.2 1.0 )
set blist = ( 0 0 1 1 )
foreach k 1 2 3 4
  alterparam vt = $vtlist[$k]
  alterparam b3 = $blist[$k]
  alterparam b2 = $blist[$k]
  alterparam b1 = $blist[$k]
  alterparam b0 = $blist[$k]
  reset
  alter @vinj[acmag] = 0
  save v(xmvbb.dp) v(xmvbb.dn)
  ac dec 50 1e6 2e10
  let ydrain = -2/(v(xmvbb.dp) - v(xmvbb.dn))
  let gdrain = real(ydrain)
  let bdrain = imag(ydrain)
  let gdc = gdrain[0]
  let margin = -999
  let fzero = -1
  meas ac fzero when bdrain=0 rise=1
  if fzero > 0
    meas ac gzero find gdrain at=fzero
    if gdc > 0
      let margin = 1 - gzero/gdc
      echo "vtune $vtlist[$k] all bits $blist[$k]: G_dc $&gdc S, Re Y $&gzero S at $&fzero Hz, loop-gain margin $&margin"
    else
      echo "vtune $vtlist[$k] all bits $blist[$k]: G_dc $&gdc S, balance unstable at DC, no margin figure"
    end
  else
    echo "vtune $vtlist[$k] all bits $blist[$k]: drain admittance has no zero crossing, no margin figure"
  end
  set gm$k = "$&margin"
end

* replica load bias at the ends of code and vtune
set vtlist = ( 0.2 1.0 0.2 1.0 )
set blist = ( 0 0 1 1 )
foreach k 1 2 3 4
  alterparam vt = $vtlist[$k]
  alterparam b3 = $blist[$k]
  alterparam b2 = $blist[$k]
  alterparam b1 = $blist[$k]
  alterparam b0 = $blist[$k]
  reset
  op
  let vl = v(vloada)
  let vdsov = abs(@n.xrl.nsg13_lv_pmos[vds])/abs(@n.xrl.nsg13_lv_pmos[vgt])
  echo "vtune $vtlist[$k] all bits $blist[$k]: vload $&vl V, replica load V_DS/V_ov $&vdsov"
end

let pm_deg = $pm1
if $pm2 < pm_deg
  let pm_deg = $pm2
end
if $pm3 < pm_deg
  let pm_deg = $pm3
end
let r1_low = $r11
let r1_mid = $r12
let r1_high = $r13
print pm_deg r1_low r1_mid r1_high
let margin_code0_vt02 = $gm1
let margin_code0_vt10 = $gm2
let margin_code15_vt02 = $gm3
let margin_code15_vt10 = $gm4
let gain_margin = vector(4)
let gain_margin[0] = $gm1
let gain_margin[1] = $gm2
let gain_margin[2] = $gm3
let gain_margin[3] = $gm4
let gain_margin = vecmin(gain_margin)
print margin_code0_vt02 margin_code0_vt10 margin_code15_vt02 margin_code15_vt10 gain_margin
* -999 marks a point with no crossing; a negative margin is a figure
if pm_deg < -900
  echo "loop: no unity-gain crossing at one of the points"
  quit 1
end
if gain_margin < -900
  echo "loop: no loop-gain margin at one of the points"
  quit 1
end

* CPU of the analyses, for the run-time budget
rusage time
.endc
.end
