# houmz_out layout
import math
import os
import sys

import pya

# device sizes (cells/houmz_out.spice as at 681497e)
NPN = {
    'Q1': 8, 'Q2': 10, 'Q3': 10, 'QT': 10,
    'QX1': 2, 'QX2': 2, 'QTX': 2,
    'QY1': 5, 'QY2': 5, 'QY3': 5, 'QTY': 5,
    'QR': 1, 'QH': 1, 'QD1': 1, 'QD2': 1, 'QD3': 1, 'QF2': 4,
}
COPIES = {'Q1': 4, 'Q2': 3, 'Q3': 3, 'QT': 2}
RPPD = {
    'RBT': (25, 4.54), 'RE': (40, 0.9), 'REA': (2, 7.4), 'RT': (60, 0.73),
    'RR': (1, 9.79), 'RRC': (1, 19.1), 'RH': (1, 3.6), 'RPD': (1, 7.4),
    'RXE': (2, 0.86), 'RX2': (4, 1.27), 'RTX': (6, 0.73),
    'RYE': (6, 0.61), 'RY3': (6, 1.6), 'RTY': (15, 0.73),
    'RB2': (1, 3.6), 'RB3': (1, 3.6),
    'RLT': (30, 4.45), 'RD1': (1, 12.4), 'RD2': (1, 12.2), 'RCF2': (8, 1.27), 'RLB': (2, 21.3),
}
CMIM = {'CB2M': 20, 'CB3M': 20, 'CN2': 20, 'CT3': 30, 'CT2': 30, 'CD2': 10, 'CD3': 5}

# wire widths from the kit's limits (Metal2-5 2 mA/um, TopMetal1 15 mA/um, Via 0.4 mA,
# TopVia1 1.4 mA, rppd 1.2 mA/um)
TRACK = 4.0         # Metal5 under TopMetal1: 54 mA peak needs 3.6 um of TopMetal1
LANE = 1.0          # signal and bias lanes, 2 mA at most
GND_LANE = 12.0     # periphery return, about 22 mA of aux tails, ladder and reference
HEAVY_TRACK = {'t3': 11.0, 'vcco': 11.0, 't2': 5.0, 'gnd': 12.0, 'tb': 1.0}

L = {'M1': (8, 0), 'V1': (19, 0), 'M2': (10, 0), 'V2': (29, 0), 'M3': (30, 0), 'V3': (49, 0),
     'M4': (50, 0), 'V4': (66, 0), 'M5': (67, 0), 'TV1': (125, 0), 'TM1': (126, 0)}
METALS = ['M1', 'M2', 'M3', 'M4', 'M5', 'TM1']
VIAS = {('M1', 'M2'): 'V1', ('M2', 'M3'): 'V2', ('M3', 'M4'): 'V3', ('M4', 'M5'): 'V4',
        ('M5', 'TM1'): 'TV1'}

# load the kit's PCells
base = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2/libs.tech/klayout/python')
sys.path += [base, os.path.join(base, 'pycell4klayout-api/source/python')]
import sg13g2_pycell_lib  # noqa: E402,F401

ly = pya.Layout()
ly.technology_name = 'sg13g2'
ly.dbu = 0.001
top = ly.create_cell('houmz_out')
layer = {k: ly.layer(*v) for k, v in L.items()}
label_layer = {k: ly.layer(v[0], 25) for k, v in L.items() if k in METALS}


def snap(v):
    return round(v / 0.005) * 0.005


def rect(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)),
                                            snap(max(x0, x1)), snap(max(y0, y1))))


