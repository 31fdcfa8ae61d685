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

* balanced analog IP for the AC analyses
* en is held high, so the operating point is the multivibrator's balanced state. The blocks
* sit as dartune_analog and dartune_core place them, with the buffer, the prescaler (pre_en
* low), the wire loads and the output network, so every load on the replica loop stays on.
venb enb 0 {vdd}
vtb tuneb_source 0 {vt}
rtb tuneb_source vtuneb 1k
rpreb preb 0 1k
xvb vdd 0 vtuneb trim3 trim2 trim1 trim0 enb vtailb vswrefb vbiasb dartune_vtoi
xmvbb vdd 0 vtailb vloadb trim3 trim2 trim1 trim0 enb spb snb dartune_mvb
xrepb vdd 0 vtailb vctlb vrepb trim3 trim2 trim1 trim0 enb vloadb dartune_replica
xopb vdd 0 inpb vswrefb vctlb enb dartune_opamp
xdblb vdd 0 vbiasb enb spb snb dblb dartune_doubler
xbufb vdd 0 enb dblb rfb dartune_buffer
xpreb vdd 0 preb vbiasb dblb clkb dartune_prescaler
cwtail vtailb 0 10f
cwswref vswrefb 0 10f
cwbias vbiasb 0 10f
cwdbl dblb 0 4f
cwclk clkb 0 5f
cpad rfb 0 200f
rchoke vdd chokeb 25.1
lchoke chokeb rfb 10n
ccouple rfb loadb 10p
rload loadb 0 50

* replica loop broken at the op-amp's non-inverting input
* Middlebrook's double injection: one run drives vz in series, one drives iz into the
* op-amp side, and both keep the op-amp input's load on the replica drain.
vz inpb vrepb dc 0 ac 0
iz 0 inpb dc 0 ac 0

* drain current pair for the multivibrator's loop-gain margin
* At the frequency where the imaginary part of the drain admittance Y(f) crosses zero,
* G_dc - Re Y over G_dc is the loop gain over the gain that oscillation needs.
idp xmvbb.dp 0 dc 0 ac 0
idn xmvbb.dn 0 dc 0 ac 0 180

* Replica of the replica's load ML0: it copies the gate and drain voltage, so its operating
* point gives V_DS/V_ov with the extracted replica as well. The size must follow ML0.
xrl rl vctlb vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=16 m=1
erl rls 0 vrepb 0 1
vrl rls rl 0

* running core for the swing ratio
xv vdd 0 vtune trim3 trim2 trim1 trim0 en vtail vswref vbias dartune_vtoi
xcore vdd 0 vtail vswref vbias trim3 trim2 trim1 trim0 en dbl dartune_core

.control
set num_threads=1

* phase margin of the replica loop at both ends of code and vtune and at mid-range,
* with the multivibrator's loop-gain margin and the replica load bias at the ends
set vtlist = ( 0.2 1.0 0.2 1.0 0.6 )
set codes = ( 0 0 15 15 8 )
set b3list = ( 0 0 1 1 1 )
set blist = ( 0 0 1 1 0 )
foreach k 1 2 3 4 5
  alterparam vt = $vtlist[$k]
  alterparam b3 = $b3list[$k]
  alterparam b2 = $blist[$k]
  alterparam b1 = $blist[$k]
  alterparam b0 = $blist[$k]
  reset

  * voltage injection
  alter @idp[acmag] = 0
  alter @idn[acmag] = 0
  alter @iz[acmag] = 0
  alter @vz[acmag] = 1
  save v(vrepb) v(inpb) i(vz)
  ac dec 40 1e5 1e10
  let tv = -v(vrepb)/v(inpb)
  set tvplot = $curplot

  * current injection
  alter @vz[acmag] = 0
  alter @iz[acmag] = 1
  ac dec 40 1e5 1e10
  let tv = {$tvplot}.tv
  let ti = i(vz)/(1 - i(vz))
  let loopgain = (tv*ti - 1)/(tv + ti + 2)
  let mag = db(loopgain)
  let phase = cph(loopgain)*180/pi
  let pmv = -999
  let fu = 0
  let fl = 0
  meas ac fu when mag=0 fall=1
  meas ac fl when mag=0 fall=last
  if fu > 0
    meas ac phu find phase at=fu
    meas ac phl find phase at=fl
    let pmv = 180 + phu
    if 180 + phl < pmv
      let pmv = 180 + phl
    end
  end
  let dc0 = mag[0]
  set pm$k = "$&pmv"
  echo "code $codes[$k] vtune $vtlist[$k]: loop gain $&dc0 dB at DC, unity at $&fu Hz (last at $&fl Hz), margin $&pmv deg"

  if $k < 5
    * drain admittance of the balanced multivibrator
    alter @iz[acmag] = 0
    alter @idp[acmag] = 1
    alter @idn[acmag] = 1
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
        echo "code $codes[$k] vtune $vtlist[$k]: G_dc $&gdc S, Re Y $&gzero S at $&fzero Hz, loop-gain margin $&margin"
      else
        echo "code $codes[$k] vtune $vtlist[$k]: G_dc $&gdc S, balance unstable at DC, no margin figure"
      end
    else
      echo "code $codes[$k] vtune $vtlist[$k]: drain admittance has no zero crossing, no margin figure"
    end
    set gm$k = "$&margin"

    * replica load bias
    save v(vloadb)
    op
    let vl = v(vloadb)
    let vdsov = abs(@n.xrl.nsg13_lv_pmos[vds])/abs(@n.xrl.nsg13_lv_pmos[vgt])
    echo "code $codes[$k] vtune $vtlist[$k]: vload $&vl V, replica load V_DS/V_ov $&vdsov"
  end
end

* swing ratio of the running core at the lowest, middle and highest tail current
set vtlist = ( 0.2 0.6 1.0 )
set b3list = ( 0 1 1 )
set blist = ( 0 0 1 )
foreach k 1 2 3
  alterparam vt = $vtlist[$k]
  alterparam b3 = $b3list[$k]
  alterparam b2 = $blist[$k]
  alterparam b1 = $blist[$k]
  alterparam b0 = $blist[$k]
  reset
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

let pm_code0_vt02 = $pm1
let pm_code0_vt10 = $pm2
let pm_code15_vt02 = $pm3
let pm_code15_vt10 = $pm4
let pm_code8_vt06 = $pm5
let pm_deg = vector(5)
let pm_deg[0] = $pm1
let pm_deg[1] = $pm2
let pm_deg[2] = $pm3
let pm_deg[3] = $pm4
let pm_deg[4] = $pm5
let pm_deg = vecmin(pm_deg)
print pm_deg pm_code0_vt02 pm_code0_vt10 pm_code15_vt02 pm_code15_vt10 pm_code8_vt06
let r1_low = $r11
let r1_mid = $r12
let r1_high = $r13
print r1_low r1_mid r1_high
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
