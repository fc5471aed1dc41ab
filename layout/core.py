# ----------------------------------------------------------------------
# core.py  layout of the drawn core, one klayout.db script
# ----------------------------------------------------------------------
import klayout.db as db

LAYOUT = db.Layout()
LAYOUT.dbu = 0.001

# ======================================================================
# Layers and drawing helpers
# ======================================================================

LAYERS = {
    'activ': (1, 0), 'poly': (5, 0), 'cont': (6, 0), 'metal1': (8, 0), 'metal2': (10, 0),
    'psd': (14, 0), 'via1': (19, 0), 'via2': (29, 0), 'metal3': (30, 0), 'nwell': (31, 0),
    'mim': (36, 0), 'tgo': (44, 0), 'via3': (49, 0), 'metal4': (50, 0), 'via4': (66, 0),
    'metal5': (67, 0), 'topvia1': (125, 0), 'topmetal1': (126, 0), 'topvia2': (133, 0),
    'topmetal2': (134, 0), 'slit2': (134, 24),
}
METALS = ['metal1', 'metal2', 'metal3', 'metal4', 'metal5', 'topmetal1', 'topmetal2']

# lower metal: via layer, via size, pad below, pad above
# Pads on Metal2 to Metal5 are 0.38 um, the least square that meets the
# 0.144 um2 minimum area where a pad stands alone in a stack.
VIAS = {
    'metal1':    ('via1',    0.19, 0.29, 0.38),
    'metal2':    ('via2',    0.19, 0.38, 0.38),
    'metal3':    ('via3',    0.19, 0.38, 0.38),
    'metal4':    ('via4',    0.19, 0.38, 0.38),
    'metal5':    ('topvia1', 0.42, 0.62, 1.64),
    'topmetal1': ('topvia2', 0.90, 1.90, 2.00),
}

M1, M2, M3, M4, M5, TM1, TM2 = METALS
WIDTH = {M1: 0.2, M2: 0.3, M3: 0.29, M4: 0.3, M5: 1.0, TM1: 2.0, TM2: 2.0}


def layer(name):
    return LAYOUT.layer(*LAYERS[name])


def box(cell, name, x0, y0, x1, y1):
    shape = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    cell.shapes(layer(name)).insert(shape)
    return shape


def square(cell, name, x, y, size):
    box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def wire(cell, name, points, width):
    half = width / 2
    return [box(cell, name, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)
            for (x0, y0), (x1, y1) in zip(points, points[1:])]


def via(cell, lower, x, y):
    name, size, below, above = VIAS[lower]
    square(cell, name, x, y, size)
    square(cell, lower, x, y, below)
    square(cell, METALS[METALS.index(lower) + 1], x, y, above)


def stack(cell, x, y, bottom, top):
    for lower in METALS[METALS.index(bottom):METALS.index(top)]:
        via(cell, lower, x, y)


def route(cell, path):
    # path of (metal, x, y) corners, with vias wherever the metal changes
    shapes = []
    for (m0, x0, y0), (m1, x1, y1) in zip(path, path[1:]):
        if m0 != m1:
            low, high = sorted((m0, m1), key=METALS.index)
            stack(cell, x0, y0, low, high)
        else:
            shapes += wire(cell, m0, [(x0, y0), (x1, y1)], WIDTH[m0])
    return shapes


def label(cell, metal, x, y, text):
    number, _ = LAYERS[metal]
    cell.shapes(LAYOUT.layer(number, 25)).insert(db.DText(text, x, y))


def snap(value):
    return round(value / 0.005) * 0.005


def stub(cell, metal, x, y0, y1, width=0.29):
    # port stub that ends flush with the cell edge
    box(cell, metal, x - width / 2, y0, x + width / 2, y1)


def contacts(cell, x0, y0, x1, y1):
    # one row or column of contacts along the longer side of a tap strip
    if x1 - x0 >= y1 - y0:
        count = int((x1 - x0 - 0.34) / 0.36) + 1
        start = (x0 + x1) / 2 - (count - 1) * 0.18
        for k in range(count):
            square(cell, 'cont', snap(start + 0.36 * k), snap((y0 + y1) / 2), 0.16)
    else:
        count = int((y1 - y0 - 0.34) / 0.36) + 1
        start = (y0 + y1) / 2 - (count - 1) * 0.18
        for k in range(count):
            square(cell, 'cont', snap((x0 + x1) / 2), snap(start + 0.36 * k), 0.16)


def tap(cell, kind, x0, y0, x1, y1):
    box(cell, 'activ', x0, y0, x1, y1)
    box(cell, M1, x0 + 0.03, y0 + 0.03, x1 - 0.03, y1 - 0.03)
    contacts(cell, x0, y0, x1, y1)
    if kind == 'p':
        box(cell, 'psd', x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)