def vias(lower, upper, x0, y0, x1, y1, margin_y=None):
    # every via sits on one global grid, so arrays that overlap share their vias
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    if upper == 'TM1':
        size, pitch, margin = 0.42, 0.84, 0.42
    else:
        size, pitch, margin = 0.19, 0.48, 0.06
    my = margin if margin_y is None else margin_y
    nx0, nx1 = math.ceil((x0 + margin) / pitch - 1e-6), math.floor((x1 - margin - size) / pitch + 1e-6)
    ny0, ny1 = math.ceil((y0 + my) / pitch - 1e-6), math.floor((y1 - my - size) / pitch + 1e-6)
    xs = [i * pitch for i in range(nx0, nx1 + 1)]
    ys = [j * pitch for j in range(ny0, ny1 + 1)]
    # a narrow box gets one centred column or row off the grid
    if not xs and x1 - x0 >= size + 2 * margin:
        xs = [snap((x0 + x1 - size) / 2)]
    if not ys and y1 - y0 >= size + 2 * my:
        ys = [snap((y0 + y1 - size) / 2)]
    if not xs or not ys:
        raise ValueError(f'no room for {lower}-{upper} vias at {x0:.2f}, {y0:.2f}')
    for vx in xs:
        for vy in ys:
            rect(VIAS[(lower, upper)], vx, vy, vx + size, vy + size)


def stack(lo, hi, x0, y0, x1, y1):
    names = METALS[METALS.index(lo):METALS.index(hi) + 1]
    for n in names:
        rect(n, x0, y0, x1, y1)
    for a, b in zip(names, names[1:]):
        vias(a, b, x0, y0, x1, y1)


def label(net, metal, x, y):
    top.shapes(label_layer[metal]).insert(pya.DText(net, snap(x), snap(y)))


def place(pcell, params, x, y, mirror=False):
    cell = ly.create_cell(pcell, 'SG13_dev', params)
    trans = pya.DTrans(pya.DTrans.M90 if mirror else pya.DTrans.R0, pya.DVector(snap(x), snap(y)))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


class Side:
    def __init__(self, sx, tag):
        self.sx = sx
        self.tag = tag

    def x(self, v):
        return self.sx * v

    def net(self, name):
        return name.replace('*', self.tag)


A = Side(1, 'a')
B = Side(-1, 'b')


# npn: three Metal3 pads (base, emitter, collector) across the device, returned in cell coordinates
def npn(side, x, y, nx):
    place('npn13G2', {'Nx': nx}, side.x(x), y, mirror=side.sx < 0)
    left, right = x - 0.925, x + 1.85 * nx - 0.925
    xs = sorted((side.x(left), side.x(right)))
    # collector pad over the thin collector bar
    rect('M1', xs[0], y + 1.01, xs[1], y + 2.42)
    stack('M2', 'M3', xs[0], y + 1.02, xs[1], y + 2.42)
    vias('M1', 'M2', xs[0], y + 1.02, xs[1], y + 2.42)
    # emitter pad on the emitter bar
    rect('M3', xs[0], y - 0.785, xs[1], y + 0.77)
    vias('M2', 'M3', xs[0], y - 0.785, xs[1], y + 0.77)
    # base pad below the base bar
    rect('M1', xs[0], y - 2.2, xs[1], y - 1.02)
    stack('M2', 'M3', xs[0], y - 2.2, xs[1], y - 1.05)
    vias('M1', 'M2', xs[0], y - 2.2, xs[1], y - 1.05)
    return {'b': (xs[0], y - 2.2, xs[1], y - 1.05), 'e': (xs[0], y - 0.785, xs[1], y + 0.77),
            'c': (xs[0], y + 1.02, xs[1], y + 2.42)}


def npn_width(nx):
    return 1.85 * (nx - 1) + 6.7


# rppd: Metal3 pads at both heads, returned as (bottom, top) in cell coordinates
def rppd(side, x, y, w, l):
    place('rppd', {'w': f'{w}u', 'l': f'{l}u'}, side.x(x), y, mirror=side.sx < 0)
    grow = max(0.0, (2.6 - w) / 2)
    xs = sorted((side.x(x + 0.02 - grow), side.x(x + w - 0.02 + grow)))
    bottom = (xs[0], y - 1.6, xs[1], y - 0.13)
    upper = (xs[0], y + l + 0.13, xs[1], y + l + 1.6)
    for pad in (bottom, upper):
        stack('M1', 'M3', *pad)
    return bottom, upper


