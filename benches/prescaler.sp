dartune_prescaler: division by four of a weak doubled wave, and no edges with the input still

.param fin=4e9 famp=0.05 fdc={vdd-0.32} pre=1

* prescaler supply apart from the bias and the load, for the current figures
Vpre vdd_pre 0 {vdd}
Vdd vdd 0 {vdd}

* enable from a CMOS driver, rising at 1 ns
Ven en_source 0 pwl(0 0 1n 0 1.05n {pre*vdd})
Ren en_source pre_en 200

* the doubler output through its 1.5 kohm source
Vin dbl 0 dc {fdc} sin({fdc} {famp} {fin})
Rin dbl in 1.5k

* vbias from the constant-gm reference in the vtoi, code 8, vtune 0.6 V
Vtune vtune 0 0.6
xvtoi vdd 0 vtune vdd 0 0 0 vdd vtail vswref vbias dartune_vtoi

Xpre vdd_pre 0 pre_en vbias in clk_div dartune_prescaler

* load: a standard-cell flip-flop toggling on clk_div
Xtoggle q qn clk_div qn vdd vdd 0 sg13g2_dfrbp_1

.control
set num_threads=1
save v(clk_div) v(q) i(Vpre)

* Each tran makes a new plot, so constants are set here and results kept in variables.
let start = 10n
let stop = 50n
let supply = @Vdd[dc]
let threshold = supply / 2

* runs: frequency, peak amplitude and DC level at dbl (0 keeps vdd - 0.32 V)
* The need and top runs follow the supply: 6.05 and 6.5 GHz at 1.08 V, 6.9 and
* 8.0 GHz at 1.2 V, 7.7 and 8.0 GHz at 1.32 V.
let need_ghz = 6.9
let top_ghz = 8.0
if supply lt 1.14
  let need_ghz = 6.05
  let top_ghz = 6.5
end
if supply gt 1.26
  let need_ghz = 7.7
end
compose frequencies values 3.1e9 4.0e9 5.0e9 6.0e9 0 0 3.1e9 6.0e9
compose amplitudes values 0.05 0.05 0.05 0.05 0.05 0.05 0.25 0.05
compose levels values 0 0 0 0 0 0 1.0 0.75
let frequencies[4] = need_ghz * 1e9
let frequencies[5] = top_ghz * 1e9

foreach run 0 1 2 3 4 5 6 7
  set wrong$run = refused
  let frequency = frequencies[$run]
  let amplitude = amplitudes[$run]
  let level = levels[$run]
  if level eq 0
    let level = supply - 0.32
  end
  alterparam fin = $&frequency
  alterparam famp = $&amplitude
  alterparam fdc = $&level
  reset
  tran 2p $&stop 0 2p
  let last = time[length(time) - 1]
  if last lt stop * 0.999
    echo "run $run refused: the transient ended at $&last s"
  else
    let period = 1 / frequency

    * rising edges of clk_div after the counting start, each period four input periods
    let points = length(time)
    let rising = (v(clk_div)[1,points-1] gt threshold) - (v(clk_div)[0,points-2] gt threshold)
    let counted = time[1,points-1] gt start
    let edges = mean((rising gt 0.5) * counted) * length(rising)
    let wrong = 0
    let previous = -1
    let k = 1
    while k le edges
      let edge = -1
      meas tran edge when v(clk_div)=$&threshold rise=$&k td=$&start > /dev/null
      if edge lt 0
        let wrong = wrong + 1
      else
        if previous gt 0
          if abs(edge - previous - 4 * period) gt 0.25 * period
            let wrong = wrong + 1
          end
        end
      end
      let previous = edge
      let k = k + 1
    end
    let expected = floor((stop - start) / (4 * period)) - 1
    if edges - 1 lt expected
      let wrong = wrong + expected - max(edges - 1, 0)
    end
    set wrong$run = "$&wrong"

    * at 4.0 GHz: current, levels and toggles at the flip-flop, settling from enable
    if $run eq 1
      let supply_ma = -mean(i(Vpre)[1,points-1] * counted) / mean(counted) * 1000
      let clk_low_v = vecmin(v(clk_div)[1,points-1] + (1 - counted) * 10)
      let clk_high_v = vecmax(v(clk_div)[1,points-1] * counted)
      let q_rising = (v(q)[1,points-1] gt threshold) - (v(q)[0,points-2] gt threshold)
      let q_edges = mean((q_rising gt 0.5) * counted) * length(q_rising)
      let toggles_ok = 0
      if abs(2 * q_edges - edges) le 1
        let toggles_ok = 1
      end
      set supply_ma = "$&supply_ma"
      set clk_low_v = "$&clk_low_v"
      set clk_high_v = "$&clk_high_v"
      set toggles_ok = "$&toggles_ok"

      * settled from the first edge after which every period is right
      let all_edges = mean(rising gt 0.5) * length(rising)
      let settled_at = -1
      let previous = -1
      let k = 1
      while k le all_edges
        let edge = -1
        meas tran edge when v(clk_div)=$&threshold rise=$&k td=1n > /dev/null
        if previous gt 0
          if abs(edge - previous - 4 * period) gt 0.25 * period
            let settled_at = -1
          else
            if settled_at lt 0
              let settled_at = previous
            end
          end
        end
        let previous = edge
        let k = k + 1
      end
      if settled_at gt 0
        let settle_ns = (settled_at - 1n) * 1e9
        set settle_ns = "$&settle_ns"
      end
    end
  end
end

* input held still: no edge of clk_div once the bias has settled
set still_edges = refused
let still_level = supply - 0.32
alterparam famp = 0
alterparam fdc = $&still_level
reset
tran 2p $&stop 0 2p
let last = time[length(time) - 1]
if last ge stop * 0.999
  let points = length(time)
  let changes = abs((v(clk_div)[1,points-1] gt threshold) - (v(clk_div)[0,points-2] gt threshold))
  let counted = time[1,points-1] gt start
  let still_edges = mean(changes * counted) * length(changes)
  set still_edges = "$&still_edges"
end

* prescaler off, input running
set off_ua = refused
alterparam pre = 0
alterparam famp = 0.05
alterparam fin = 4e9
reset
tran 5p 10n 0 20p
let last = time[length(time) - 1]
if last ge 10n * 0.999
  let counted = time gt 5n
  let off_ua = -mean(i(Vpre) * counted) / mean(counted) * 1e6
  set off_ua = "$&off_ua"
end

* figures; a refused one names its run and is not printed as a number
echo "need_ghz = $&need_ghz"
echo "top_ghz = $&top_ghz"
echo "wrong_3g1 = $wrong0"
echo "wrong_4g0 = $wrong1"
echo "wrong_5g0 = $wrong2"
echo "wrong_6g0 = $wrong3"
echo "wrong_need = $wrong4"
echo "wrong_top = $wrong5"
echo "wrong_3g1_large = $wrong6"
echo "wrong_6g0_low_dc = $wrong7"
echo "still_edges = $still_edges"
echo "off_ua = $off_ua"
if $?supply_ma
  echo "supply_ma = $supply_ma"
  echo "clk_low_v = $clk_low_v"
  echo "clk_high_v = $clk_high_v"
  echo "toggles_ok = $toggles_ok"
else
  echo "supply_ma = refused"
end
if $?settle_ns
  echo "settle_ns = $settle_ns"
else
  echo "settle_ns = refused"
end

* CPU of the analyses, for the run-time budget
rusage time
.endc
.end