def ring(cell, kind, x0, y0, x1, y1, width=0.6):
    # tap ring whose outer edge is the box given
    tap(cell, kind, x0, y0, x1, y0 + width)
    tap(cell, kind, x0, y1 - width, x1, y1)
    for left in (x0, x1 - width):
        box(cell, 'activ', left, y0, left + width, y1)
        box(cell, M1, left + 0.03, y0 + 0.03, left + width - 0.03, y1 - 0.03)
        contacts(cell, left, y0 + width + 0.1, left + width, y1 - width - 0.1)
        if kind == 'p':
            box(cell, 'psd', left - 0.1, y0 - 0.1, left + width + 0.1, y1 + 0.1)


def well_ring(cell, x0, y0, x1, y1, width=2.0):
    for band in ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                 (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)):
        box(cell, 'nwell', *band)
    inset = (width - 0.6) / 2
    ring(cell, 'n', x0 + inset, y0 + inset, x1 - inset, y1 - inset)


# ======================================================================
# Transistors
# ======================================================================
# Every device comes from the kit PCell, with its sources and drains
# on two Metal2 buses below the fingers (a: even strips, 0.7 um down;
# b: odd strips, 1.3 um down) and a poly strap with a Metal1 bar above
# them. A flipped device has the buses above and the gate below.

class Mos:
    def __init__(self, cell, kind, x, y, w, l, ng, flip=False, span=None, rail=None, gate_x=None):
        finger = w / ng
        pitch = l + 0.38
        width = 0.3 + ng * pitch
        pcell = LAYOUT.create_cell('nmosHV' if kind == 'n' else 'pmosHV', 'SG13_dev',
                                   {'w': f'{w:g}u', 'l': f'{l:g}u', 'ng': str(ng)})
        cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(0, flip, x, y)))
        self.trans = db.DCplxTrans(1, 0, flip, x, y)
        self.cell, self.y, self.flip = cell, y, flip
        gate_x = gate_x if gate_x is not None else width / 2

        # source and drain strips, pads and buses
        strips = {'a': [], 'b': []}
        for k in range(ng + 1):
            side = 'a' if k % 2 == 0 else 'b'
            xs = round(0.15 + k * pitch, 3)
            ys = -0.7 if side == 'a' else -1.3
            strips[side].append(xs)
            self.put(M1, xs - 0.08, ys, xs + 0.08, 0)
            self.put(M1, xs - 0.145, ys - 0.145, xs + 0.145, ys + 0.145)
            self.put('via1', xs - 0.095, ys - 0.095, xs + 0.095, ys + 0.095)
        for side, ys, reach in (('a', -0.7, span), ('b', -1.3, rail)):
            left, right = strips[side][0] - 0.145, strips[side][-1] + 0.145
            if reach:
                left, right = min(left, reach[0]), max(right, reach[1])
            self.put(M2, left, ys - 0.15, right, ys + 0.15)

        # gate strap
        centres = [round(0.34 + k * pitch + l / 2, 3) for k in range(ng)]
        self.put('poly', 0.34, finger + 0.10, 0.34 + (ng - 1) * pitch + l, finger + 0.56)
        for cx in centres:
            self.put('cont', cx - 0.08, finger + 0.25, cx + 0.08, finger + 0.41)
        self.put(M1, min(centres[0] - 0.13, gate_x - 0.145), finger + 0.20,
                 max(centres[-1] + 0.13, gate_x + 0.145), finger + 0.46)
        self.put('via1', gate_x - 0.095, finger + 0.235, gate_x + 0.095, finger + 0.425)
        self.put(M2, gate_x - 0.19, finger + 0.14, gate_x + 0.19, finger + 0.52)
        margin = 0.27 if kind == 'n' else 0.62
        self.put('tgo', -margin, -margin, width + margin, finger + 0.90)

        self.gate = (x + gate_x, self.ty(finger + 0.33))
        self.bus_y = {'a': self.ty(-0.7), 'b': self.ty(-1.3)}

    def put(self, name, x0, y0, x1, y1):
        self.cell.shapes(layer(name)).insert(self.trans * db.DBox(x0, y0, x1, y1))

    def ty(self, y):
        return self.y - y if self.flip else self.y + y


def riser(cell, x, y0, y1):
    # Metal3 line between two Metal2 points, with both vias
    wire(cell, M3, [(x, y0), (x, y1)], 0.29)
    via(cell, M2, x, y0)
    via(cell, M2, x, y1)


class Channel:
    # Metal2 tracks of the driver, one net each
    def __init__(self, cell, tracks):
        self.cell, self.tracks, self.ends = cell, tracks, {}

    def reach(self, net, x, drop=True):
        low, high = self.ends.get(net, (x, x))
        self.ends[net] = (min(low, x), max(high, x))
        if drop:
            via(self.cell, M2, x, self.tracks[net])

    def draw(self):
        for net, (low, high) in self.ends.items():
            wire(self.cell, M2, [(low, self.tracks[net]), (high, self.tracks[net])], 0.3)


# ======================================================================
# Half core: T-switch, driver and vdrv decap of one input
# ======================================================================
# Drawn once for the ks side (x < 0) and mirrored about x = 0 for the sw
# side. Port stubs reach the bottom edge (y = 0) on Metal3.