def cmim(side, x, y, size):
    place('cmim', {'w': f'{size}u', 'l': f'{size}u'}, side.x(x), y, mirror=side.sx < 0)
    xs = sorted((side.x(x), side.x(x + size)))
    return (xs[0], y, xs[1], y + size)


def ptap(x, y, w):
    place('ptap1', {'w': f'{w}u', 'l': '1u'}, x, y)
    stack('M1', 'M4', x + 0.08, y + 0.11, x + w - 0.08, y + 0.89)


# ---------------------------------------------------------------------------------------------
# main stack, side a at negative x, side b its mirror
Q1_PITCH = 20.0
Q1_X0 = -80.0
Y1 = 0.0
ORDER = 'ABBAABBA'

# channel below the bottom pair (top to bottom): eb, ea, eb
E_TRACKS = {'eb_top': Y1 - 9.0, 'ea': Y1 - 14.64, 'eb_bot': Y1 - 22.0}
# channel above it (bottom to top): c1a, c1b, c1a
C_TRACKS = {'c1a_bot': Y1 + 6.5, 'c1b': Y1 + 12.14, 'c1a_top': Y1 + 17.78}
BASE_TRACKS = {'in': Y1 - 3.9, 'ip': Y1 - 5.6}
TRACK_END = 86.0
# lanes down to the periphery channel, side a (b mirrors)
LANES = {'e': -88.0, 'i': -90.5, 'b2': -93.0, 'b3': -95.5, 'tb': -98.0}
SIDE_NETS = {'a': {'e': 'ea', 'i': 'in', 'b2': 'b2a', 'b3': 'b3a'},
             'b': {'e': 'eb', 'i': 'ip', 'b2': 'b2b', 'b3': 'b3b'}}
WINDOW = (-100.0, -86.5)
JOIN = (81.0, 85.0)

for name, yc in list(E_TRACKS.items()) + list(C_TRACKS.items()):
    stack('M5', 'TM1', -TRACK_END, yc - TRACK / 2, TRACK_END, yc + TRACK / 2)

# eb and c1a each have two tracks, joined outside the array at both ends
for sx in (1, -1):
    for pair in (('eb_top', 'eb_bot'), ('c1a_bot', 'c1a_top')):
        tracks = E_TRACKS if pair[0] in E_TRACKS else C_TRACKS
        ya, yb = sorted(tracks[p] for p in pair)
        rect('M4', sx * JOIN[0], ya - TRACK / 2, sx * JOIN[1], yb + TRACK / 2)
        for p in pair:
            vias('M4', 'M5', sx * JOIN[0], tracks[p] - TRACK / 2, sx * JOIN[1], tracks[p] + TRACK / 2)

# base tracks, 1 um (base current below 1 mA)
for net, yc in BASE_TRACKS.items():
    rect('M3', -TRACK_END, yc - 0.5, TRACK_END, yc + 0.5)

