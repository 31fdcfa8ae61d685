TITLE = "dartune_prescaler: self-biased inverter limiter and CML divide-by-four on the doubler output, off while pre_en is low"
PORTS = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "pre_en"), ("ipin", "in"), ("opin", "clk_div")]
WIRE_NOTE = "CW capacitors are estimated wire loads"

# enable and bias
rppd("RB1", "pre_en", "nb", "0.5e-6", "10e-6", note="5.2k from pre_en, about 135 uA")
nmos("MB", "nb", "nb", "vss", "2u", "0.5u", note="converter tail reference")
rppd("RB2", "en", "nf", "0.5e-6", "10e-6", note="5.2k from en, about 130 uA")
nmos("MBF", "nf", "nf", "vss", "2u", "0.5u", note="own follower reference, the converter closed a loop around the chain through nb")
cmim("CBF", "nf", "vss", "10e-6", "10e-6", note="150 fF, holds nf still")

# follower on dbl
nmos("MF", "vdd", "in", "fs", "8u", "0.13u", ng=4, note="follower, about 4 fF on dbl")
nmos("MFT", "fs", "nf", "vss", "8u", "0.5u", ng=2, note="540 uA, drives the first inverter at 6 GHz")

# limiter, self-biased inverters
# quiet enable for the front end
nmos("MEN1", "enb", "pre_en", "vss", "1u", "0.13u", note="enable buffer")
pmos("MEP1", "enb", "pre_en", "vdd", "2u", "0.13u", note="enable buffer")
nmos("MEN2", "en", "enb", "vss", "2u", "0.13u", note="enable buffer")
pmos("MEP2", "en", "enb", "vdd", "4u", "0.13u", note="holds en at vdd while pre_en bounces with the dividers")
cmim("CE", "en", "vss", "20e-6", "20e-6", note="600 fF")

def stage(k, x, w_n, w_p, note, ng=4):
    a, y, f = "a%d" % k, "y%d" % k, "f%d" % k
    cmim("CC%d" % k, x, a, "10e-6", "10e-6", note="150 fF coupling, settles with RF in 1.5 ns")
    rppd("RF%d" % k, a, y, "0.5e-6", "19e-6", note="10k self-bias at the trip point")
    nmos("MN%d" % k, y, a, f, w_n, "0.13u", ng=ng, note=note)
    pmos("MP%d" % k, y, a, "vdd", w_p, "0.13u", ng=4, note=note)
    nmos("MS%d" % k, f, "en" if k <= 5 else "pre_en", "vss", "16u", "0.13u", ng=8, note="own footer, a shared rail let the chain oscillate")

for k in range(1, 11):
    stage(k, "fs" if k == 1 else "y%d" % (k - 1), "8u", "16u", "gain about 1.45 at 6.2 GHz")
stage(11, "y10", "16u", "8u", "strong NMOS, rests low to hold the offset stage high", ng=8)

# offset stage and clock drivers
nmos("MNO", "yo", "y11", "fo", "8u", "0.13u", ng=4, note="DC-coupled, sized and footed as the chain")
pmos("MPO", "yo", "y11", "vdd", "16u", "0.13u", ng=4, note="trip 75 mV above the rest level of y11 (38 at ss, 115 at ff)")
nmos("MSO", "fo", "pre_en", "vss", "16u", "0.13u", ng=8, note="footer")
pmos("MKO", "yo", "pre_en", "vdd", "0.5u", "0.13u", note="holds yo high when off")
nmos("MNB", "yb", "yo", "vss", "8u", "0.13u", ng=4, note="inverted copy for the pseudo-differential driver")
pmos("MPB", "yb", "yo", "vdd", "16u", "0.13u", ng=4, note="inverted copy")

# clock driver, CMOS to CML
nmos("MDA", "ckn", "yo", "tc", "8u", "0.13u", ng=4, note="clock pair, full switching")
nmos("MDB", "ckp", "yb", "tc", "8u", "0.13u", ng=4, note="clock pair")
nmos("MDT", "tc", "nb", "vss", "8u", "0.5u", ng=2, note="540 uA, never both clocks low as with two inverters")
rppd("RDA", "vdd", "ckp", "1e-6", "3.4e-6", note="load, 0.45 V swing")
rppd("RDB", "vdd", "ckn", "1e-6", "3.4e-6", note="load")