HALF = LAYOUT.create_cell('half')

# rows of the driver
Y_BLEED = 4.0              # bleed device, activ bottom
Y_NMOS = 7.7               # NMOS row, activ bottom
Y_PMOS = 23.6              # PMOS row, activ top (flipped)
TRACKS = {'en': 11.6, 'en_b': 12.2, 'phi1': 12.8, 'phi1c': 13.4, 'outer_b': 14.0,
          'inner_b': 14.6, 'clamp_b': 15.2, 'outer': 15.8, 'inner': 16.4, 'clamp': 17.0,
          'vdrv': 17.6, 'enf': 18.9}
CHANNEL = Channel(HALF, TRACKS)

# supply rails on Metal2, each with its tap strip
# The enable inverter's NMOS source has a stretch of its own (enfl), so the
# p-tap is tied only on the vss parts. vss crosses enfl on Metal4, because the
# input risers beside the stretch block Metal3.
VSS_RAIL = (5.55, 6.55)
UPPER_RAIL = (24.75, 25.7)
box(HALF, M2, -106.5, VSS_RAIL[0], -31.8, VSS_RAIL[1])
box(HALF, M2, -31.35, VSS_RAIL[0], -24.15, VSS_RAIL[1])
box(HALF, M2, -23.8, VSS_RAIL[0], 0.0, VSS_RAIL[1])
tap(HALF, 'p', -106.5, 5.5, -25.0, 6.0)
for x in range(-105, -32, 2):
    via(HALF, M1, x + 0.5, 5.75)
route(HALF, [(M2, -33.0, 6.05), (M4, -33.0, 6.05), (M4, -21.0, 6.05), (M2, -21.0, 6.05)])

# input and gate-line corridor between driver and T-switch
X_INPUT = {'phi1': -22.0, 'phi1c': -22.6, 'en': -23.2}
Y_INPUT = {'phi1': 0.8, 'phi1c': 1.4, 'en': 2.0}
X_GATE = {'outer': -19.0, 'inner': -19.6, 'clamp': -20.2}


def inverter(name, slot, width, nmos, pmos, output, input, shift=0.0):
    # one column: NMOS below the channel, flipped PMOS above, sources on the rails
    # A shifted PMOS keeps its buses and gate pad under the column's risers.
    x_out, x_gate = slot + 0.35, slot + width - 0.35
    span = (0.15 - 0.8, width - 0.15 - 0.8)
    reach = (span[0] - shift, span[1] - shift)
    n = Mos(HALF, 'n', slot + 0.8, Y_NMOS, *nmos, span=span, rail=span, gate_x=x_gate - slot - 0.8)
    p = Mos(HALF, 'p', slot + 0.8 + shift, Y_PMOS, *pmos, flip=True, span=reach, rail=reach,
            gate_x=x_gate - slot - 0.8 - shift)
    riser(HALF, x_out, n.bus_y['a'], p.bus_y['a'])
    riser(HALF, x_gate, n.gate[1], p.gate[1])
    CHANNEL.reach(output, x_out)
    CHANNEL.reach(input, x_gate)


# gate chains, vdrv well
inverter('clamp2', -64.6, 3.6, (1, 0.45, 1), (2, 0.45, 1), output='clamp',   input='clamp_b')
inverter('clamp1', -61.0, 3.6, (1, 0.45, 1), (2, 0.45, 1), output='clamp_b', input='phi1c')
inverter('inner2', -57.4, 3.6, (3, 0.45, 1), (6, 0.45, 2), output='inner',   input='inner_b')
inverter('inner1', -53.8, 3.6, (1, 0.45, 1), (2, 0.45, 1), output='inner_b', input='phi1')
inverter('outer2', -50.2, 3.6, (3, 0.45, 1), (6, 0.45, 2), output='outer',   input='outer_b')
inverter('outer1', -46.6, 3.6, (1, 0.45, 1), (2, 0.45, 1), output='outer_b', input='phi1')

# enable inverter, driven from the filtered enable
# Its PMOS sits 1.72 um right of the column in an n-well of its own on enl, so
# the vdda well ends 1.8 um to its left (NW.b1).
inverter('enable', -30.0, 6.0, (1, 0.45, 1), (0.5, 4, 1), output='en_b', input='enf', shift=1.72)

# enfl diode left of the enable inverter
# Gate and drain drop onto the enfl stretch of the rail, and the source bus
# steps down onto the vss part beside it.
enfl_diode = Mos(HALF, 'n', -32.2, Y_NMOS, 0.5, 1, 1, gate_x=1.53)
wire(HALF, M2, [enfl_diode.gate, (enfl_diode.gate[0], 6.05)], 0.3)
wire(HALF, M2, [(-32.05, enfl_diode.bus_y['a']), (-32.05, 6.05)], 0.3)

