dartune_doubler and dartune_buffer: doubled wave at dbl and into 50 ohm, with tail and duty skews

.param fc=2.5g amp=0.18 duty=0.5 plate=0.6 edge=30p enhigh=1
.param per={1/fc} trise={duty/fc}

* supplies, one per block for the current figures; the output stage draws through the choke
vdd vdd 0 {vdd}
vdbl vdd_dbl 0 {vdd}
vbuf vdd_buf 0 {vdd}
vout vdd_out 0 {vdd}

* vbias diode as in the vtoi
ibias vdd vbias 50u
xmbias vbias vbias 0 0 sg13_lv_nmos w=4u l=1u ng=2 m=1

* enable from a CMOS driver, high from the start unless enhigh is 0
ven en_src 0 pwl(0 {enhigh*vdd} 1n {enhigh*vdd} 1.05n {vdd})
ren en_src en 200

* plate sawtooths in opposite phase, 300 ohm each; their difference is a triangle of +-amp,
* 0.18 V and 0.32 V at the ends of the range that the mvb must deliver
vsp sp_src 0 pwl(0 {plate-amp} {edge} {plate} {trise} {plate} {trise+edge} {plate+amp} {per} {plate-amp}) r=0
vsn sn_src 0 pwl(0 {plate} {edge} {plate+amp} {trise} {plate-amp} {trise+edge} {plate} {per} {plate}) r=0
rsp sp_src sp 300
rsn sn_src sn 300

xdbl vdd_dbl 0 vbias en sp sn dbl dartune_doubler

* Tail replicas: each copies its tail's gate and drain voltage, so its operating
* point gives the tail's V_DS - V_DSsat with the extracted doubler as well. The
* sizes must follow M5, M6, M9 and M12. The enable run needs no copies and turns
* them off.
.param copy=1
xr5 r5 xdbl.nt 0 0 sg13_lv_nmos w=80u l=0.75u ng=8 m=1
er5 r5s 0 xdbl.s1 0 {copy}
vr5 r5s r5 0
xr6 r6 xdbl.nt 0 0 sg13_lv_nmos w=80u l=0.75u ng=8 m=1
er6 r6s 0 xdbl.s2 0 {copy}
vr6 r6s r6 0
xr9 r9 xdbl.ntp 0 0 sg13_lv_nmos w=116u l=0.26u ng=32 m=1
er9 r9s 0 xdbl.sa 0 {copy}
vr9 r9s r9 0
xr12 r12 xdbl.ntp 0 0 sg13_lv_nmos w=60u l=0.26u ng=16 m=1
er12 r12s 0 xdbl.s0 0 {copy}
vr12 r12s r12 0

* tail skew: M5's current times tskew, drawn from s1 as a larger M5 would
.param tskew=0
fskew xdbl.s1 0 vr5 {tskew}

xbuf vdd_buf 0 en dbl rf_out dartune_buffer

* prescaler input on dbl, off as after calibration
xpre vdd 0 0 vbias dbl clk_div dartune_prescaler

* pad, Q 10 choke to vdd, 50 ohm through 10 pF
cpad rf_out 0 200f
lchoke vdd_out choke 10n
rchoke choke rf_out 25.1
cblock rf_out load 10p
rload load 0 50

.control
set num_threads=1
let fail = 0

* Enable: cell gate and buffer output gate bias 10 ns after en rises at 1 ns, no
* drive. It runs first, since after the drive runs its transient stopped on a
* step too small.
alterparam amp = 0
alterparam enhigh = 0
alterparam copy = 0
reset
tran 5p 41n
linearize v(xdbl.gp) v(xbuf.og)
let last = length(time) - 1
let at11 = 11e-9/5e-12
let gerr = 1000*abs(v(xdbl.gp)[at11] - v(xdbl.gp)[last])
let oerr = 1000*abs(v(xbuf.og)[at11] - v(xbuf.og)[last])
echo "gate_err_10ns_mv = $&gerr"
echo "out_gate_err_10ns_mv = $&oerr"
let tcross = 0
let j = last
while j > 0
  if abs(v(xdbl.gp)[j] - v(xdbl.gp)[last]) > 0.005
    let tcross = time[j] - 1e-9
    break
  end
  let j = j - 1
end
let tns = tcross*1e9
echo "gate_settle_5mv_ns = $&tns"
setplot const

* run list: fc, amp, duty, tail skew
let nrun = 9
compose fcs values 1.55e9 2.5e9 2.0e9 1.55e9 1.55e9 1.55e9 1.55e9 2.5e9 1.55e9
compose amps values 0.18 0.18 0.18 0.18 0.18 0.18 0.18 0.32 0.32
compose duties values 0.5 0.5 0.5 0.5 0.5 0.495 0.505 0.5 0.5
compose skews values 1 1 1 1.015 0.985 1 1 1 1
let margin = vector(4)
let margin = margin + 1