# bottom pair ABBA ABBA, 13.5 mA peak a unit on 14.8 um strips
q1_pads = []
for i, kind in enumerate(ORDER):
    x = Q1_X0 + Q1_PITCH * i + 3.35
    pads = npn(A, x, Y1, NPN['Q1'])
    q1_pads.append(pads)
    x0, _, x1, _ = pads['e']
    ours = 'a' if kind == 'A' else 'b'
    # emitter strip down to its own track
    etrack = 'ea' if ours == 'a' else 'eb_top'
    ye = E_TRACKS[etrack]
    rect('M4', x0, ye - TRACK / 2, x1, Y1 + 0.77)
    vias('M3', 'M4', x0, Y1 - 0.785, x1, Y1 + 0.77)
    vias('M4', 'M5', x0, ye - TRACK / 2, x1, ye + TRACK / 2)
    # collector strip up to its own track
    ctrack = 'c1a_bot' if ours == 'a' else 'c1b'
    yc = C_TRACKS[ctrack]
    rect('M4', x0, Y1 + 1.4, x1, yc + TRACK / 2)
    vias('M3', 'M4', x0, Y1 + 1.4, x1, Y1 + 2.42)
    vias('M4', 'M5', x0, yc - TRACK / 2, x1, yc + TRACK / 2)
    # base jumper on Metal2 down to its own base track
    ybase = BASE_TRACKS['in' if ours == 'a' else 'ip']
    rect('M2', x0, ybase - 0.5, x0 + 1.0, Y1 - 1.05)
    vias('M2', 'M3', x0, ybase - 0.5, x0 + 1.0, ybase + 0.5)

# tails below the emitter channel, 2 units of Nx=10 a side
YT = Y1 - 28.0
T_LEFT = -72.0
YRT = YT - 6.5
GND_Y = YRT - 6.0
stack('M4', 'TM1', -TRACK_END, GND_Y - TRACK, TRACK_END, GND_Y)
for side in (A, B):
    tail_pads = []
    for k in range(COPIES['QT']):
        x = T_LEFT + k * (npn_width(NPN['QT']) + 0.35) + 3.35
        tail_pads.append(npn(side, x, YT, NPN['QT']))
    left = min(p['e'][0] for p in tail_pads)
    right = max(p['e'][2] for p in tail_pads)
    # collector strips up to ea or eb_bot
    ytr = E_TRACKS['ea' if side is A else 'eb_bot']
    for p in tail_pads:
        x0, _, x1, _ = p['c']
        rect('M4', x0, YT + 1.4, x1, ytr + TRACK / 2)
        vias('M3', 'M4', x0, YT + 1.4, x1, YT + 2.42)
        vias('M4', 'M5', x0, ytr - TRACK / 2, x1, ytr + TRACK / 2)
    # base and emitter rails along the row
    rect('M3', left, YT - 2.2, right, YT - 1.05)
    rect('M3', left, YT - 0.785, right, YT + 0.77)
    # emitter resistor below, 60 um wide for 30 mA DC (rppd 1.2 mA/um)
    w, l = RPPD['RT']
    rx = -75.0
    bottom, upper = rppd(side, rx, YRT, w, l)
    xs = sorted((side.x(rx), side.x(rx + w)))
    rect('M4', xs[0] + 0.02, YRT + l + 0.13, xs[1] - 0.02, YT + 0.77)
    vias('M3', 'M4', xs[0] + 0.02, YRT + l + 0.13, xs[1] - 0.02, YRT + l + 1.6)
    vias('M3', 'M4', left, YT - 0.785, right, YT + 0.77)
    rect('M4', xs[0] + 0.02, GND_Y - 1.0, xs[1] - 0.02, YRT - 0.13)
    vias('M3', 'M4', *bottom)
    vias('M4', 'M5', xs[0] + 0.02, GND_Y - TRACK, xs[1] - 0.02, GND_Y)

# tb rail joins both tails through the middle
rect('M3', LANES['tb'] - 0.5, YT - 2.2, TRACK_END, YT - 1.05)

# degeneration resistor between ea and eb_bot, in the middle of the channel
w, l = RPPD['RE']
RE_Y = E_TRACKS['eb_bot'] + 1.4
bottom, upper = rppd(A, -w / 2, RE_Y, w, l)
rect('M4', -w / 2 + 0.02, upper[1], w / 2 - 0.02, E_TRACKS['ea'] + TRACK / 2)
vias('M3', 'M4', *upper)
vias('M4', 'M5', -w / 2 + 0.02, E_TRACKS['ea'] - TRACK / 2, w / 2 - 0.02, E_TRACKS['ea'] + TRACK / 2)
rect('M4', -w / 2 + 0.02, E_TRACKS['eb_bot'] - TRACK / 2, w / 2 - 0.02, bottom[3])
vias('M3', 'M4', *bottom)
vias('M4', 'M5', -w / 2 + 0.02, E_TRACKS['eb_bot'] - TRACK / 2, w / 2 - 0.02, bottom[3])