# enl diode above the upper rail, on a bump of the vdda well over the cut
# The source strip lands on the vdda part of the rail, and gate and drain step
# right over it onto the enl stretch. The well bump stays under 3 um wide,
# because the deck grows nBuLay into wider wells and this one would then
# leave a notch against the row's (NBL.b).
diode = Mos(HALF, 'p', -32.2, 26.85, 0.5, 1, 1, gate_x=0.15)
X_ENL = -29.5
wire(HALF, M2, [(diode.gate[0], diode.bus_y['a']), diode.gate, (X_ENL, diode.gate[1]),
                (X_ENL, 25.4)], 0.3)
box(HALF, 'nwell', -32.82, 26.0, -29.9, 28.6)

# rail device and rail cut, vdda well
# xrail's source is top, so its b bus stays apart from the vdda rail.
rail = Mos(HALF, 'p', -37.2, Y_PMOS, 20, 0.5, 4, flip=True, span=(-0.65, 3.85), rail=(-0.65, 3.85),
           gate_x=3.85)
cut = Mos(HALF, 'p', -32.2, Y_PMOS, 2, 1, 1, flip=True, span=(-0.65, 0.3), gate_x=1.2)
riser(HALF, -37.65, TRACKS['vdrv'], rail.bus_y['a'])
CHANNEL.reach('vdrv', -37.65)
wire(HALF, M2, [(-37.65, rail.gate[1]), (rail.gate[0], rail.gate[1])], 0.3)
via(HALF, M2, -37.65, rail.gate[1])
riser(HALF, cut.gate[0], cut.gate[1], TRACKS['en_b'])
CHANNEL.reach('en_b', cut.gate[0])
route(HALF, [(M2, -32.6, cut.bus_y['a']), (M3, -32.6, cut.bus_y['a']), (M3, -32.6, 26.5),
             (M3, -33.6, 26.5), (M3, -33.6, rail.bus_y['b']), (M2, -33.6, rail.bus_y['b'])])

# vdrv hold on vcore, in the vdrv well
# Its drain strip lands on the vdrv rail, and vcore comes in on Metal4 from the
# bottom edge.
hold = Mos(HALF, 'p', -41.8, Y_PMOS, 1, 0.45, 1, flip=True, span=(-0.9, 0.3), gate_x=0.3)
riser(HALF, hold.gate[0], TRACKS['en'], hold.gate[1])
CHANNEL.reach('en', hold.gate[0])
stack(HALF, -42.45, hold.bus_y['a'], M2, M4)
wire(HALF, M4, [(-42.45, hold.bus_y['a']), (-42.45, 1.0), (0.0, 1.0)], 0.3)

# bleed to vss, along the bottom
# Its source rises right of the enfl stretch, onto the vss part.
bleed = Mos(HALF, 'n', -106.0, Y_BLEED, 0.3, 80, 1, gate_x=64.5)
riser(HALF, -105.85, bleed.bus_y['a'], TRACKS['vdrv'])
CHANNEL.reach('vdrv', -105.85)
wire(HALF, M2, [(-25.47, bleed.bus_y['b']), (-23.5, bleed.bus_y['b']), (-23.5, VSS_RAIL[0])], 0.3)
riser(HALF, bleed.gate[0], bleed.gate[1], TRACKS['en'])
CHANNEL.reach('en', bleed.gate[0])

# wells and thick oxide of the driver: vdrv, vdda, enl
box(HALF, 'tgo', -64.6, Y_NMOS - 0.52, -24.0, Y_NMOS + 3.9)
box(HALF, 'tgo', -64.6, Y_PMOS - 3.9, -40.2, Y_PMOS + 0.62)
box(HALF, 'tgo', -38.0, Y_PMOS - 5.9, -29.9, Y_PMOS + 0.62)
box(HALF, 'nwell', -64.6, Y_PMOS - 3.62, -39.9, Y_PMOS + 2.65)
box(HALF, 'nwell', -38.1, Y_PMOS - 5.62, -29.9, Y_PMOS + 2.65)
box(HALF, 'nwell', -28.1, Y_PMOS - 1.12, -22.18, Y_PMOS + 2.65)
tap(HALF, 'n', -64.2, 25.25, -40.3, 25.75)
tap(HALF, 'n', -37.7, 25.25, -30.3, 25.75)
tap(HALF, 'n', -27.7, 25.25, -22.6, 25.75)

# upper rails: vdrv for the gate chains and the hold device, vdda and enl for the enable side
# The enable inverter's source has a stretch of its own, over the n-tap of its
# own well, and vdda crosses enl on Metal3. The diode's source via also ties
# the vdda tap at its right end.
box(HALF, M2, -65.3, UPPER_RAIL[0], -40.6, UPPER_RAIL[1])
box(HALF, M2, -32.9, UPPER_RAIL[0], -30.3, UPPER_RAIL[1])
box(HALF, M2, -29.85, UPPER_RAIL[0], -22.45, UPPER_RAIL[1])
box(HALF, M2, -22.0, UPPER_RAIL[0], 0.0, UPPER_RAIL[1])
for x in range(-64, -41):
    via(HALF, M1, x + 0.5, 25.5)