let k = 0
while k < nrun
  let f = fcs[k]
  let a = amps[k]
  let d = duties[k]
  let sk = skews[k] - 1
  alterparam fc = $&f
  alterparam amp = $&a
  alterparam duty = $&d
  alterparam tskew = $&sk
  alterparam enhigh = 1
  alterparam copy = 1
  reset
  let tset = 20e-9
  let tstop = tset + 10/f
  save all @n.xr5.nsg13_lv_nmos[vsat] @n.xr6.nsg13_lv_nmos[vsat] @n.xr9.nsg13_lv_nmos[vsat] @n.xr12.nsg13_lv_nmos[vsat]
  tran 2p $&tstop 15e-9
  linearize v(dbl) v(load) i(vdbl) i(vbuf) i(vout) @n.xr5.nsg13_lv_nmos[vsat] @n.xr6.nsg13_lv_nmos[vsat] @n.xr9.nsg13_lv_nmos[vsat] @n.xr12.nsg13_lv_nmos[vsat]
  let t = time
  let om = 2*pi*f
  let win = t ge tset
  let fw = mean(win)

  let vd = v(dbl)
  let vl = v(load)
  let dh1 = 2*sqrt((mean(vd*win*cos(om*t))/fw)^2 + (mean(vd*win*sin(om*t))/fw)^2)
  let dh2 = 2*sqrt((mean(vd*win*cos(2*om*t))/fw)^2 + (mean(vd*win*sin(2*om*t))/fw)^2)
  let dh3 = 2*sqrt((mean(vd*win*cos(3*om*t))/fw)^2 + (mean(vd*win*sin(3*om*t))/fw)^2)
  let lh1 = 2*sqrt((mean(vl*win*cos(om*t))/fw)^2 + (mean(vl*win*sin(om*t))/fw)^2)
  let lh2 = 2*sqrt((mean(vl*win*cos(2*om*t))/fw)^2 + (mean(vl*win*sin(2*om*t))/fw)^2)
  let lh3 = 2*sqrt((mean(vl*win*cos(3*om*t))/fw)^2 + (mean(vl*win*sin(3*om*t))/fw)^2)
  let ddc = mean(vd*win)/fw
  let sup = 20*log10(lh2/max(lh1, lh3))
  let sup_dbl = 20*log10(dh2/max(dh1, dh3))
  let h1 = 20*log10(lh1/lh2)
  let h3 = 20*log10(lh3/lh2)
  let dbl_mv = 1000*dh2
  let load_mv = 1000*lh2
  let idbl = -1000*mean(i(vdbl)*win)/fw
  let ibuf = -1000*mean((i(vbuf) + i(vout))*win)/fw
  if lh2 < 1e-3
    let fail = 1
  end

  * tail V_DS - V_DSsat over the measured cycles, at the highest drive of each frequency
  if k = 1 or k = 2 or k = 7 or k = 8
    let m5 = vecmin(@n.xr5.nsg13_lv_nmos[vsat] + 1 - win)
    let m6 = vecmin(@n.xr6.nsg13_lv_nmos[vsat] + 1 - win)
    let m9 = vecmin(@n.xr9.nsg13_lv_nmos[vsat] + 1 - win)
    let m12 = vecmin(@n.xr12.nsg13_lv_nmos[vsat] + 1 - win)
    let margin[0] = min(margin[0], m5)
    let margin[1] = min(margin[1], m6)
    let margin[2] = min(margin[2], m9)
    let margin[3] = min(margin[3], m12)
  end
  if dh2 < 1e-3
    let fail = 1
  end

  if k = 0
    echo "dbl_2f_mv_3g1 = $&dbl_mv"
    echo "load_2f_mv_3g1 = $&load_mv"
    echo "h1_db_3g1 = $&h1"
    echo "h3_db_3g1 = $&h3"
    echo "sup_3g1_db = $&sup"
    echo "sup_dbl_3g1_db = $&sup_dbl"
    echo "dbl_dc_v = $&ddc"
    echo "idd_doubler_ma_3g1 = $&idbl"
    echo "idd_buffer_ma_3g1 = $&ibuf"
  end
  if k = 1
    echo "dbl_2f_mv_5g0 = $&dbl_mv"
    echo "load_2f_mv_5g0 = $&load_mv"
    echo "h1_db_5g0 = $&h1"
    echo "h3_db_5g0 = $&h3"
    echo "sup_5g0_db = $&sup"
    echo "sup_dbl_5g0_db = $&sup_dbl"
    echo "idd_doubler_ma = $&idbl"
    echo "idd_buffer_ma = $&ibuf"
  end
  if k = 2
    echo "dbl_2f_mv_4g0 = $&dbl_mv"
    echo "load_2f_mv_4g0 = $&load_mv"
    echo "h1_db_4g0 = $&h1"
    echo "h3_db_4g0 = $&h3"
    echo "sup_4g0_db = $&sup"
    echo "sup_dbl_4g0_db = $&sup_dbl"
  end
  if k = 3
    echo "sup_tail_plus_db = $&sup"
  end
  if k = 4
    echo "sup_tail_minus_db = $&sup"
  end
  if k = 5
    echo "sup_duty_minus_db = $&sup"
  end
  if k = 6
    echo "sup_duty_plus_db = $&sup"
  end
  if k = 7
    echo "load_2f_mv_5g0_drive320 = $&load_mv"
    echo "dbl_2f_mv_5g0_drive320 = $&dbl_mv"
    echo "sup_5g0_drive320_db = $&sup"
    echo "idd_doubler_ma_drive320 = $&idbl"
    echo "idd_buffer_ma_drive320 = $&ibuf"
  end
  if k = 8
    echo "load_2f_mv_3g1_drive320 = $&load_mv"
    echo "dbl_2f_mv_3g1_drive320 = $&dbl_mv"
    echo "sup_3g1_drive320_db = $&sup"
  end
  let k = k + 1
end

let cell_tail_mv = 1000*min(margin[0], margin[1])
let pre1_tail_mv = 1000*margin[3]
let pre2_tail_mv = 1000*margin[2]
echo "tail_margin_cell_mv = $&cell_tail_mv"
echo "tail_margin_pre1_mv = $&pre1_tail_mv"
echo "tail_margin_pre2_mv = $&pre2_tail_mv"

if fail > 0
  echo "a harmonic measure found no signal"
  quit 1
end

* CPU of the analyses, for the run-time budget
rusage time
.endc
.end