# middle and top devices, 3 units of Nx=10 a side
Y2 = C_TRACKS['c1a_top'] + TRACK / 2 + 3.9
Y3 = Y2 + 7.5
YRBT = Y3 + 5.8
Q2_RIGHT = -2.0
rails = {}
for side in (A, B):
    rows = {}
    for row, y in (('Q2', Y2), ('Q3', Y3)):
        pads = []
        for k in range(COPIES[row]):
            right = Q2_RIGHT - k * (npn_width(NPN[row]) + 0.35)
            x = right - npn_width(NPN[row]) + 3.35
            pads.append(npn(side, x, y, NPN[row]))
        xs = (min(p['e'][0] for p in pads), max(p['e'][2] for p in pads))
        for pad in ('b', 'e', 'c'):
            y0, y1 = pads[0][pad][1], pads[0][pad][3]
            rect('M3', xs[0], y0, xs[1], y1)
        rows[row] = xs
    rails[side.tag] = rows
    x0, x1 = rows['Q2']
    # emitter deliveries from the collector tracks, over the b units' columns
    units = (1, 2) if side is A else (5, 6)
    ytr = C_TRACKS['c1a_top' if side is A else 'c1b']
    for i in units:
        u0, _, u1, _ = q1_pads[i]['e']
        rect('M4', u0, ytr - TRACK / 2, u1, Y2 + 0.77)
        vias('M4', 'M5', u0, ytr - TRACK / 2, u1, ytr + TRACK / 2)
        vias('M3', 'M4', u0, Y2 - 0.785, u1, Y2 + 0.77)
    # c2: middle collectors to top emitters under one plate
    rect('M4', x0, Y2 + 1.4, x1, Y3 + 0.77)
    vias('M3', 'M4', x0, Y2 + 1.4, x1, Y2 + 2.42)
    vias('M3', 'M4', x0, Y3 - 0.785, x1, Y3 + 0.77)
    # back-termination over the top devices, 25 um wide for 30 mA DC
    w, l = RPPD['RBT']
    rx = -52.0
    bottom, upper = rppd(side, rx, YRBT, w, l)
    rect('M4', x0, Y3 + 1.4, x1, YRBT - 0.13)
    vias('M3', 'M4', x0, Y3 + 1.4, x1, Y3 + 2.42)
    vias('M3', 'M4', *bottom)
    rect('M4', upper[0], upper[1], upper[2], upper[3] + 4.0)
    vias('M3', 'M4', *upper)
    label(side.net('o' + ('p' if side is A else 'n')), 'M4', (x0 + x1) / 2, Y3 + 3.0)
    label('lp' if side is A else 'ln', 'M4', (upper[0] + upper[2]) / 2, upper[3] + 2.0)

    rails[side.tag]['b2'] = (Y2 - 2.2, Y2 - 1.05)
    rails[side.tag]['b3'] = (Y3 - 2.2, Y3 - 1.05)