for x in (-32.5, -31.5):
    via(HALF, M1, x, 25.5)
for x in (-27.2, -26.2, -25.2, -24.2, -23.2):
    via(HALF, M1, x, 25.5)
route(HALF, [(M2, -31.0, 25.2), (M3, -31.0, 25.2), (M3, -21.6, 25.2), (M2, -21.6, 25.2)])

# vdrv: port stub, decap, channel track and rail
stub(HALF, M3, -65.1, 0.0, 25.2)
via(HALF, M2, -65.1, 25.2)
CHANNEL.reach('vdrv', -65.1)
decap = LAYOUT.create_cell('cmim', 'SG13_dev', {'w': '36u', 'l': '36u'})
HALF.insert(db.DCellInstArray(decap.cell_index(), db.DTrans(-104.0, 1.5)))
box(HALF, TM1, -68.5, 20.0, -64.3, 22.0)
box(HALF, M5, -65.5, 20.5, -64.7, 21.5)
via(HALF, M5, -65.1, 21.0)
stack(HALF, -65.1, 21.0, M3, M5)
for x in (-100.0, -92.0, -84.0, -76.0, -70.0):
    stack(HALF, x, 6.05, M2, M5)

# enable filter: rppd beside the array, cmim above the decap
# The resistor has one fold and two legs of l each. Magic reads each fold about
# 0.46 um longer than the model does, so one fold keeps both within 0.3% of the
# schematic's 200 um. The body lies on the substrate, which is its vss terminal.
filter_res = LAYOUT.create_cell('rppd', 'SG13_dev',
                                {'w': '0.5u', 'l': '99.635u', 'b': '1', 'ps': '0.18u'})
HALF.insert(db.DCellInstArray(filter_res.cell_index(), db.DTrans(-103.5, 20.2)))
via(HALF, M1, -103.25, 19.92)
riser(HALF, -103.25, TRACKS['en'], 19.92)
CHANNEL.reach('en', -103.25)
via(HALF, M1, -102.57, 19.92)
wire(HALF, M2, [(-102.57, 19.92), (-102.57, TRACKS['enf'])], 0.3)
CHANNEL.reach('enf', -102.57, drop=False)

filter_cap = LAYOUT.create_cell('cmim', 'SG13_dev', {'w': '6u', 'l': '6u'})
HALF.insert(db.DCellInstArray(filter_cap.cell_index(), db.DTrans(-100.0, 41.0)))
box(HALF, M5, -100.6, 37.5, -93.4, 40.4)
box(HALF, TM1, -102.62, 43.0, -99.3, 45.0)
stack(HALF, -101.8, 44.0, M4, TM1)
wire(HALF, M4, [(-101.8, 44.0), (-101.8, TRACKS['enf'])], 0.3)
stack(HALF, -101.8, TRACKS['enf'], M2, M4)
CHANNEL.reach('enf', -101.8, drop=False)

# enl and enfl caps, between the driver and the array
# Both bottom plates sit on one Metal5 plate joined to the vdrv decap's, on vss.
stretch_cap = LAYOUT.create_cell('cmim', 'SG13_dev', {'w': '8u', 'l': '8u'})
for x in (-62.0, -52.0):
    HALF.insert(db.DCellInstArray(stretch_cap.cell_index(), db.DTrans(x, 29.5)))
box(HALF, M5, -67.8, 28.9, -43.4, 38.1)

# enl: from the diode's gate wire over the upper rail
route(HALF, [(M2, X_ENL, 25.8), (TM1, X_ENL, 25.8), (TM1, -48.0, 25.8),
             (TM1, -48.0, 33.5)])

# enfl: from the diode's gate wire across the channel
# It runs on Metal5 under the enl route, because the band between the PMOS row
# and the hp bus holds only one TopMetal1 track (TM1.b), and a lower track
# would pass over the phi1 and phi1c gates.
route(HALF, [(M2, enfl_diode.gate[0], 7.4), (M5, enfl_diode.gate[0], 7.4),
             (M5, enfl_diode.gate[0], 25.8), (M5, -58.0, 25.8), (TM1, -58.0, 25.8),
             (TM1, -58.0, 33.5)])

# inputs: stubs from the bottom buses to the tracks
for net, x in X_INPUT.items():
    riser(HALF, x, Y_INPUT[net], TRACKS[net])
    CHANNEL.reach(net, x)

# T-switch: outer device in a p+ ring inside an n-well ring
outer = Mos(HALF, 'n', -13.0, 9.0, 20, 0.45, 4, gate_x=0.4)
ring(HALF, 'p', -14.8, 6.0, -7.6, 16.1)
well_ring(HALF, -18.2, 2.6, -4.2, 19.5)
box(HALF, 'tgo', -13.27, 8.48, -9.11, 14.9)

