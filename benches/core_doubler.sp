dartune core_doubler: the doubler alone, 2f at dbl from a 180 mV plate triangle at f_c 2.0 GHz
.include $ROOT/build/xschem/dartune_buffer.spice
.include $ROOT/build/xschem/dartune_prescaler.spice

.param fc=2.0g amp=0.18 plate=0.6 edge=30p
.param per={1/fc} half={0.5/fc}

vdd vdd 0 {vdd}

* vbias diode as in the vtoi
ibias vdd vbias 52u
xmbias vbias vbias 0 0 sg13_lv_nmos w=4u l=1u ng=2 m=1

ven en_src 0 pwl(0 0 1n 0 1.05n {vdd})
ren en_src en 200

* plate sawtooths in opposite phase through 300 ohm; their difference is a triangle of +-amp
vsp sp_src 0 pwl(0 {plate-amp} {edge} {plate} {half} {plate} {half+edge} {plate+amp} {per} {plate-amp}) r=0
vsn sn_src 0 pwl(0 {plate} {edge} {plate+amp} {half} {plate-amp} {half+edge} {plate} {per} {plate}) r=0
rsp sp_src sp 300
rsn sn_src sn 300

xdbl vdd 0 vbias en sp sn dbl dartune_doubler

* next stages on dbl: buffer on, prescaler off
xbuf vdd 0 en dbl rf_out dartune_buffer
xpre vdd 0 0 vbias dbl clk_div dartune_prescaler
cpad rf_out 0 200f
lchoke vdd choke 10n
rchoke choke rf_out 25.1
cblock rf_out load 10p
rload load 0 50

.control
set num_threads=1
tran 2p 25n 15n
linearize v(dbl)
let t = time
let om = 2*pi*2.0e9
let vd = v(dbl)
let h2 = 2*sqrt(mean(vd*cos(2*om*t))^2 + mean(vd*sin(2*om*t))^2)
let h1 = 2*sqrt(mean(vd*cos(om*t))^2 + mean(vd*sin(om*t))^2)
let h3 = 2*sqrt(mean(vd*cos(3*om*t))^2 + mean(vd*sin(3*om*t))^2)
let dbl_2f_mv = 1000*h2
let dbl_1f_mv = 1000*h1
let dbl_3f_mv = 1000*h3
let sup_db = 20*log10(h2/max(h1, h3))
print dbl_2f_mv dbl_1f_mv dbl_3f_mv sup_db
.endc
.end