# dividers, resistor tails
def latch(p, clk, clkb, dp, dn, qp, qn, wd, wh, wc, rl, rt, first):
    nmos(p + "S1", qn, dp, p + "s", wd, "0.13u", ng=2, note="sense pair")
    nmos(p + "S2", qp, dn, p + "s", wd, "0.13u", ng=2, note="sense pair")
    nmos(p + "H1", qn, qp, p + "h", wh, "0.13u", ng=4, note="hold pair, loop gain near 2")
    nmos(p + "H2", qp, qn, p + "h", wh, "0.13u", ng=4, note="hold pair")
    nmos(p + "C1", p + "s", clk, p + "t", wc, "0.13u", ng=2, note="clock pair")
    nmos(p + "C2", p + "h", clkb, p + "t", wc, "0.13u", ng=2, note="clock pair")
    if first:
        rppd(p + "LP", "vdd", qp, "1e-6", "%g" % (rl * 1.15), note="load, 15 percent longer to leave the metastable start")
    else:
        rppd(p + "LP", "vdd", qp, "1e-6", "%g" % rl, note="load")
    rppd(p + "LN", "vdd", qn, "1e-6", "%g" % rl, note="load")
    rppd(p + "RT", p + "t", p + "w", "1e-6", "%g" % rt, note="resistor tail saves a level")
    nmos(p + "SW", p + "w", "pre_en", "vss", "8u", "0.13u", ng=2, note="tail switch")

latch("MA", "ckp", "ckn", "bn", "bp", "ap", "an", "4u", "8u", "6u", 4.4e-6, 2e-6, True)
latch("MB", "ckn", "ckp", "ap", "an", "bp", "bn", "4u", "8u", "6u", 4.4e-6, 2e-6, False)
latch("MC", "bp", "bn", "dn", "dp", "cp", "cn", "2u", "4u", "4u", 8e-6, 3e-6, True)
latch("MD", "bn", "bp", "cp", "cn", "dp", "dn", "2u", "4u", "4u", 8e-6, 3e-6, False)

# CML to CMOS
nmos("MK1", "k1", "dp", "tk", "2u", "0.13u", note="converter pair")
nmos("MK2", "ko", "dn", "tk", "2u", "0.13u", note="converter pair")
pmos("MK3", "k1", "k1", "vdd", "2u", "0.13u", note="mirror load")
pmos("MK4", "ko", "k1", "vdd", "2u", "0.13u", note="mirror load")
nmos("MKT", "tk", "nb", "vss", "2u", "0.5u", note="135 uA tail")
pmos("MKD", "ko", "pre_en", "vdd", "0.5u", "0.13u", note="holds clk_div high when off without a current path")
pmos("MKU", "k1", "pre_en", "vdd", "0.5u", "0.13u", note="turns the mirror off with the tails")
nmos("MI1N", "ki", "ko", "vss", "1u", "0.13u", note="restoring inverter")
pmos("MI1P", "ki", "ko", "vdd", "1u", "0.13u", note="restoring inverter")
nmos("MI2N", "clk_div", "ki", "vss", "1u", "0.13u", note="output inverter")
pmos("MI2P", "clk_div", "ki", "vdd", "2u", "0.13u", note="output inverter")

# wire loads
for net, c in [("fs", "3f"), ("y1", "2f"), ("y2", "2f"), ("y3", "2f"), ("y4", "2f"), ("y5", "2f"), ("y6", "2f"),
               ("y7", "2f"), ("y8", "2f"), ("y9", "2f"), ("y10", "2f"), ("y11", "2f"), ("yo", "3f"), ("yb", "2f"), ("ckp", "5f"), ("ckn", "5f"),
               ("ap", "3f"), ("an", "3f"), ("bp", "5f"), ("bn", "5f"), ("cp", "3f"), ("cn", "3f"),
               ("dp", "4f"), ("dn", "4f"), ("ko", "2f"), ("clk_div", "5f")]:
    wire("CW_" + net, net, c)