# inner device and mid-node clamp, sharing the mid bus
inner = Mos(HALF, 'n', -13.0, 22.5, 20, 0.45, 4, span=(-3.0, 3.62), gate_x=0.4)
clamp = Mos(HALF, 'n', -16.0, 22.5, 4, 0.45, 1, gate_x=0.3)
box(HALF, 'tgo', -16.27, 21.98, -9.11, 28.4)
wire(HALF, M2, [(-15.165, 21.2), (-14.355, 21.2)], 0.3)

# T-switch nets
stub(HALF, M3, -11.6, 0.0, outer.bus_y['b'])
via(HALF, M2, -11.6, outer.bus_y['b'])
riser(HALF, -9.9, outer.bus_y['a'], inner.bus_y['a'])
wire(HALF, M3, [(-11.6, inner.bus_y['b']), (-11.6, 29.0)], 0.29)
via(HALF, M2, -11.6, inner.bus_y['b'])
route(HALF, [(M2, -14.5, 21.2), (M3, -14.5, 21.2), (M3, -14.5, 15.8), (M1, -14.5, 15.8)])
route(HALF, [(M2, -17.2, 25.2), (M3, -17.2, 25.2), (M3, -17.2, 18.5), (M1, -17.2, 18.5)])
for x in (-14.5, -12.0, -10.0, -8.0):
    via(HALF, M1, x, 6.3)

# gate lines from the driver tracks into the T-switch
for net, device in (('outer', outer), ('inner', inner), ('clamp', clamp)):
    gx, gy = device.gate
    riser(HALF, X_GATE[net], TRACKS[net], gy)
    wire(HALF, M2, [(X_GATE[net], gy), (gx, gy)], 0.3)
    CHANNEL.reach(net, X_GATE[net])

CHANNEL.draw()

# ======================================================================
# Core: both halves, hold-node buses, capacitor array, shield
# ======================================================================

CORE = LAYOUT.create_cell('core')
CORE.insert(db.DCellInstArray(HALF.cell_index(), db.DTrans(0, False, 0, 0)))
CORE.insert(db.DCellInstArray(HALF.cell_index(), db.DTrans(db.DTrans.M90)))

PITCH = 26.0
UNIT = 21.0
X_COLUMN = [-75.5 + PITCH * i for i in range(6)]
Y_ARRAY = 44.0
Y_ROW = [Y_ARRAY + PITCH * j for j in range(6)]
Y_TOP = 207.5

# shared inputs along the bottom, with their port stubs
X_PORT = {'phi1': -3.0, 'phi1c': -2.4, 'en': -1.8}
for net, x in X_INPUT.items():
    wire(CORE, M2, [(x, Y_INPUT[net]), (-x, Y_INPUT[net])], 0.3)
    stub(CORE, M3, X_PORT[net], 0.0, Y_INPUT[net])
    via(CORE, M2, X_PORT[net], Y_INPUT[net])
stub(CORE, M3, -1.2, 0.0, 1.0)
via(CORE, M3, -1.2, 1.0)
stub(CORE, M3, -0.6, 0.0, 6.05)
via(CORE, M2, -0.6, 6.05)
stub(CORE, M3, 0.6, 0.0, 25.2)
via(CORE, M2, 0.6, 25.2)

# hold nodes: hp on Metal4 to the outer columns, hn on Metal3 to the inner ones
route(CORE, [(M3, -11.6, 29.0), (M3, -11.6, 31.0), (M4, -11.6, 31.0)])
wire(CORE, M4, [(-39.0, 31.0), (39.0, 31.0)], 1.0)
route(CORE, [(M3, 11.6, 29.0), (M3, 11.6, 33.0)])
wire(CORE, M3, [(-13.0, 33.0), (13.0, 33.0)], 1.0)
for x in (-39.0, 39.0):
    wire(CORE, M4, [(x, 31.0), (x, Y_ROW[1] + 2.0)], 1.0)
for x in (-13.0, 13.0):
    via(CORE, M3, x, 33.0)
    wire(CORE, M4, [(x, 33.0), (x, Y_ROW[1] + 2.0)], 1.0)
for x in (-39.0, -13.0, 13.0, 39.0):
    for dx in (-0.25, 0.25):
        for dy in (0.6, 1.1, 1.6):
            via(CORE, M4, x + dx, Y_ROW[1] + dy)


def unit(x, y):
    cell = LAYOUT.create_cell('cmim', 'SG13_dev', {'w': '21u', 'l': '21u'})
    CORE.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


# array plan, near row first: a = Cs on hp, b = Cs on hn,
# fp, fn = Cf on outp, outn, d = dummy with both plates on vss
PLAN = ['d d d d d d',
        'd a b b a d',
        'd a b b a d',
        'd a b b a d',
        'd fp fn d d d',
        'd d d d d d']
GRID = [row.split() for row in PLAN]
for j, row in enumerate(GRID):
    for i in range(len(row)):
        unit(X_COLUMN[i], Y_ROW[j])

# bottom plates on Metal5
def plate(i, j0, j1, extra=(0, 0, 0, 0)):
    left, bottom, right, top = extra
    box(CORE, M5, X_COLUMN[i] - 0.6 - left, Y_ROW[j0] - 0.6 - bottom,
        X_COLUMN[i] + UNIT + 0.6 + right, Y_ROW[j1] + UNIT + 0.6 + top)


