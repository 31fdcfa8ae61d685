import sys
HDR = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
OFF = {
 'nmos': {'d': (20, -30), 'g': (-20, 0), 's': (20, 30), 'b': (20, 0)},
 'pmos': {'s': (20, -30), 'g': (-20, 0), 'd': (20, 30), 'b': (20, 0)},
 'two': {'p': (0, -30), 'm': (0, 30)},
}
SYM = {'nmos': 'sg13g2_pr/sg13_lv_nmos.sym', 'pmos': 'sg13g2_pr/sg13_lv_pmos.sym',
       'rppd': 'sg13g2_pr/rppd.sym', 'cmim': 'sg13g2_pr/cap_cmim.sym', 'capa': 'capa.sym'}

def cell(title, ports, devices, notes):
    out = [HDR]
    out.append("T {%s} -400 -320 0 0 0.4 0.4 {}\n" % title)
    out.append("T {Typed out by xschem/generate/cco.py. Edit its device lists and rerun it.} -400 -360 0 0 0.2 0.2 {}\n")
    lab = [0]
    def label(x, y, net, right):
        lab[0] += 1
        out.append("C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}\n" % (x, y, 1 if right else 0, lab[0], net))
    for i, (kind, net) in enumerate(ports):
        out.append("C {%s.sym} -400 %d 0 0 {name=p%d lab=%s}\n" % (kind, -240 + 30 * i, i + 1, net))
    col = 0
    row = 0
    for dev in devices:
        if dev is None:
            col, row = 0, row + 1
            continue
        typ, name, nets, attrs = dev[:4]
        x, y = col * 220, row * 220
        col += 1
        if col == 8:
            col, row = 0, row + 1
        if typ in ('nmos', 'pmos'):
            model = 'sg13_lv_' + typ
            out.append("C {%s} %d %d 0 0 {name=%s %s m=1 model=%s spiceprefix=X}\n" % (SYM[typ], x, y, name, attrs, model))
            for pin, net in zip(('d', 'g', 's', 'b'), nets):
                dx, dy = OFF[typ][pin]
                label(x + dx, y + dy, net, dx > 0)
        elif typ == 'rppd':
            out.append("C {%s} %d %d 0 0 {name=%s %s model=rppd body=%s spiceprefix=X b=0 m=1}\n" % (SYM[typ], x, y, name, attrs, nets[2]))
            label(x, y - 30, nets[0], False)
            label(x, y + 30, nets[1], False)
        elif typ == 'cmim':
            out.append("C {%s} %d %d 0 0 {name=%s model=cap_cmim %s m=1 spiceprefix=X}\n" % (SYM[typ], x, y, name, attrs))
            label(x, y - 30, nets[0], False)
            label(x, y + 30, nets[1], False)
        elif typ == 'capa':
            out.append("C {%s} %d %d 0 0 {name=%s m=1 value=%s footprint=1206 device=\"ceramic capacitor\"}\n" % (SYM[typ], x, y, name, attrs))
            label(x, y - 30, nets[0], False)
            label(x, y + 30, nets[1], False)
        if len(dev) > 4 and dev[4]:
            out.append("T {%s} %d %d 0 0 0.2 0.2 {}\n" % (dev[4], x - 40, y + 50))
    for i, n in enumerate(notes):
        out.append("T {%s} -400 %d 0 0 0.25 0.25 {}\n" % (n, (row + 2) * 220 + 40 * i))
    return "".join(out)

def symbol(ports):
    n = len(ports)
    h = 20 * n + 20
    out = ["v {xschem version=3.4.7 file_version=1.2}\n",
           "K {type=subcircuit format=\"@name @pinlist @symname\" template=\"name=x1\"}\n",
           "T {@symname} -60 -20 0 0 0.25 0.25 {}\n", "T {@name} -60 %d 0 0 0.2 0.2 {}\n" % (h - 10)]
    out.append("L 4 -60 -30 60 -30 {}\nL 4 60 -30 60 %d {}\nL 4 60 %d -60 %d {}\nL 4 -60 %d -60 -30 {}\n" % (h - 30, h - 30, h - 30, h - 30))
    for i, (kind, net) in enumerate(ports):
        y = 20 * i - 10
        d = {'ipin': 'in', 'opin': 'out', 'iopin': 'inout'}[kind]
        if kind == 'opin':
            out.append("L 4 60 %d 80 %d {}\n" % (y, y))
            out.append("B 5 77.5 %.1f 82.5 %.1f {name=%s dir=%s}\n" % (y - 2.5, y + 2.5, net, d))
            out.append("T {%s} 55 %d 0 1 0.2 0.2 {}\n" % (net, y - 6))
        else:
            out.append("L 4 -80 %d -60 %d {}\n" % (y, y))
            out.append("B 5 -82.5 %.1f -77.5 %.1f {name=%s dir=%s}\n" % (y - 2.5, y + 2.5, net, d))
            out.append("T {%s} -55 %d 0 0 0.2 0.2 {}\n" % (net, y - 6))
    return "".join(out)
