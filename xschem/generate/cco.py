# Types out the CCO core's leaf schematics and symbols: python3 xschem/generate/cco.py
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cco_lib import cell, symbol
X = os.path.dirname(os.path.dirname(os.path.abspath(__file__))) + '/'

def mos(t, n, d, g, s, b, w, l, ng, note=''):
    return (t, n, (d, g, s, b), 'l=%s w=%s ng=%d' % (l, w, ng), note)

def write(name, title, ports, devs, notes):
    open(X + name + '.sch', 'w').write(cell(title, ports, devs, notes))
    open(X + name + '.sym', 'w').write(symbol(ports))

# ---------------- mvb
P = [('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'vtail'), ('ipin', 'vload'), ('ipin', 'trim3'), ('ipin', 'trim2'),
     ('ipin', 'trim1'), ('ipin', 'trim0'), ('ipin', 'en'), ('iopin', 'sp'), ('iopin', 'sn')]
fingers = [('0', 16, 'vload'), ('3', 8, 'g3'), ('2', 4, 'g2'), ('1', 2, 'g1'), ('00', 1, 'g0')]
d = [
 mos('nmos', 'MS1', 'dp', 'dn', 'sp', 'vss', '100u', '0.13u', 10, 'gm at balance sets the loop gain that starts the flip'),
 mos('nmos', 'MS2', 'dn', 'dp', 'sn', 'vss', '100u', '0.13u', 10),
 mos('nmos', 'MT1', 'sp', 'vtail', 'vss', 'vss', '120u', '0.6u', 12, '72 um2 each, estimated sigma(dI/I) 0.6%'),
 mos('nmos', 'MT2', 'sn', 'vtail', 'vss', 'vss', '120u', '0.6u', 12),
 mos('nmos', 'MX1', 'dp', 'dn', 'sx', 'vss', '20u', '0.13u', 4, 'regeneration pair, -gm at the drains keeps balance unstable'),
 mos('nmos', 'MX2', 'dn', 'dp', 'sx', 'vss', '20u', '0.13u', 4),
 mos('nmos', 'MTX', 'sx', 'vtail', 'vss', 'vss', '40u', '0.6u', 4, 'a third of a tail, so -gm follows code and vtune'),
 ('cmim', 'CA', ('sp', 'sn'), 'w=11e-6 l=11e-6', 'timing capacitor, half A'),
 ('cmim', 'CB', ('sn', 'sp'), 'w=11e-6 l=11e-6', 'half B, plates swapped'),
 None]
for side in ('p', 'n'):
    for tag, k, g in fingers:
        d.append(mos('pmos', 'ML%s%s' % (side, tag), 'd' + side, g, 'vdd', 'vdd', '%gu' % (1.2 * k), '0.13u', k,
                     '1.2 um unit fingers, narrow to stay nearer triode' if (side, tag) == ('p', '0') else ''))
    d.append(None)
for bit in '3210':
    d.append(mos('nmos', 'MG%sN' % bit, 'g' + bit, 'trim' + bit, 'vload', 'vss', '1u', '0.13u', 1, 'passes vload' if bit == '3' else ''))
    d.append(mos('pmos', 'MG%sP' % bit, 'g' + bit, 'trim' + bit, 'vdd', 'vdd', '1u', '0.13u', 1, 'parks unused fingers at vdd' if bit == '3' else ''))
d.append(None)
d += [
 mos('pmos', 'MIP', 'enb', 'en', 'vdd', 'vdd', '1u', '0.13u', 1, 'en inverter'),
 mos('nmos', 'MIN', 'enb', 'en', 'vss', 'vss', '0.5u', '0.13u', 1),
 ('rppd', 'RD', ('en', 'ed', 'vss'), 'w=0.5e-6 l=96e-6', 'hold delay, 50k'),
 ('cmim', 'CD', ('ed', 'vss'), 'w=15.3e-6 l=15.3e-6', '0.35 pF, releases about 14 ns after en'),
 mos('pmos', 'MD1P', 'edb', 'ed', 'vdd', 'vdd', '1u', '0.13u', 1),
 mos('nmos', 'MD1N', 'edb', 'ed', 'vss', 'vss', '0.5u', '0.13u', 1),
 mos('pmos', 'MD2P', 'hold', 'edb', 'vdd', 'vdd', '2u', '0.13u', 1),
 mos('nmos', 'MD2N', 'hold', 'edb', 'vss', 'vss', '1u', '0.13u', 1),
 mos('pmos', 'MHOLD', 'sn', 'hold', 'vdd', 'vdd', '20u', '0.13u', 4, 'carries tail 2 and keeps MS2 off until the loop has settled'),
 ('capa', 'CW1', ('sp', 'vss'), '5f', 'estimated wire load'),
 ('capa', 'CW2', ('sn', 'vss'), '5f', 'estimated wire load'),
 ('capa', 'CW3', ('dp', 'vss'), '5f', 'estimated wire load'),
 ('capa', 'CW4', ('dn', 'vss'), '5f', 'estimated wire load'),
]
write('dartune_mvb', 'dartune_mvb: source-coupled multivibrator with trimmed triode loads', P, d,
      ['Every load has 31 fingers on each side, so the drain capacitance does not move with the code.',
       'CW1 to CW4 are estimated wire loads.'])

# ---------------- replica
P = [('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'vtail'), ('ipin', 'vctl'), ('opin', 'vrep'), ('ipin', 'trim3'), ('ipin', 'trim2'),
     ('ipin', 'trim1'), ('ipin', 'trim0'), ('ipin', 'en'), ('opin', 'vload')]
d = [
 mos('nmos', 'MS', 'vrep', 'en', 'rs', 'vss', '50u', '0.13u', 5, 'half of MS1, held on by en'),
 mos('nmos', 'MT', 'rs', 'vtail', 'vss', 'vss', '120u', '0.6u', 12, 'one full mvb tail'),
 mos('nmos', 'MTX', 'rs', 'vtail', 'vss', 'vss', '20u', '0.6u', 2, 'half of the mvb regeneration tail'),
 ('rppd', 'RF', ('vctl', 'vload', 'vss'), 'w=1e-6 l=8e-6', 'vload filter, 2.1k'),
 ('cmim', 'CF', ('vload', 'vdd'), 'w=18e-6 l=18e-6', '0.5 pF to vdd'),
 ('capa', 'CW1', ('vrep', 'vss'), '5f', 'estimated wire load'),
 ('capa', 'CW2', ('vload', 'vss'), '10f', 'estimated wire load, runs to the mvb'),
 None]
for tag, k, g in [('0', 16, 'vctl'), ('3', 8, 'g3'), ('2', 4, 'g2'), ('1', 2, 'g1'), ('00', 1, 'g0')]:
    d.append(mos('pmos', 'ML%s' % tag, 'vrep', g, 'vdd', 'vdd', '%gu' % (0.6 * k), '0.13u', k,
                 'half-width copies of the mvb fingers' if tag == '0' else ''))
d.append(None)
for bit in '3210':
    d.append(mos('nmos', 'MG%sN' % bit, 'g' + bit, 'trim' + bit, 'vctl', 'vss', '1u', '0.13u', 1))
    d.append(mos('pmos', 'MG%sP' % bit, 'g' + bit, 'trim' + bit, 'vdd', 'vdd', '1u', '0.13u', 1))
write('dartune_replica', 'dartune_replica: one mvb side at half width and full tail, switch held on', P, d,
      ['The op-amp outside this cell drives vctl so that vrep sits at vswref.', 'CW1 and CW2 are estimated wire loads.'])

# ---------------- opamp
P = [('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'inp'), ('ipin', 'inn'), ('opin', 'out'), ('ipin', 'en')]
d = [
 mos('pmos', 'MIP', 'enb', 'en', 'vdd', 'vdd', '1u', '0.13u', 1, 'en inverter'),
 mos('nmos', 'MIN', 'enb', 'en', 'vss', 'vss', '0.5u', '0.13u', 1),
 mos('pmos', 'MSW', 'rt', 'enb', 'vdd', 'vdd', '2u', '0.13u', 1, 'bias switch'),
 ('rppd', 'RB', ('rt', 'nb', 'vss'), 'w=0.5e-6 l=29e-6', '15k, about 40 uA'),
 mos('nmos', 'MB', 'nb', 'nb', 'vss', 'vss', '8u', '1u', 2, 'bias diode'),
 mos('nmos', 'MBOFF', 'nb', 'enb', 'vss', 'vss', '1u', '0.13u', 1),
 mos('nmos', 'MTAILA', 'tla', 'nb', 'vss', 'vss', '8u', '1u', 2, 'split tails, 40 uA each for slew'),
 mos('nmos', 'MTAILB', 'tlb', 'nb', 'vss', 'vss', '8u', '1u', 2),
 ('rppd', 'RS', ('tla', 'tlb', 'vss'), 'w=0.5e-6 l=10e-6', '5k degeneration halves gm1 and keeps the slew'),
 None,
 mos('nmos', 'MNA', 'da', 'inn', 'tla', 'vss', '4u', '1u', 1, 'NMOS pair, inputs near 0.8 V'),
 mos('nmos', 'MNB', 'o1', 'inp', 'tlb', 'vss', '4u', '1u', 1),
 mos('pmos', 'MPA', 'da', 'da', 'vdd', 'vdd', '8u', '0.5u', 2),
 mos('pmos', 'MPB', 'o1', 'da', 'vdd', 'vdd', '8u', '0.5u', 2),
 mos('pmos', 'MP2', 'out', 'o1', 'p2s', 'vdd', '16u', '0.3u', 4, 'second stage'),
 mos('pmos', 'MP2EN', 'p2s', 'enb', 'vdd', 'vdd', '16u', '0.13u', 4, 'lets o1 park low with no current'),
 mos('nmos', 'MN2', 'out', 'nb', 'vss', 'vss', '20u', '1u', 4, 'sink 2.5x the bias'),
 ('rppd', 'RZ', ('o1', 'cz', 'vss'), 'w=0.5e-6 l=4e-6', 'nulling resistor'),
 ('cmim', 'CC', ('cz', 'out'), 'w=26e-6 l=26e-6', 'Miller cap, 1.0 pF'),
 None,
 mos('nmos', 'MO1OFF', 'o1', 'enb', 'vss', 'vss', '1u', '0.13u', 1, 'o1 parks low so MP2 starts on'),
 mos('nmos', 'MOUTOFF', 'out', 'enb', 'vss', 'vss', '2u', '0.13u', 1, 'parks the loads fully on'),
]
write('dartune_opamp', 'dartune_opamp: two-stage Miller op-amp with nulling resistor', P, d, [])

# ---------------- vtoi
P = [('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'vtune'), ('ipin', 'trim3'), ('ipin', 'trim2'), ('ipin', 'trim1'),
     ('ipin', 'trim0'), ('ipin', 'en'), ('opin', 'vtail'), ('opin', 'vswref'), ('opin', 'vbias')]
d = [
 mos('pmos', 'MIP', 'enb', 'en', 'vdd', 'vdd', '1u', '0.13u', 1, 'en inverter'),
 mos('nmos', 'MIN', 'enb', 'en', 'vss', 'vss', '0.5u', '0.13u', 1),
 mos('nmos', 'MN1', 'vbn', 'vbn', 'vss', 'vss', '5u', '1u', 1, 'beta multiplier, K = 8'),
 mos('nmos', 'MN2', 'nd2', 'vbn', 'ns2', 'vss', '40u', '1u', 8),
 ('rppd', 'R1', ('ns2', 'vss', 'vss'), 'w=1e-6 l=22e-6', '5.7k, 26 uA a branch'),
 mos('pmos', 'MP1', 'nd2', 'nd2', 'vdd', 'vdd', '10u', '1u', 2),
 mos('pmos', 'MP2', 'vbn', 'nd2', 'vdd', 'vdd', '10u', '1u', 2),
 None,
 mos('pmos', 'MSP', 'st', 'enb', 'vdd', 'vdd', '0.5u', '4u', 1, 'start-up'),
 mos('nmos', 'MSN', 'st', 'vbn', 'vss', 'vss', '1u', '0.13u', 1),
 mos('nmos', 'MSOFF', 'st', 'enb', 'vss', 'vss', '0.5u', '0.13u', 1),
 mos('nmos', 'MST', 'nd2', 'st', 'vbn', 'vss', '4u', '0.13u', 1),
 mos('pmos', 'MBPOFF', 'nd2', 'en', 'vdd', 'vdd', '1u', '0.13u', 1),
 mos('nmos', 'MBNOFF', 'vbn', 'enb', 'vss', 'vss', '1u', '0.13u', 1),
 None,
 mos('pmos', 'MPVB', 'vbias', 'nd2', 'vdd', 'vdd', '20u', '1u', 4, '2x a branch'),
 mos('nmos', 'MNVB', 'vbias', 'vbias', 'vss', 'vss', '4u', '1u', 2, 'the vbias reference diode'),
 mos('nmos', 'MVBOFF', 'vbias', 'enb', 'vss', 'vss', '1u', '0.13u', 1),
 ('rppd', 'RSW', ('vdd', 'vswref', 'vss'), 'w=1e-6 l=25e-6', '6.5k, V_sw near 0.4 V'),
 mos('nmos', 'MNSW', 'vswref', 'vbias', 'vss', 'vss', '4u', '1u', 2),
 None,
 mos('pmos', 'MP0', 'xin', 'nd2', 'vdd', 'vdd', '5u', '1u', 1, 'I_0, half a branch'),
 ('rppd', 'RIN', ('vtune', 'xin', 'vss'), 'w=0.5e-6 l=40e-6', '21k tuning input'),
 mos('nmos', 'MNEN', 'xin', 'en', 'gin', 'vss', '4u', '0.13u', 1),
 mos('nmos', 'MNIN', 'gin', 'gin', 'vss', 'vss', '5u', '0.5u', 1),
 mos('nmos', 'MNINOFF', 'gin', 'enb', 'vss', 'vss', '1u', '0.13u', 1),
 mos('nmos', 'MNM', 'vbr', 'gin', 'vss', 'vss', '5u', '0.5u', 1),
 mos('nmos', 'MNX', 'vbr', 'vtune', 'nxs', 'vss', '2u', '0.13u', 1, 'adds current above about 0.5 V'),
 mos('nmos', 'MNXEN', 'nxs', 'en', 'nxr', 'vss', '2u', '0.13u', 1),
 ('rppd', 'RX', ('nxr', 'vss', 'vss'), 'w=0.5e-6 l=67e-6', '35k'),
 mos('pmos', 'MPR', 'vbr', 'vbr', 'vdd', 'vdd', '8u', '0.5u', 8, '8 units'),
 mos('pmos', 'MBROFF', 'vbr', 'en', 'vdd', 'vdd', '1u', '0.13u', 1),
 None,
]
legs = [('16', 16, 'enb', 'a16', '8u', 4), ('8', 8, 'tb3', 'a8', '4u', 2), ('4', 4, 'tb2', 'a4', '2u', 1),
        ('2', 2, 'tb1', 'a2', '1u', 1), ('1', 1, 'tb0', 'a1', '0.5u', 1)]
for tag, k, sw, a, wsw, ngsw in legs:
    d.append(mos('pmos', 'ML' + tag, a, 'vbr', 'vdd', 'vdd', '%du' % k, '0.5u', k, '1 um units, short to start fast' if tag == '16' else ''))
    d.append(mos('pmos', 'MSW' + tag, 'xt', sw, a, 'vdd', wsw, '0.13u', ngsw, 'series switch' if tag == '16' else ''))
d.append(None)
for bit in '3210':
    d.append(mos('pmos', 'MI%sP' % bit, 'tb' + bit, 'trim' + bit, 'vdd', 'vdd', '1u', '0.13u', 1))
    d.append(mos('nmos', 'MI%sN' % bit, 'tb' + bit, 'trim' + bit, 'vss', 'vss', '0.5u', '0.13u', 1))
d.append(None)
d += [
 mos('nmos', 'MND', 'xt', 'vtail', 'vss', 'vss', '12.6u', '0.6u', 2, 'tail diode, 1:9.5 to a tail'),
 mos('nmos', 'MNF', 'vdd', 'xt', 'vtail', 'vss', '8u', '0.5u', 2, 'follower charges the tail gates'),
 mos('nmos', 'MNK', 'vtail', 'vbias', 'vss', 'vss', '4u', '1u', 2),
 mos('nmos', 'MXTOFF', 'xt', 'enb', 'vss', 'vss', '1u', '0.13u', 1),
 mos('nmos', 'MVTOFF', 'vtail', 'enb', 'vss', 'vss', '1u', '0.13u', 1),
 ('capa', 'CW1', ('vtail', 'vss'), '20f', 'estimated wire load, runs to the core'),
 ('capa', 'CW2', ('vswref', 'vss'), '10f', 'estimated wire load'),
 ('capa', 'CW3', ('vbias', 'vss'), '10f', 'estimated wire load'),
]
write('dartune_vtoi', 'dartune_vtoi: open-loop V-to-I, trim legs, tail and swing references', P, d,
      ['MNX adds current only at the top of vtune, to offset the frequency compression of the mvb there.',
       'CW1 to CW3 are estimated wire loads.'])
print('written')