# ---------------------------------------------------------------------------------------------
# periphery: aux pairs, reference and ladder in one row below a channel of one track a net;
# every pad reaches its own track by a Metal4 stub in its own column
AUX = [
    ('npn', 'QTY', ('ey*', 'tb', 'ety*')), ('rppd', 'RTY', ('ety*', 'gnd')),
    ('npn', 'QY1', ('y*1', 'i', 'ey*')), ('npn', 'QY2', ('y*2', 'b2m', 'y*1')),
    ('npn', 'QY3', ('b3', 'b3m', 'y*2')), ('rppd', 'RY3', ('t3', 'b3')), ('rppd', 'RB3', ('b3', 'b3m')),
    ('npn', 'QTX', ('ex*', 'tb', 'etx*')), ('rppd', 'RTX', ('etx*', 'gnd')),
    ('npn', 'QX1', ('x*', 'i', 'ex*')), ('npn', 'QX2', ('b2', 'b2m', 'x*')),
    ('rppd', 'RX2', ('t2', 'b2')), ('rppd', 'RB2', ('b2', 'b2m')), ('rppd', 'REA', ('e', 'ecm')),
]
SHARED = [
    ('rppd', 'RXE', ('exa', 'exb')), ('rppd', 'RYE', ('eya', 'eyb')),
    ('npn', 'QR', ('cr', 'tb', 'er')), ('rppd', 'RR', ('er', 'gnd')), ('rppd', 'RRC', ('ib', 'cr')),
    ('npn', 'QH', ('ch', 'ib', 'tb')), ('rppd', 'RH', ('t2', 'ch')), ('rppd', 'RPD', ('tb', 'gnd')),
    ('rppd', 'RD1', ('vcco', 'n2')), ('rppd', 'RD2', ('n2', 'xd')),
    ('npn', 'QD3', ('xd', 'xd', 'xd2')), ('npn', 'QD2', ('xd2', 'xd2', 'xd1')), ('npn', 'QD1', ('xd1', 'xd1', 'gnd')),
    ('npn', 'QF2', ('cf2', 'n2', 't2')), ('rppd', 'RCF2', ('t3', 'cf2')), ('rppd', 'RLB', ('t2', 'gnd')),
    ('rppd', 'RLT', ('vcco', 't3')),
]
CAPS = [('CD3', 'b3a'), ('CD2', 'b2a'), ('CB3M', 'b3m'), ('CT3', 't3'), ('CT2', 't2'),
        ('CN2', 'n2'), ('CB2M', 'b2m'), ('CD2', 'b2b'), ('CD3', 'b3b')]


def side_net(net, tag):
    if tag is None:
        return net
    if net in SIDE_NETS[tag]:
        return SIDE_NETS[tag][net]
    return net.replace('*', tag)


def width(kind, name):
    if kind == 'npn':
        return npn_width(NPN[name])
    return max(RPPD[name][0], 2.6) + 0.4


# columns left to right: side a's aux pairs, the shared devices, side b's mirrored
row = [(k, n, nets, 'a') for k, n, nets in AUX]
row += [(k, n, nets, None) for k, n, nets in SHARED]
row += [(k, n, nets, 'b') for k, n, nets in reversed(AUX)]
GAP = 1.0
span = sum(width(k, n) + GAP for k, n, _, _ in row) + 2 * (WINDOW[1] - WINDOW[0])
x = -span / 2
stubs = []
ROW_TOP = None
columns = []
for kind, name, nets, tag in row:
    w = width(kind, name)
    for lo, hi in (WINDOW, (-WINDOW[1], -WINDOW[0])):
        if x + w > lo and x < hi:
            x = hi + GAP
    columns.append((x, kind, name, [side_net(n, tag) for n in nets]))
    x += w + GAP
ROW_RIGHT = x
ROW_LEFT = columns[0][0]

CHANNEL_TOP = GND_Y - TRACK - 1.5
order = ['vcco', 't3', 't2', 'tb', 'ib', 'ecm', 'n2', 'xd', 'xd2', 'xd1', 'cf2', 'cr', 'er', 'ch',
         'b2m', 'b3m', 'in', 'ip', 'ea', 'eb', 'b2a', 'b2b', 'b3a', 'b3b', 'xa', 'xb', 'exa', 'exb',
         'ya1', 'yb1', 'ya2', 'yb2', 'eya', 'eyb', 'etxa', 'etxb', 'etya', 'etyb', 'gnd']
