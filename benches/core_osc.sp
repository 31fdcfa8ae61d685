dartune core_osc: the multivibrator and replica with their bias, at code 8 and vtune 0.6 V
.include $ROOT/build/xschem/dartune_vtoi.spice
.include $ROOT/build/xschem/dartune_opamp.spice

vdd vdd 0 {vdd}
vtn vtn 0 0.6
rtn vtn vtune 1k
ven enn 0 pulse({vdd} 0 2n 50p 50p 1u 2u)
xien en enn vdd 0 sg13g2_inv_1
vt3 t3r 0 0
vt2 t2r 0 {vdd}
vt1 t1r 0 {vdd}
vt0 t0r 0 {vdd}
xi3 trim3 t3r vdd 0 sg13g2_inv_1
xi2 trim2 t2r vdd 0 sg13g2_inv_1
xi1 trim1 t1r vdd 0 sg13g2_inv_1
xi0 trim0 t0r vdd 0 sg13g2_inv_1

* bias, replica loop and multivibrator as in dartune_core, doubler on the plates
xv vdd 0 vtune trim3 trim2 trim1 trim0 en vtail vswref vbias dartune_vtoi
xmvb vdd 0 vtail vload trim3 trim2 trim1 trim0 en sp sn dartune_mvb
xrep vdd 0 vtail vctl vrep trim3 trim2 trim1 trim0 en vload dartune_replica
xop vdd 0 vrep vswref vctl en dartune_opamp
xdbl vdd 0 vbias en sp sn dbl dartune_doubler
rdbl vdd dbl 1k

.control
set num_threads=1
save v(sp) v(sn) v(vrep) v(vswref) v(vload)
tran 2p 50n 0 2p
let vc = v(sp) - v(sn)
meas tran first when vc=0 rise=3 from=30n
meas tran last when vc=0 rise=8 from=30n
meas tran peak max vc from=30n to=50n
meas tran trough min vc from=30n to=50n
meas tran vrep_avg avg v(vrep) from=30n to=50n
meas tran vref_avg avg v(vswref) from=30n to=50n
let fc_ghz = 5 / (last - first) / 1e9
let plate_mv = 500 * (peak - trough)
let rep_err_mv = 1000 * abs(vrep_avg - vref_avg)
print fc_ghz plate_mv rep_err_mv
.endc
.end
