# Types out xschem/dartune_prescaler.sch from its device list:
#   python3 xschem/generate/prescaler.py xschem/generate/prescaler_devices.py xschem/dartune_prescaler.sch
import sys

PR = "sg13g2_pr/"
devs = []   # (kind, name, pins, params, note)

def nmos(n, d, g, s, w, l, ng=1, note="", b="vss"):
    devs.append(("nmos", n, dict(D=d, G=g, S=s, B=b), dict(w=w, l=l, ng=ng), note))
def pmos(n, d, g, s, w, l, ng=1, note="", b="vdd"):
    devs.append(("pmos", n, dict(D=d, G=g, S=s, B=b), dict(w=w, l=l, ng=ng), note))
def rppd(n, a, c, w, l, note="", b=0):
    devs.append(("rppd", n, dict(P=a, M=c), dict(w=w, l=l, b=b), note))
def rsil(n, a, c, w, l, note="", b=0):
    devs.append(("rsil", n, dict(P=a, M=c), dict(w=w, l=l, b=b), note))
def cmim(n, a, c, w, l, note=""):
    devs.append(("cmim", n, dict(P=a, M=c), dict(w=w, l=l), note))
def wire(n, a, value):
    devs.append(("capa", n, dict(P=a, M="vss"), dict(value=value), ""))

exec(open(sys.argv[1]).read())

out = []
out.append("v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}")
title = TITLE
out.append("T {%s} -400 -300 0 0 0.4 0.4 {}" % title)
out.append("T {Typed out by xschem/generate/prescaler.py from xschem/generate/prescaler_devices.py. Edit the list and rerun it.} -400 -260 0 0 0.2 0.2 {}")
y = -200
for i, (kind, lab) in enumerate(PORTS):
    out.append("C {%s.sym} -400 %d 0 0 {name=p%d lab=%s}" % (kind, y + 40 * i, i + 1, lab))
pin = 100
def lab(x, y, net, flip):
    global pin
    pin += 1
    out.append("C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}" % (x, y, flip, pin, net))
cols = 8
for k, (kind, n, pins, par, note) in enumerate(devs):
    x = 200 * (k % cols)
    y = 300 * (k // cols)
    if kind in ("nmos", "pmos"):
        model = "sg13_lv_" + kind
        out.append("C {%s%s.sym} %d %d 0 0 {name=%s l=%s w=%s ng=%d m=1 model=%s spiceprefix=X}"
                   % (PR, model, x, y, n, par["l"], par["w"], par["ng"], model))
        off = dict(G=(-20, 0), B=(20, 0))
        off.update(dict(D=(20, -30), S=(20, 30)) if kind == "nmos" else dict(S=(20, -30), D=(20, 30)))
        for p, (dx, dy) in off.items():
            lab(x + dx, y + dy, pins[p], 0 if p == "G" else 1)
    elif kind in ("rppd", "rsil"):
        out.append("C {%s%s.sym} %d %d 0 0 {name=%s w=%s l=%s model=%s body=vss spiceprefix=X b=%d m=1}"
                   % (PR, kind, x, y, n, par["w"], par["l"], kind, par["b"]))
        lab(x, y - 30, pins["P"], 0); lab(x, y + 30, pins["M"], 0)
    elif kind == "cmim":
        out.append("C {%scap_cmim.sym} %d %d 0 0 {name=%s model=cap_cmim w=%s l=%s m=1 spiceprefix=X}"
                   % (PR, x, y, n, par["w"], par["l"]))
        lab(x, y - 30, pins["P"], 0); lab(x, y + 30, pins["M"], 0)
    elif kind == "capa":
        out.append("C {devices/capa.sym} %d %d 0 0 {name=%s m=1 value=%s footprint=1206 device=\"ceramic capacitor\"}"
                   % (x, y, n, par["value"]))
        lab(x, y - 30, pins["P"], 0); lab(x, y + 30, pins["M"], 0)
    if note:
        out.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (note, x - 40, y + 60))
if WIRE_NOTE:
    out.append("T {%s} -400 %d 0 0 0.3 0.3 {}" % (WIRE_NOTE, 300 * ((len(devs) + cols - 1) // cols) + 50))
open(sys.argv[2], "w").write("\n".join(out) + "\n")