track_y = {}
y = CHANNEL_TOP
for net in order:
    w = HEAVY_TRACK.get(net, 1.0)
    track_y[net] = (y - w, y)
    y -= w + 0.6
ROW_TOP = y - 1.0

# place the row, tops aligned under the channel, and run each pad's stub to its track
reach = {}


def stub(net, x0, x1, pad_y0, pad_y1):
    t0, t1 = track_y[net]
    rect('M4', x0, pad_y0, x1, t1)
    vias('M3', 'M4', x0, pad_y0, x1, pad_y1)
    vias('M4', 'M5', x0, t0, x1, t1)
    lo, hi = reach.get(net, (x0, x1))
    reach[net] = (min(lo, x0), max(hi, x1))


row_bottom = ROW_TOP
for x, kind, name, nets in columns:
    if kind == 'npn':
        nx = NPN[name]
        pads = npn(A, x + 3.35, ROW_TOP - 3.78, nx)
        x0, x1 = pads['c'][0], pads['c'][2]
        third = (x1 - x0) / 3
        for k, (net, pad) in enumerate(zip(nets, ('c', 'b', 'e'))):
            p = pads[pad]
            order_k = {'b': 0, 'e': 1, 'c': 2}[pad]
            stub(net, x0 + order_k * third + 0.15, x0 + (order_k + 1) * third - 0.15, p[1], p[3])
        row_bottom = min(row_bottom, ROW_TOP - 3.78 - 3.33)
    else:
        w, l = RPPD[name]
        y0 = ROW_TOP - l - 1.6
        bottom, upper = rppd(A, x + 0.2 + max(0.0, (2.6 - w) / 2), y0, w, l)
        half = (upper[2] - upper[0]) / 2
        if half < 0.6:
            raise ValueError(f'{name} too narrow for two stubs')
        stub(nets[0], bottom[0], bottom[0] + half - 0.15, bottom[1], bottom[3])
        stub(nets[1], upper[0] + half + 0.15, upper[2], upper[1], upper[3])
        row_bottom = min(row_bottom, y0 - 1.6)

# caps in a row of their own below, bottom plates on a Metal5 ground rail, top plates up on
# TopMetal1 tabs that land on their tracks
CAP_TOP = row_bottom - 2.0
sizes = [CMIM[n] for n, _ in CAPS]
cx = -(sum(sizes) + 2.0 * len(sizes)) / 2
cap_bottom = CAP_TOP
for (name, net), size in zip(CAPS, sizes):
    y0 = CAP_TOP - max(sizes)
    cmim(A, cx, y0, size)
    t0, t1 = track_y[net]
    rect('TM1', cx + 1.0, y0 + size - 2.0, cx + 3.0, t1 + 0.5)
    vias('M5', 'TM1', cx + 1.0, t0, cx + 3.0, t1, margin_y=0.1)
    lo, hi = reach.get(net, (cx + 1.0, cx + 3.0))
    reach[net] = (min(lo, cx + 1.0), max(hi, cx + 3.0))
    cap_bottom = min(cap_bottom, y0)
    cx += size + 2.0
RAIL = (cap_bottom - 6.3, cap_bottom - 0.3)
EDGE = max(abs(ROW_LEFT), abs(ROW_RIGHT)) + 2.0
rect('M5', -EDGE - GND_LANE, RAIL[0], EDGE + GND_LANE, RAIL[1])

