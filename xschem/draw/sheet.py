# KIT SYMBOLS
NMOS = 'sky130_fd_pr/nfet_01v8.sym'
NLVT = 'sky130_fd_pr/nfet_01v8_lvt.sym'
PMOS = 'sky130_fd_pr/pfet_01v8.sym'
PLVT = 'sky130_fd_pr/pfet_01v8_lvt.sym'
RES = 'sky130_fd_pr/res_high_po_1p41.sym'
RES_NARROW = 'sky130_fd_pr/res_high_po.sym'
CAP = 'sky130_fd_pr/cap_mim_m3_1.sym'
FETS = (NMOS, NLVT, PMOS, PLVT)

NMOS_PINS = {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)}
PMOS_PINS = {'D': (20, 30), 'G': (-20, 0), 'S': (20, -30), 'B': (20, 0)}
PINS = {NMOS: NMOS_PINS, NLVT: NMOS_PINS, PMOS: PMOS_PINS, PLVT: PMOS_PINS,
        RES: {'P': (0, -30), 'M': (0, 30), 'B': (-20, 0)},
        RES_NARROW: {'P': (0, -30), 'M': (0, 30), 'B': (-20, 0)},
        CAP: {'c0': (0, -30), 'c1': (0, 30)}}

# symbol texts as (template, x, y, rotation, flip, size)
FET_TEXT = [('{name}', 5, -30, 0, 1, 0.2), ('{model}', 30, -8.75, 2, 1, 0.2),
            ('{mult} x {W} / {L}', 31.25, 13.75, 0, 0, 0.2), ('nf={nf}', 31.25, 1.25, 0, 0, 0.2)]
SYMBOL_TEXT = {
    RES: [('{name}', 15, -27.5, 0, 0, 0.2), ('{model}', 15, -13.75, 0, 0, 0.2),
          ('R=0000', 15, 0, 0, 0, 0.2), ('{mult} * 1.41 / {L}', 15, 13.75, 0, 0, 0.2)],
    RES_NARROW: [('{name}', 15, -27.5, 0, 0, 0.2), ('{model}', 15, -13.75, 0, 0, 0.2),
                 ('R=0000', 15, 0, 0, 0, 0.2), ('{mult} * {W} / {L}', 15, 13.75, 0, 0, 0.2)],
    CAP: [('{name}', 15, -28.75, 0, 0, 0.2), ('{model}', 15, -11.25, 0, 0, 0.2),
          ('{W} / {L}', 15, 6.25, 0, 0, 0.2), ('MF={MF}', 17.5, 18.75, 0, 0, 0.2),
          ('C=0.000e-12', -7.5, 8.75, 0, 1, 0.2)],
}
BODY = {RES: (-20, -30, 8, 30), RES_NARROW: (-20, -30, 8, 30), CAP: (-10, -30, 10, 30)}
for fet in FETS:
    SYMBOL_TEXT[fet] = FET_TEXT
    BODY[fet] = (-20, -30, 20, 30)

# The kit's diffusion formulas. nrd and nrs take the combined models' own default
# (0.14 / W) instead of the symbol's 0.29 / W, so the sheets simulate like the netlists
# that leave them out.
MOS_GEOMETRY = '''ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.14 / W'" nrs="'0.14 / W'"
sa=0 sb=0 sd=0'''

# text extent per unit of size, proportional font on average
CHAR_WIDTH = 27.0
LINE_HEIGHT = 45.0


def transform(dx, dy, rotation, flip):
    if flip:
        dx = -dx
    for _ in range(rotation % 4):
        dx, dy = -dy, dx
    return dx, dy


def number(v):
    v = round(v, 4)
    return str(int(v)) if v == int(v) else str(v)


def text_box(text, x, y, rotation, flip, size):
    lines = text.split('\n')
    w = max(len(line) for line in lines) * CHAR_WIDTH * size
    h = len(lines) * LINE_HEIGHT * size
    if rotation == 0:
        x0, x1 = (x, x + w) if not flip else (x - w, x)
        y0, y1 = y, y + h
    else:
        x0, x1 = (x - w, x) if not flip else (x, x + w)
        y0, y1 = y - h, y
    return (x0, y0, x1, y1)