for i in (1, 2, 3, 4):
    plate(i, 1, 3)
plate(1, 4, 4)
plate(2, 4, 4)

# dummy ring plates: near row, far row, side columns, inner dummies
# Keep the far row's plate 0.6 um clear of the Cf plates, because both are wider
# than 10 um over a run of more than 10 um (M5.f).
box(CORE, M5, -80.1, Y_ROW[0] - 4.6, 80.1, Y_ROW[0] + UNIT + 3.0)
box(CORE, M5, -80.1, Y_ROW[4] + UNIT + 1.2, 80.1, Y_ROW[5] + UNIT + 4.0)
box(CORE, M5, -80.1, Y_ROW[0] - 4.6, X_COLUMN[0] + UNIT + 0.6, Y_ROW[5] + UNIT + 4.0)
box(CORE, M5, X_COLUMN[5] - 0.6, Y_ROW[0] - 4.6, 80.1, Y_ROW[5] + UNIT + 4.0)
plate(3, 4, 4, (0, 0, PITCH, 3.0))   # both inner dummies, joined to the far row

# decaps to the ring, on Metal5
for sign in (-1, 1):
    box(CORE, M5, sign * 79.5, 37.5, sign * 68.0, 40.0)


# top plates on TopMetal1
TOP_METAL = []   # xp and xn on TopMetal1 outside the MIM, kept clear of slits


def top_plate_strap(i, j0, j1, width=6.0):
    x = X_COLUMN[i] + UNIT / 2
    TOP_METAL.extend(wire(CORE, TM1, [(x, Y_ROW[j0] + UNIT / 2), (x, Y_ROW[j1] + UNIT / 2)], width))


top_plate_strap(1, 1, 4)
top_plate_strap(2, 1, 4)
top_plate_strap(3, 1, 3)
top_plate_strap(4, 1, 3)
for j in (1, 2, 3):
    TOP_METAL.extend(wire(CORE, TM1, [(-4.0, Y_ROW[j] + UNIT / 2), (4.0, Y_ROW[j] + UNIT / 2)], 4.0))

# xp: outer columns joined along the near gap, so xn keeps the far side
Y_NEAR_GAP = Y_ROW[0] + UNIT + 2.5
Y_FAR_GAP = Y_ROW[4] + UNIT + 2.5
TOP_METAL.extend(route(CORE, [(TM1, -39.0, Y_ROW[1] + 2.0), (TM1, -39.0, Y_NEAR_GAP),
                              (TM1, 39.0, Y_NEAR_GAP), (TM1, 39.0, Y_ROW[1] + 2.0)]))

# top plates out of the far edge, each over its own shield
EXIT_TRACK = Y_ROW[5] + UNIT + 6.24
EXITS = {'xp': [(TM1, -39.0, Y_ROW[4] + 18.0), (TM1, -39.0, Y_FAR_GAP), (TM1, -52.0, Y_FAR_GAP),
                (TM1, -52.0, EXIT_TRACK), (TM1, -26.0, EXIT_TRACK), (TM1, -26.0, Y_TOP - 1.0)],
         'xn': [(TM1, -13.0, Y_ROW[4] + 18.0), (TM1, -13.0, Y_FAR_GAP), (TM1, 0.0, Y_FAR_GAP),
                (TM1, 0.0, EXIT_TRACK), (TM1, 26.0, EXIT_TRACK), (TM1, 26.0, Y_TOP - 1.0)]}
for net, path in EXITS.items():
    TOP_METAL.extend(route(CORE, path))
    label(CORE, TM1, path[-1][1], Y_TOP - 0.5, net)
    for (_, x0, y0), (_, x1, y1) in zip(path[3:], path[4:]):
        box(CORE, M5, min(x0, x1) - 2.0, Y_ROW[5] + UNIT + 3.0,
            max(x0, x1) + 2.0, min(max(y0, y1) + 2.0, Y_TOP - 0.5))

# dummies: top plates to vss through tabs on their extended bottom plates
FAR, NEAR = 5, 0
PLATE_VIAS = []   # TopVia2 from each tab up to the vss plate


def dummy_tab(i, j):
    x, y = X_COLUMN[i], Y_ROW[j]
    if j == NEAR:
        tab = (x + 6.5, y - 3.6, x + 14.5, y + 0.42)
        holes = [(x + 7.5 + 0.84 * k, y - 2.0) for k in range(3)]
        up = (x + 12.0, y - 2.0)
    elif j == FAR:
        tab = (x + 6.5, y + UNIT - 0.42, x + 14.5, y + UNIT + 3.6)
        holes = [(x + 7.5 + 0.84 * k, y + UNIT + 2.0) for k in range(3)]
        up = (x + 12.0, y + UNIT + 2.0)
    elif i == 0:
        tab = (x - 3.6, y + 6.5, x + 0.42, y + 14.5)
        holes = [(x - 2.0, y + 7.5 + 0.84 * k) for k in range(3)]
        up = (x - 2.0, y + 12.0)
    else:
        tab = (x + UNIT - 0.42, y + 6.5, x + UNIT + 3.6, y + 14.5)
        holes = [(x + UNIT + 2.0, y + 7.5 + 0.84 * k) for k in range(3)]
        up = (x + UNIT + 2.0, y + 12.0)
    box(CORE, TM1, *tab)
    for hx, hy in holes:
        via(CORE, M5, hx, hy)
    via(CORE, TM1, *up)
    PLATE_VIAS.append(up)