# lanes from the main stack down to their tracks
for side in (A, B):
    for key, lx in LANES.items():
        if key == 'tb' and side is B:
            continue
        net = 'tb' if key == 'tb' else SIDE_NETS[side.tag][key]
        xs = sorted((side.x(lx - 0.5), side.x(lx + 0.5)))
        if key == 'e':
            track = 'ea' if side is A else 'eb_bot'
            yc = E_TRACKS[track]
            rect('M5', side.x(-TRACK_END + 1.0), yc - TRACK / 2, side.x(lx - 0.5), yc + TRACK / 2)
            top_y = yc + TRACK / 2
            vias('M4', 'M5', xs[0], yc - TRACK / 2, xs[1], yc + TRACK / 2)
        elif key == 'i':
            yc = BASE_TRACKS[net]
            rect('M3', xs[0] if side is A else xs[1], yc - 0.5, -TRACK_END if side is A else TRACK_END, yc + 0.5)
            top_y = yc + 0.5
            vias('M3', 'M4', xs[0], yc - 0.5, xs[1], yc + 0.5)
        elif key == 'tb':
            top_y = YT - 1.05
            vias('M3', 'M4', xs[0], YT - 2.2, xs[1], YT - 1.05)
        else:
            y0, y1 = rails[side.tag][key]
            inner = rails[side.tag]['Q2'][1] if side is A else rails[side.tag]['Q2'][0]
            rect('M3', xs[0] if side is A else xs[1], y0, inner, y1)
            top_y = y1
            vias('M3', 'M4', xs[0], y0, xs[1], y1)
        t0, t1 = track_y[net]
        rect('M4', xs[0], t0, xs[1], top_y)
        vias('M4', 'M5', xs[0], t0, xs[1], t1)
        lo, hi = reach.get(net, xs)
        reach[net] = (min(lo, xs[0]), max(hi, xs[1]))

# ground lanes at both ends: main ground bus, ground track, cap rail
for sx in (1, -1):
    edge = max(abs(ROW_LEFT), abs(ROW_RIGHT)) + 2.0
    xs = sorted((sx * edge, sx * (edge + GND_LANE)))
    rect('M4', xs[0], RAIL[0], xs[1], GND_Y)
    stack('M4', 'TM1', xs[0], GND_Y - TRACK, xs[1], GND_Y)
    rect('M5', sx * TRACK_END, GND_Y - TRACK, sx * edge, GND_Y)
    rect('TM1', sx * TRACK_END, GND_Y - TRACK, sx * edge, GND_Y)
    vias('M4', 'M5', xs[0], RAIL[0], xs[1], RAIL[1])
    t0, t1 = track_y['gnd']
    vias('M4', 'M5', xs[0], t0, xs[1], t1)
    reach['gnd'] = (min(reach['gnd'][0], xs[0]), max(reach['gnd'][1], xs[1]))

# tracks span their stubs
for net, (x0, x1) in reach.items():
    t0, t1 = track_y[net]
    rect('M5', x0, t0, x1, t1)

# substrate ties under the ground bus
for k in range(-4, 4):
    ptap(k * 20.0 + 2.0, GND_Y - TRACK + 1.0, 16.0)

# port and probe labels
for net, (x0, x1) in reach.items():
    t0, t1 = track_y[net]
    label(net, 'M5', (x0 + x1) / 2, (t0 + t1) / 2)
for net, yc in BASE_TRACKS.items():
    label(net, 'M3', 0.0, yc)
for name, yc in list(E_TRACKS.items()) + list(C_TRACKS.items()):
    label(name.split('_')[0], 'TM1', 0.0, yc)
label('tb', 'M3', 0.0, YT - 1.6)
label('gnd', 'TM1', 0.0, GND_Y - TRACK / 2)
for side in (A, B):
    x0, x1 = rails[side.tag]['Q2']
    label('c2' + side.tag, 'M4', (x0 + x1) / 2, Y2 + 2.0)
    label('b2' + side.tag, 'M3', (x0 + x1) / 2, Y2 - 1.6)
    label('b3' + side.tag, 'M3', (x0 + x1) / 2, Y3 - 1.6)

out = os.environ.get('HOUMZ_GDS', 'build/gds/houmz_out.gds')
os.makedirs(os.path.dirname(out), exist_ok=True)
ly.write(out)
print(f'houmz_out: wrote {out}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um')
