dartune chain: whole IP with its calibration logic, calibrated band
.include $ROOT/spice/dartune_core.spice
.include $ROOT/spice/dartune_logic.spice
.include $ROOT/spice/dartune_top.spice

* supply
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.05

* 100 MHz reference through 50 ohm
vref ref_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rref ref_source clk_ref 50

* reset released at 20 ns
vreset reset_source 0 pwl(0 0 20n 0 20.1n {vdd})
rreset reset_source rst_n 1k

* tuning input: mid-range for calibration, then bottom and top
vtune tune_source 0 pwl(0 0.6 430n 0.6 431n 0.2 460n 0.2 461n 1.0)
rtune tune_source vtune 1k

xdut vdd 0 vtune clk_ref rst_n rf_out cal_done trim3 trim2 trim1 trim0 dartune_top

* off-chip output network: pad, Q 10 choke to vdd, 50 ohm through 10 pF
cpad rf_out 0 200f
rchoke vdd choke 25.1
lchoke choke rf_out 10n
ccouple rf_out load 10p
rload load 0 50

.control
set num_threads=1

* The windows are read to 1%; reltol 1e-3 moves their frequencies by 0.1% and
* halves the run against the configuration's 1e-4.
option reltol=1e-3
save v(load) v(cal_done) v(trim3) v(trim2) v(trim1) v(trim0)
* keep only the last 90 ns, which hold every window of the figures
tran 2p 490n 400n 5p
meas tran cal_done_level find v(cal_done) at=420n
let code = (v(trim3) gt 0.6) * 8 + (v(trim2) gt 0.6) * 4 + (v(trim1) gt 0.6) * 2 + (v(trim0) gt 0.6)
meas tran trim_code find code at=420n
print cal_done_level trim_code
linearize v(load)
wrdata chain_out.dat v(load)

* CPU of the analyses, for the run-time budget
rusage time
.endc
.end