for j, row in enumerate(GRID):
    for i, kind in enumerate(row):
        if kind == 'd' and (i in (0, 5) or j in (NEAR, FAR)):
            dummy_tab(i, j)
for i in (3, 4):
    x = X_COLUMN[i] + UNIT / 2
    wire(CORE, TM1, [(x, Y_ROW[4] + UNIT / 2), (x, Y_ROW[5] + UNIT / 2)], 6.0)

# Cf bottom plates to the far edge on Metal4
for net, i in (('outp', 1), ('outn', 2)):
    x = X_COLUMN[i] + UNIT / 2
    for dx in (-0.25, 0.25):
        for dy in (0.6, 1.1, 1.6):
            via(CORE, M4, x + dx, Y_ROW[4] + dy)
    wire(CORE, M4, [(x, Y_ROW[4] + 0.5), (x, Y_TOP)], 1.0)
    label(CORE, M4, x, Y_TOP - 0.5, net)

# vss plate on TopMetal2 over the array and the top-plate routes
box(CORE, TM2, -80.1, Y_ROW[0] - 4.6, 80.1, Y_TOP)

# Slits sit in the gaps between units, never over a MIM, and stay 0.5 um
# clear of xp and xn. Each slit is at most 20 um long, and no solid
# region of the plate is 30 um wide.
def clear_spans(low, high, blocked):
    spans, start = [], low
    for a, b in sorted(blocked):
        if b <= start or a >= high:
            continue
        if a - start >= 3.0:
            spans.append((start, a))
        start = max(start, b)
    if high - start >= 3.0:
        spans.append((start, high))
    return spans


def keep_outs():
    boxes = [db.DBox(b.left - 0.5, b.bottom - 0.5, b.right + 0.5, b.top + 0.5) for b in TOP_METAL]
    boxes += [db.DBox(x - 1.45, y - 1.45, x + 1.45, y + 1.45) for x, y in PLATE_VIAS]
    return boxes


def slits_along(x0, y0, x1, y1, vertical):
    blocked = []
    for b in keep_outs():
        if b.right > x0 and b.left < x1 and b.top > y0 and b.bottom < y1:
            blocked.append((b.bottom, b.top) if vertical else (b.left, b.right))
    low, high = (y0, y1) if vertical else (x0, x1)
    for a, b in clear_spans(low, high, blocked):
        while b - a >= 3.0:
            end = min(b, a + 19.0)
            SLITS.append((x0, a, x1, end) if vertical else (a, y0, end, y1))
            a = end + 2.0


SLITS = []
for i in range(5):
    x = X_COLUMN[i] + UNIT + 2.5
    for j in range(6):
        slits_along(x - 1.7, Y_ROW[j] + 1.0, x + 1.7, Y_ROW[j] + UNIT - 1.0, vertical=True)
for j in range(5):
    y = Y_ROW[j] + UNIT + 2.5
    for i in range(6):
        slits_along(X_COLUMN[i] + 1.0, y - 1.7, X_COLUMN[i] + UNIT - 1.0, y + 1.7, vertical=False)
slits_along(-79.1, Y_TOP - 4.7, 79.1, Y_TOP - 1.0, vertical=False)
for candidate in SLITS:
    box(CORE, 'slit2', *candidate)

# ======================================================================
# Ports
# ======================================================================

for text, metal, x, y in (('ks', M3, -11.6, 0.3), ('sw', M3, 11.6, 0.3),
                          ('phi1', M3, X_PORT['phi1'], 0.3), ('phi1c', M3, X_PORT['phi1c'], 0.3),
                          ('en', M3, X_PORT['en'], 0.3), ('vss', M3, -0.6, 0.3),
                          ('vdda', M3, 0.6, 0.3), ('vcore', M3, -1.2, 0.3),
                          ('vdrv_p', M3, -65.1, 0.3), ('vdrv_n', M3, 65.1, 0.3),
                          ('hp', M4, -30.0, 31.0), ('hn', M3, 5.0, 33.0)):
    square(CORE, metal, x, y, 0.29)
    label(CORE, metal, x, y, text)

plate_area = 160.2 * (Y_TOP - Y_ROW[0] + 4.6)
slit_area = sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in SLITS)
print(f'core: {CORE.dbbox().width():.1f} x {CORE.dbbox().height():.1f} um, '
      f'TopMetal2 slit density {100 * slit_area / plate_area:.1f}%')
LAYOUT.write(output)
