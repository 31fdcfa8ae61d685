import sys
PDK = "sg13g2_pr/"
OFF = {
    "nmos": {"g": (-20, 0), "d": (20, -30), "s": (20, 30), "b": (20, 0)},
    "pmos": {"g": (-20, 0), "s": (20, -30), "d": (20, 30), "b": (20, 0)},
    "two": {"p": (0, -30), "m": (0, 30)},
}

def sch(ports, devices, title, generator="xschem/generate/doubler_buffer.py"):
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    out.append("T {%s} -400 -340 0 0 0.4 0.4 {}" % title)
    out.append("T {Typed out by %s from its device list. Edit the list and rerun it.} -400 -300 0 0 0.2 0.2 {}" % generator)
    y = -260
    n = 0
    for kind, lab in ports:
        n += 1
        out.append("C {%s.sym} -400 %d 0 0 {name=p%d lab=%s}" % (kind, y, n, lab))
        y += 40
    lab = 100
    for i, dev in enumerate(devices):
        sym, name, params, pins, note = dev
        col, row = i % 6, i // 6
        x, y = col * 260, row * 260
        if sym in ("sg13_lv_nmos", "sg13_lv_pmos"):
            off = OFF["nmos" if sym.endswith("nmos") else "pmos"]
            full = PDK + sym
        elif sym == "capa":
            off = OFF["two"]
            full = "capa"
        else:
            off = OFF["two"]
            full = PDK + sym
        out.append("C {%s.sym} %d %d 0 0 {name=%s %s}" % (full, x, y, name, params))
        for pin, net in pins.items():
            dx, dy = off[pin]
            lab += 1
            flip = 1 if dx >= 0 else 0
            out.append("C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}" % (x + dx, y + dy, flip, lab, net))
        if note:
            out.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (note, x - 40, y + 60))
    return "\n".join(out) + "\n"

def nmos(name, w, l, ng, d, g, s, b="vss", note=""):
    return ("sg13_lv_nmos", name, "l=%s w=%s ng=%d m=1 model=sg13_lv_nmos spiceprefix=X" % (l, w, ng), {"d": d, "g": g, "s": s, "b": b}, note)

def pmos(name, w, l, ng, d, g, s, b="vdd", note=""):
    return ("sg13_lv_pmos", name, "l=%s w=%s ng=%d m=1 model=sg13_lv_pmos spiceprefix=X" % (l, w, ng), {"d": d, "g": g, "s": s, "b": b}, note)

def res(model, name, w, l, p, m, note=""):
    return (model, name, "w=%s l=%s model=%s body=vss spiceprefix=X b=0 m=1" % (w, l, model), {"p": p, "m": m}, note)

def cmim(name, side, p, m, note=""):
    return ("cap_cmim", name, "model=cap_cmim w=%s l=%s m=1 spiceprefix=X" % (side, side), {"p": p, "m": m}, note)

def wire(name, value, p):
    return ("capa", name, "m=1 value=%s" % value, {"p": p, "m": "vss"}, "")
