import os
import sys
XSCHEM = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from doubler_buffer_lib import *

dbl_ports = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "vbias"), ("ipin", "en"), ("ipin", "sp"), ("ipin", "sn"), ("opin", "dbl")]
dbl = [
    pmos("MI1", "1u", "0.13u", 1, "enb", "en", "vdd", note="enable inverter"),
    nmos("MI2", "0.5u", "0.13u", 1, "enb", "en", "vss"),
    nmos("MSW", "4u", "0.13u", 1, "vbias", "en", "vt", note="passes vbias, no DC current"),
    nmos("MOFF", "1u", "0.13u", 1, "vt", "enb", "vss", note="tails off while en is low"),
    nmos("MNR", "4u", "1u", 2, "pd", "vt", "vss", note="50 uA, copy of the vbias diode"),
    pmos("MP1", "8u", "0.5u", 2, "pd", "pd", "vdd"),
    pmos("MP2", "64u", "0.5u", 16, "vg", "pd", "vdd", note="400 uA into the gate-bias replica, charges the coupling caps at enable"),
    pmos("MP3", "32u", "0.5u", 8, "nt", "pd", "vdd", note="200 uA into the local tail diode"),
    pmos("MPU", "1u", "0.13u", 1, "pd", "en", "vdd", note="mirror off while en is low"),
    nmos("MT", "16u", "1u", 8, "nt", "nt", "vss", note="local tail reference, keeps 2 pF of tail gate off vbias"),
    nmos("MTOFF", "1u", "0.13u", 1, "nt", "enb", "vss"),
    nmos("MR", "38.4u", "0.13u", 8, "vg", "vg", "sr", note="large-device density at rest"),
    res("rppd", "RS", "2e-6", "5.6e-6", "sr", "vss", note="750 ohm, puts the tail drains near 0.3 V"),
    cmim("CIP", "14.2e-6", "sp", "ip", note="0.3 pF, 6x the preamp gate"),
    cmim("CIN", "14.2e-6", "sn", "in"),
    res("rppd", "RIP", "1e-6", "11e-6", "vg", "ip", note="3k gate bias, passes 0.9 of the plate swing at 1.55 GHz"),
    res("rppd", "RIN", "1e-6", "11e-6", "vg", "in"),
    nmos("M7", "40u", "0.13u", 10, "on", "ip", "sa", note="preamp pair, 0.6 mA a side"),
    nmos("M8", "40u", "0.13u", 10, "op", "in", "sa"),
    nmos("M9", "100u", "1u", 50, "sa", "nt", "vss", note="preamp tail 1.25 mA"),
    res("rsil", "RPA", "1e-6", "113e-6", "vdd", "on", note="800 ohm, plate to cell gate gain 1.5 to 1.6"),
    res("rsil", "RPB", "1e-6", "113e-6", "vdd", "op"),
    cmim("CCP", "18.3e-6", "op", "gp", note="0.5 pF, 7x the cell gate"),
    cmim("CCN", "18.3e-6", "on", "gn"),
    res("rppd", "RBP", "1e-6", "4.4e-6", "vg", "gp", note="1.2k gate bias"),
    res("rppd", "RBN", "1e-6", "4.4e-6", "vg", "gn"),
    nmos("M1", "88u", "0.13u", 22, "dl", "gp", "s1", note="large, 11 x 8 um"),
    nmos("M4", "8u", "0.13u", 2, "dbl", "gn", "s1", note="small, drives dbl"),
    nmos("M2", "8u", "0.13u", 2, "dbl", "gp", "s2", note="small, drives dbl"),
    nmos("M3", "88u", "0.13u", 22, "dl", "gn", "s2", note="large"),
    nmos("M5", "80u", "1u", 40, "s1", "nt", "vss", note="1 mA tail, 80 um2 for matching"),
    nmos("M6", "80u", "1u", 40, "s2", "nt", "vss", note="1 mA tail"),
    res("rsil", "RL", "0.5e-6", "93.5e-6", "vdd", "dbl", note="1.3k load of the small drains, dbl near 0.86 V when driven"),
    res("rsil", "RL2", "2e-6", "56e-6", "vdd", "dl", note="200 ohm load of the large drains"),
    wire("CW1", "5f", "dbl"),
    wire("CW2", "3f", "gp"),
    wire("CW3", "3f", "gn"),
    wire("CW4", "3f", "op"),
    wire("CW5", "3f", "on"),
]

buf_ports = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "en"), ("ipin", "in"), ("opin", "rf_out")]
buf = [
    pmos("MI1", "1u", "0.13u", 1, "enb", "en", "vdd", note="enable inverter"),
    nmos("MI2", "0.5u", "0.13u", 1, "enb", "en", "vss"),
    pmos("MPS", "10u", "0.13u", 2, "rt", "enb", "vdd", note="reference switch"),
    res("rppd", "RREF", "1e-6", "6.1e-6", "rt", "nb", note="1.6k sets about 300 uA, enough to charge the coupling caps fast"),
    nmos("MB", "6u", "0.13u", 2, "nb", "nb", "vss", note="reference diode, 50 uA/um"),
    nmos("MBO", "1u", "0.13u", 1, "nb", "enb", "vss", note="mirrors off while en is low"),
    nmos("MF", "20u", "0.13u", 4, "vdd", "in", "fo", note="follower, keeps dbl light"),
    nmos("MFS", "20u", "0.13u", 4, "fo", "nb", "vss", note="1 mA follower sink"),
    cmim("C1", "23e-6", "fo", "pg", note="0.8 pF"),
    res("rppd", "RB1", "1e-6", "11.4e-6", "nb", "pg", note="3k gate bias, settles in 15 ns"),
    nmos("MP", "50u", "0.13u", 10, "pre", "pg", "vss", note="pre-stage 2.5 mA"),
    res("rsil", "RP", "2e-6", "52e-6", "vdd", "pre", note="185 ohm, pre near 0.74 V"),
    cmim("C2", "25.8e-6", "pre", "og", note="1 pF"),
    res("rppd", "RB2", "1e-6", "7.5e-6", "nb", "og", note="2k gate bias"),
    nmos("MO", "130u", "0.13u", 26, "oc", "og", "vss", note="output 6.5 mA at 50 uA/um"),
    nmos("MC", "130u", "0.13u", 26, "rf_out", "vdd", "oc", note="cascode, open drain"),
    wire("CW1", "3f", "fo"),
    wire("CW2", "5f", "pre"),
    wire("CW3", "5f", "og"),
]

open(os.path.join(XSCHEM, "dartune_doubler.sch"), "w").write(sch(dbl_ports, dbl, "dartune_doubler: unbalanced Gilbert doubler, output from the small devices"))
open(os.path.join(XSCHEM, "dartune_buffer.sch"), "w").write(sch(buf_ports, buf, "dartune_buffer: follower, pre-stage and open-drain cascode"))
