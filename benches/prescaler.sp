dartune_prescaler: division by four of a weak doubled wave, and no edges with the input still

.param fin=4e9 famp=0.03 pre=1

* supplies, enable and the doubler output as a 1.5 kohm source
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}
Vpre pre_source 0 {pre*vdd}
Rpre pre_source pre_en 1k
Vin dbl 0 dc {vdd-0.32} sin({vdd-0.32} {famp} {fin})
Rin dbl in 1.5k

* vbias diode as in the vtoi
ibias vdd vbias 52u
xmbias vbias vbias 0 0 sg13_lv_nmos w=4u l=1u ng=2 m=1

Xpre vdd 0 pre_en vbias in clk_div dartune_prescaler

* load: the calibration logic's input inverter
XLn load clk_div 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XLp load clk_div vlogic vlogic sg13_lv_pmos w=1u l=0.13u ng=1 m=1

.control
set num_threads=1
save v(clk_div) i(Vdd)
let start = 10n
let window = 50n
let supply_ma = -1
let still_edges = -1
let off_ua = -1

* division at each frequency and drive level
let wrong_3g1 = 0
let wrong_4g0 = 0
let wrong_6g0 = 0
let index = 0
foreach frequency 3.1e9 4.0e9 6.0e9
  foreach amplitude 0.03
    alterparam fin = $frequency
    alterparam famp = $amplitude
    reset
    tran 2p 60n 0 2p
    let threshold = {vdd} / 2
    let period = 1 / $frequency
    let points = length(time)
    let rising = (v(clk_div)[1,points-1] gt threshold) - (v(clk_div)[0,points-2] gt threshold)
    let counted = time[1,points-1] gt start
    let edges = mean((rising gt 0.5) * counted) * length(rising)

    * every period between counted edges must be four input periods
    let wrong = 0
    let k = 1
    let previous = 0
    while k le edges
      let edge = -1
      meas tran edge when v(clk_div)=threshold rise=$&k td=$&start > /dev/null
      if edge lt 0
        let wrong = wrong + 1
      end
      if k gt 1 and previous ge 0
        if abs(edge - previous - 4 * period) gt 0.5 * period
          let wrong = wrong + 1
        end
      end
      let previous = edge
      let k = k + 1
    end
    let expected = floor(window / (4 * period)) - 1
    if edges - 1 lt expected
      let wrong = wrong + expected - (edges - 1)
    end
    echo "division at $frequency Hz, $amplitude V peak: $&edges edges, $&wrong wrong periods"

    if index lt 1
      let wrong_3g1 = wrong_3g1 + wrong
    else
      if index lt 2
        let wrong_4g0 = wrong_4g0 + wrong
      else
        let wrong_6g0 = wrong_6g0 + wrong
      end
    end
    if index eq 1
      let supply_ma = -mean(i(Vdd)) * 1000
    end
    let index = index + 1
  end
end

* input held still: both edges of clk_div count once the dividers have left their start
alterparam famp = 0
reset
tran 1.5p 35n 0 5p
let threshold = {vdd} / 2
let points = length(time)
let changes = abs((v(clk_div)[1,points-1] gt threshold) - (v(clk_div)[0,points-2] gt threshold))
let counted = time[1,points-1] gt start
let still_edges = mean(changes * counted) * length(changes)

* prescaler off
alterparam pre = 0
reset
tran 5p 5n 0 20p
let off_ua = -mean(i(Vdd)) * 1e6

print wrong_3g1 wrong_4g0 wrong_6g0 still_edges supply_ma off_ua
rusage totcputime

* CPU of the analyses, for the run-time budget
rusage time
.endc
.end