class Sheet:
    def __init__(self, name):
        self.name = name
        self.pins = []
        self.instances = []
        self.wires = []
        self.texts = []
        self.label_count = 0
        self.boxes = []     # (owner, kind, box)

    def pin(self, kind, label, x, y):
        self.pins.append((kind, label, x, y))
        dx, flip = {'I': (-18.75, 1), 'O': (20, 0), 'B': (19.84, 0)}[kind]
        self.boxes.append(('pin ' + label, 'text', text_box(label, x + dx, y - 9, 0, flip, 0.33)))

    def _instance(self, symbol, x, y, flip, attributes, fields):
        self.instances.append('C {%s} %s %s 0 %d {%s}' % (symbol, number(x), number(y), flip, attributes))
        owner = fields['name']
        for template, tx, ty, rotation, text_flip, size in SYMBOL_TEXT[symbol]:
            dx, dy = transform(tx, ty, 0, flip)
            self.boxes.append((owner, 'text', text_box(template.format(**fields), x + dx, y + dy,
                                                       rotation, text_flip ^ flip, size)))
        x0, y0, x1, y1 = BODY[symbol]
        if flip:
            x0, x1 = -x1, -x0
        self.boxes.append((owner, 'body', (x + x0, y + y0, x + x1, y + y1)))
        pins = {}
        for pin, (dx, dy) in PINS[symbol].items():
            dx, dy = transform(dx, dy, 0, flip)
            pins[pin] = (x + dx, y + dy)
        return pins

    def mos(self, symbol, name, x, y, W, L, nf=1, mult=1, flip=0):
        model = symbol.split('/')[1][:-4]
        attributes = '\n'.join(['name=' + name, 'L=' + number(L), 'W=' + number(W), 'nf=' + str(nf),
                                'mult=' + str(mult), MOS_GEOMETRY, 'model=' + model, 'spiceprefix=X', ''])
        return self._instance(symbol, x, y, flip, attributes,
                              dict(name=name, model=model, mult=mult, W=number(W), L=number(L), nf=nf))

    def res(self, name, x, y, L, mult=1, W=None):
        """res_high_po_1p41, or res_high_po of width W."""
        if W is None:
            attributes = 'name=%s\nL=%s\nmodel=res_high_po_1p41\nspiceprefix=X\nmult=%d' % (name, number(L), mult)
            return self._instance(RES, x, y, 0, attributes,
                                  dict(name=name, model='res_high_po_1p41', mult=mult, L=number(L)))
        attributes = 'name=%s W=%s L=%s model=res_high_po spiceprefix=X mult=%d' % (name, number(W), number(L), mult)
        return self._instance(RES_NARROW, x, y, 0, attributes,
                              dict(name=name, model='res_high_po', mult=mult, W=number(W), L=number(L)))

    def cap(self, name, x, y, W, L, mf=1):
        attributes = 'name=%s model=cap_mim_m3_1 W=%s L=%s MF=%d spiceprefix=X' % (name, number(W), number(L), mf)
        return self._instance(CAP, x, y, 0, attributes,
                              dict(name=name, model='cap_mim_m3_1', W=number(W), L=number(L), MF=mf))

    def wire(self, *points):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            assert x1 == x2 or y1 == y2, 'diagonal wire %s' % ((x1, y1, x2, y2),)
            self.wires.append((x1, y1, x2, y2))

    def label(self, p, net, side='L'):
        """Net label at point p, text to the left (L) or right (R)."""
        flip = {'L': 0, 'R': 1}[side]
        self.label_count += 1
        self.instances.append('C {devices/lab_pin.sym} %s %s 0 %d {name=l%d sig_type=std_logic lab=%s}'
                              % (number(p[0]), number(p[1]), flip, self.label_count, net))
        dx = 7.5 if flip else -7.5
        self.boxes.append(('label %s@%s' % (net, p), 'text',
                           text_box(net, p[0] + dx, p[1] - 8.125, 0, 1 - flip, 0.33)))

    def note(self, x, y, text, size=0.25):
        self.texts.append('T {%s} %s %s 0 0 %s %s {}' % (text, number(x), number(y), size, size))
        self.boxes.append(('note ' + text.split('\n')[0][:20], 'text', text_box(text, x, y, 0, 0, size)))

    def write(self, path):
        out = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
        out += self.texts
        for x1, y1, x2, y2 in self.wires:
            out.append('N %s %s %s %s {}' % (number(x1), number(y1), number(x2), number(y2)))
        symbol = {'I': 'ipin', 'O': 'opin', 'B': 'iopin'}
        for n, (kind, label, x, y) in enumerate(self.pins, 1):
            out.append('C {devices/%s.sym} %s %s 0 0 {name=p%d lab=%s sim_pinnumber=%d}'
                       % (symbol[kind], number(x), number(y), n, label, n))
        out += self.instances
        with open(path, 'w') as f:
            f.write('\n'.join(out) + '\n')

    def lint(self):
        """Texts that overlap texts or device bodies, and wires that cross either."""
        def hit(a, b, margin=0.5):
            return (a[0] < b[2] - margin and b[0] < a[2] - margin
                    and a[1] < b[3] - margin and b[1] < a[3] - margin)
        problems = []
        boxes = self.boxes
        for i in range(len(boxes)):
            for j in range(i + 1, len(boxes)):
                (owner_a, kind_a, a), (owner_b, kind_b, b) = boxes[i], boxes[j]
                if owner_a != owner_b and hit(a, b):
                    problems.append('%s %s / %s %s' % (kind_a, owner_a, kind_b, owner_b))
        for owner, kind, b in boxes:
            shrink = 1 if kind == 'text' else 3
            inner = (b[0] + shrink, b[1] + shrink, b[2] - shrink, b[3] - shrink)
            for x1, y1, x2, y2 in self.wires:
                segment = (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
                if (inner[0] <= segment[2] and segment[0] <= inner[2]
                        and inner[1] <= segment[3] and segment[1] <= inner[3]):
                    problems.append('wire %s over %s %s' % ((x1, y1, x2, y2), kind, owner))
        return problems

    def bbox(self, pad=60):
        xs, ys = [], []
        for _, _, b in self.boxes:
            xs += [b[0], b[2]]
            ys += [b[1], b[3]]
        for x1, y1, x2, y2 in self.wires:
            xs += [x1, x2]
            ys += [y1, y2]
        return min(xs) - pad, min(ys) - pad, max(xs) + pad, max(ys) + pad


# WIRING HELPERS

def tie(s, p):
    """Body to source."""
    s.wire(p['B'], p['S'])


def body(s, p, net, dx=100):
    """Body to a supply label beyond the device text."""
    end = (p['B'][0] + dx, p['B'][1])
    s.wire(p['B'], end)
    s.label(end, net, 'R' if dx > 0 else 'L')


def stub(s, p, net, dx=0, dy=0, side=None):
    end = (p[0] + dx, p[1] + dy)
    s.wire(p, end)
    if side is None:
        side = 'L' if dx < 0 else 'R'
    s.label(end, net, side)
    return end


def vertical(s, p, y):
    s.wire(p, (p[0], y))


def diode(s, p, dy=-60, dx=-20):
    """Gate to drain, looping out beside the gate."""
    g, d = p['G'], p['D']
    if g[0] > d[0]:
        dx = -dx
    a = (g[0] + dx, g[1])
    b = (a[0], g[1] + dy)
    c = (d[0], b[1])
    s.wire(g, a, b, c)
    return c


def inverter(s, name, x, y_p, y_n, vin_y, vss_y, a, y_net, wp=0.84, wn=0.42):
    """Pfet over nfet, sources on the rails."""
    p = s.mos(PMOS, name + 'P', x, y_p, wp, 0.15)
    n = s.mos(NMOS, name + 'N', x, y_n, wn, 0.15)
    tie(s, p)
    tie(s, n)
    vertical(s, p['S'], vin_y)
    vertical(s, n['S'], vss_y)
    y_mid = (y_p + y_n) // 2
    drain = (p['D'][0], y_mid)
    s.wire(p['D'], drain, n['D'])
    gate = (p['G'][0], y_mid)
    s.wire(p['G'], gate, n['G'])
    stub(s, gate, a, dx=-40)
    stub(s, drain, y_net, dx=40)
    return p, n


def tgate(s, name, x_n, x_p, y, a, b, en, en_n, W=1):
    """Transmission gate from A to B, nfet gate EN, pfet gate EN_N."""
    n = s.mos(NMOS, name + 'N', x_n, y, W, 0.15)
    p = s.mos(PMOS, name + 'P', x_p, y, W, 0.15)
    s.label(n['G'], en, 'L')
    s.label(p['G'], en_n, 'L')
    stub(s, n['D'], a, dy=-40, side='R')
    stub(s, n['S'], b, dy=40, side='R')
    stub(s, p['S'], b, dy=-40, side='R')
    stub(s, p['D'], a, dy=40, side='R')
    body(s, n, 'VSS')
    body(s, p, 'VIN')
    return n, p
