from collections import defaultdict

from kit import FLAT, UPRIGHT, Cap, Drawing, Gate, Mos

# bands: nmos below, pmos above, capacitors on top
BOTTOM, TOP = -1.03, 48.3
A_TOP, B_BOTTOM, B_TOP = 9.8, 12.6, 19.1
CORE, SIDE, EDGE = 8.6, 34.0, 35.24
N_TOP, P_BOTTOM = 8.9, 14.5
# the routing channel over the rings between the bands: second-metal and fourth-metal tracks
# A reference lies next to the input join above the pair and between the outputs, and quiet nets lie over the outputs.
TRACKS = {
    "VCMO": (10.2, "Metal2"), "OUTP": (10.7, "Metal2"), "VBP": (11.2, "Metal2"), "OUTN": (11.7, "Metal2"),
    "PRE": (12.2, "Metal2"), "phib": (12.2, "Metal2"), "PHI": (12.7, "Metal2"), "EQ": (13.2, "Metal2"),
    "p1": (10.2, "Metal4"), "preb": (10.7, "Metal4"), "p1d": (11.2, "Metal4"), "gate": (11.7, "Metal4"),
    "p2": (12.2, "Metal4"), "p1b": (12.7, "Metal4"), "p2b": (13.2, "Metal4"), "p2d": (13.7, "Metal4"),
    "eqb": (14.2, "Metal4"),
}
# ports that leave the channel at the left or right edge
EDGE_PORTS = {"OUTP": -1, "PHI": -1, "EQ": -1, "OUTN": 1, "VCMO": 1, "VBP": 1, "PRE": 1}
# column stacks: a narrow second-metal pad, so that columns 0.49 um apart keep their spacing
TALL = (0.2, 0.72)
# capacitors: the top plate landing sits below its plate, the bottom plate tab reaches the cap bus
CAP_BUS, CAP_LANDING = 20.49, 21.45
PLATE_JOG = {"ctop": 21.2, "cbot": 21.7}
# the switches stand beyond the equalizer on the left and the load-gate pre-charge on the right
SHIFT = 2.3


class Routing:
    """Columns on Metal3, and the channel tracks that they tap."""

    def __init__(self, d):
        self.d, self.taps = d, defaultdict(list)

    def column(self, x, y0, y1):
        if abs(y1 - y0) < 0.52:
            # a stub that is no more than its via: long enough for the least Metal3 area
            middle = (y0 + y1) / 2
            y0, y1 = middle - 0.26, middle + 0.26
        self.d.wire("Metal3", [(x, y0), (x, y1)])

    def tap(self, net, x):
        y, metal = TRACKS[net]
        if metal == "Metal2":
            self.d.via(x, y, "Metal2", "Metal3", below=FLAT, above=UPRIGHT)
        else:
            self.d.via(x, y, "Metal3", "Metal4", below=UPRIGHT, above=FLAT)
        self.taps[net].append(x)

    def tracks(self):
        for net, xs in self.taps.items():
            y, metal = TRACKS[net]
            left, right = min(xs), max(xs)
            if net in EDGE_PORTS:
                side = EDGE_PORTS[net]
                left, right = (-EDGE + 0.1, right) if side < 0 else (left, EDGE - 0.1)
                edge = -EDGE if side < 0 else EDGE - 0.4
                self.d.label(metal, (edge, y - 0.1, edge + 0.4, y + 0.1), net)
            self.d.wire(metal, [(left, y), (right, y)])


def draw():
    d = Drawing("preamp")
    r = Routing(d)
    bands(d)
    core(d, r)
    loads(d, r)
    for s, names in SIDES:
        switches(d, r, s, names)
    logic_left(d, r)
    logic_right(d, r)
    caps(d, r)
    r.tracks()
    rails(d)
    return d


def bands(d):
    """One ptap1 ladder round the nmos, one ntap1 ladder round the pmos: the core in the middle, switches at the sides."""
    walls = [(-SIDE - 1, -SIDE), (-CORE - 1, -CORE), (CORE, CORE + 1), (SIDE, SIDE + 1)]
    for kind, low, high in (("ptap1", 0.0, A_TOP), ("ntap1", B_BOTTOM + 1, B_TOP)):
        d.taps(kind, [(-SIDE - 1, low - 1, SIDE + 1, low), (-SIDE - 1, high, SIDE + 1, high + 1)],
               [(x1, low, x2, high) for x1, x2 in walls])
    d.box("NWell", -SIDE - 1.24, B_BOTTOM - 0.24, SIDE + 1.24, B_TOP + 1.24)


def rails(d):
    """VSS along the bottom edge and VDDA over the top of the pmos band, both on Metal2 from edge to edge."""
    for y0, y1, name in ((-1.0, 0.0, "VSS"), (B_TOP, B_TOP + 1.0, "VDDA")):
        d.label("Metal2", (-EDGE, y0, EDGE, y1), name)
        for k in range(35):
            x = -34.0 + 2.0 * k
            d.via(x, (y0 + y1) / 2, "Metal1", "Metal2", columns=2, rows=2)


def core(d, r):
    tail = Mos(d, "xtail", "nmos", 16, 1.0, 8, 0.0, 0.6)
    # input pair, common centroid a b b a in two-finger units, dummies at both ends
    pair = [Mos(d, "xinp.a", "nmos", 10, 0.5, 2, -2.64, 3.9),
            Mos(d, "xinn.a", "nmos", 10, 0.5, 2, -0.88, 3.9),
            Mos(d, "xinn.b", "nmos", 10, 0.5, 2, 0.88, 3.9),
            Mos(d, "xinp.b", "nmos", 10, 0.5, 2, 2.64, 3.9)]
    dummies = [Mos(d, "xdummy.l", "nmos", 5, 0.5, 1, -4.56, 3.9),
               Mos(d, "xdummy.r", "nmos", 5, 0.5, 1, 4.56, 3.9)]

    # tail: sources to the ring, drains up to the pair's sources
    for strip in (0, 2, 4, 6, 8):
        tail.tie(strip, -0.1)
    for strip in (1, 3, 5, 7):
        d.via(tail.x(strip), 1.6, "Metal1", "Metal2", above=FLAT)
    d.wire("Metal2", [(tail.x(1), 1.6), (tail.x(7), 1.6)])
    for x in (-3.1, 3.1):
        d.via(x, 1.6, "Metal2", "Metal3", below=FLAT, above=UPRIGHT)
        d.via(x, 4.4, "Metal2", "Metal3", below=FLAT, above=UPRIGHT)
        r.column(x, 1.6, 4.4)
    for x in (-3.52, -1.76, 0.0, 1.76, 3.52):
        d.via(x, 4.4, "Metal1", "Metal2", above=FLAT)
    d.wire("Metal2", [(-3.52, 4.4), (3.52, 4.4)])

    # gates: bias from the bottom edge; both inputs on top of the pair, then down to the bottom edge on the pair's
    # source strips, where each sees the two outputs alike
    bias = Gate(d, [tail], "top").via(0.0)
    r.column(0.0, BOTTOM + 0.1, bias.y)
    inn = Gate(d, [pair[1], pair[2]], "top").via(1.3, top="Metal2", above=FLAT)
    d.wire("Metal2", [(1.3, inn.y), (1.76, inn.y)])
    d.via(1.76, inn.y, "Metal2", "Metal3", below=FLAT, above=UPRIGHT)
    r.column(1.76, BOTTOM + 0.1, inn.y)
    join = 9.75
    for m in (pair[0], pair[3]):
        point = Gate(d, [m], "top").via(m.x(1), top="Metal2", above=UPRIGHT)
        d.wire("Metal2", [(point.x, point.y), (point.x, join)])
    d.wire("Metal2", [(-2.64, join), (2.64, join)])
    d.via(-1.76, join, "Metal2", "Metal3", below=FLAT, above=UPRIGHT)
    r.column(-1.76, BOTTOM + 0.1, join)
    for name, x in (("VBN", 0.0), ("INP", -1.76), ("INN", 1.76)):
        d.label("Metal3", (x - 0.1, BOTTOM, x + 0.1, BOTTOM + 0.4), name)

    # drains: a column on each, up to the loads
    for x, net in ((-2.64, "OUTN"), (-0.88, "OUTP"), (0.88, "OUTP"), (2.64, "OUTN")):
        d.via(x, 6.4, "Metal1", "Metal3", rows=5, above=UPRIGHT)
        r.column(x, 6.4, P_BOTTOM + 0.25)
        r.tap(net, x)

    # dummies: gate, drain and source on the ring
    for m, ring in zip(dummies, (-CORE - 0.1, CORE + 0.1)):
        m.gate("top", reach=[m.x(0), m.x(1)])
        for strip in (0, 1):
            m.tie(strip, N_TOP + 0.2)
        outer = m.strips[0] if ring < 0 else m.strips[1]
        d.box("Metal1", ring, 6.3, outer.center().x, 6.6)


def loads(d, r):
    # a b b a a b b a in two-finger units: a is xloadp (drain OUTP), b is xloadn (drain OUTN)
    units = [("xloadp.a", -6.16), ("xloadn.a", -4.4), ("xloadn.b", -2.64), ("xloadp.b", -0.88),
             ("xloadp.c", 0.88), ("xloadn.c", 2.64), ("xloadn.d", 4.4), ("xloadp.d", 6.16)]
    row = [Mos(d, name, "pmos", 1, 0.5, 2, x, P_BOTTOM) for name, x in units]
    dummies = [Mos(d, "xdummy.pl", "pmos", 0.5, 0.5, 1, -7.48, P_BOTTOM),
               Mos(d, "xdummy.pr", "pmos", 0.5, 0.5, 1, 7.48, P_BOTTOM)]
    Gate(d, row, "bottom").via(0.0)
    r.column(0.0, TRACKS["gate"][0], CAP_BUS)
    r.tap("gate", 0.0)
    for m, (name, x) in zip(row, units):
        m.stack(1, y=P_BOTTOM + 0.25)
        for strip in (0, 2):
            m.tie(strip, B_TOP + 0.1)
        if abs(x) > 4:
            net = "OUTP" if name.startswith("xloadp") else "OUTN"
            r.column(x, TRACKS[net][0], P_BOTTOM + 0.25)
            r.tap(net, x)
    for m in dummies:
        m.gate("top", reach=[m.x(0), m.x(1)])
        for strip in (0, 1):
            m.tie(strip, B_TOP + 0.1)


# each side: its output, switched capacitor plates and devices; the P side is on the left
SIDES = [
    (-1, dict(out="OUTP", ctop="ctopp", cbot="cbotp", preon="xpreon", preop="xpreop", d2tn="xd2tpn", d2tp="xd2tpp",
              s2tn="xs2tpn", s2tp="xs2tpp", s1tn="xs1tpn", s1tp="xs1tpp", s1b="xs1bp", s2b="xs2bp", clamp="xclampp",
              d2b="xd2bp")),
    (1, dict(out="OUTN", ctop="ctopn", cbot="cbotn", preon="xpreon2", preop="xpreop2", d2tn="xd2tnn", d2tp="xd2tnp",
             s2tn="xs2tnn", s2tp="xs2tnp", s1tn="xs1tnn", s1tp="xs1tnp", s1b="xs1bn", s2b="xs2bn", clamp="xclampn",
             d2b="xd2bn")),
]


class Side:
    """Placement and wiring helpers in distances from the axis, u, on one side."""

    def __init__(self, d, r, s, shift=0.0):
        self.d, self.r, self.s, self.shift = d, r, s, shift

    def X(self, u):
        return round(self.s * (u + self.shift), 4)

    def nmos(self, name, w, ng, u, l=0.13):
        return Mos(self.d, name, "nmos", w, l, ng, self.X(u), N_TOP - w / ng if w / ng >= 0.3 else N_TOP - 0.3)

    def pmos(self, name, w, ng, u, l=0.13):
        return Mos(self.d, name, "pmos", w, l, ng, self.X(u), P_BOTTOM)

    def strip(self, m, u):
        return min(range(len(m.strips)), key=lambda k: abs(m.x(k) - self.X(u)))

    def at(self, m, k):
        return round(self.s * m.x(k) - self.shift, 4)

    def stack(self, m, u, y=None):
        """Vias from the strip at u up to a Metal3 column. Returns their height. A short strip is lengthened away from
        the gate, for the least first-metal area."""
        y = m.mid if y is None else y
        if m.active.height() < 0.65:
            m.tie(self.strip(m, u), m.active.bottom - 0.3 if m.kind == "nmos" else m.active.top + 0.3)
        self.d.via(self.X(u), y, "Metal1", "Metal3", above=UPRIGHT, inner=TALL)
        return y

    def gate(self, devices, u):
        """A gate bar reaching a column at u, and the stack up to it. Returns the stack's height."""
        side = "top" if devices[0].kind == "nmos" else "bottom"
        return Gate(self.d, devices, side, reach=[self.X(u)]).via(self.X(u), inner=TALL).y

    def join(self, m, strips):
        """Strips joined in first metal beyond the active area, on the side away from the gate."""
        y = m.active.bottom - 0.4 if m.kind == "nmos" else m.active.top + 0.4
        for k in strips:
            m.tie(k, y)
        low, high = (y, y + 0.16) if m.kind == "nmos" else (y - 0.16, y)
        self.d.box("Metal1", m.strips[strips[0]].left, low, m.strips[strips[-1]].right, high)

    def supply(self, m, u):
        k = self.strip(m, u)
        m.tie(k, -0.1 if m.kind == "nmos" else B_TOP + 0.1)

    def column(self, u, y0, y1, *nets):
        self.r.column(self.X(u), y0, y1)
        for net in nets:
            self.r.tap(net, self.X(u))

    def through(self, u, low, high, *nets):
        """A column from an nmos stack up to a pmos stack, tapping the channel on the way."""
        self.column(u, low, high, *nets)

    def down(self, u, y, net):
        """A pmos gate or drain column down to its track."""
        self.column(u, TRACKS[net][0], y, net)

    def up(self, u, y, net):
        """An nmos gate or drain column up to its track."""
        self.column(u, y, TRACKS[net][0], net)


def switches(d, r, s, n):
    side = Side(d, r, s, SHIFT)
    out = n["out"]

    # pre-charge of the output to vcmo
    preon = side.nmos(n["preon"], 4, 2, 11.0)
    preop = side.pmos(n["preop"], 6, 2, 11.0)
    for m in (preon, preop):
        side.join(m, [0, 2])
    low, high = side.stack(preon, 10.49), side.stack(preop, 10.49)
    side.through(10.49, low, high, out)
    low, high = side.stack(preon, 11.0), side.stack(preop, 11.0)
    side.through(11.0, low, high, "VCMO")
    pre = side.gate([preon], 11.51)
    side.up(11.51, pre, "PRE")
    side.down(10.0, side.gate([preop], 10.0), "preb")

    # dummies beside the output switch, both ends on the output
    d2tn = side.nmos(n["d2tn"], 0.25, 1, 12.83)
    d2tp = side.pmos(n["d2tp"], 2, 1, 12.8)
    for m in (d2tn, d2tp):
        side.join(m, [0, 1])
    low, high = side.stack(d2tn, 12.545), side.stack(d2tp, 12.545)
    side.through(12.545, low, high, out)
    side.up(12.045, side.gate([d2tn], 12.045), "p2b")
    side.down(13.6, side.gate([d2tp], 13.6), "p2")

    # top plate switches: to the output in phase 2, to vcmo in phase 1
    s2tn = side.nmos(n["s2tn"], 0.5, 1, 14.845)
    s1tn = side.nmos(n["s1tn"], 0.5, 1, 15.355)
    s2tp = side.pmos(n["s2tp"], 4, 1, 14.845)
    s1tp = side.pmos(n["s1tp"], 4, 1, 15.355)
    low = side.stack(s2tn, 14.59)
    side.stack(s2tp, 14.59)
    side.through(14.59, low, CAP_LANDING, out)
    low = side.stack(s2tn, 15.1)
    side.stack(s2tp, 15.1)
    side.column(15.1, low, PLATE_JOG["ctop"])
    low, high = side.stack(s1tn, 15.61), side.stack(s1tp, 15.61)
    side.through(15.61, low, high, "VCMO")
    side.up(14.09, side.gate([s2tn], 14.09), "p2")
    side.up(16.11, side.gate([s1tn], 16.11), "p1")
    side.down(14.09, side.gate([s2tp], 14.09), "p2b")
    side.down(16.11, side.gate([s1tp], 16.11), "p1b")

    # bottom plate switches: to vbp in phase 1, to the load gates in phase 2, and the clamp in pre
    s1b = side.nmos(n["s1b"], 2, 1, 17.545)
    s2b = side.nmos(n["s2b"], 2, 1, 18.055)
    clamp = side.pmos(n["clamp"], 0.5, 1, 17.545)
    low, high = side.stack(s1b, 17.29), side.stack(clamp, 17.29)
    side.through(17.29, low, high, "VBP")
    low = side.stack(s1b, 17.8)
    side.stack(clamp, 17.8)
    side.column(17.8, low, PLATE_JOG["cbot"])
    side.up(18.31, side.stack(s2b, 18.31), "gate")
    side.up(16.79, side.gate([s1b], 16.79), "p1")
    side.up(18.81, side.gate([s2b], 18.81), "p2")
    side.down(16.79, side.gate([clamp], 16.79), "preb")

    # dummy beside the load-gate switch
    d2b = side.nmos(n["d2b"], 1, 1, 19.8)
    side.join(d2b, [0, 1])
    side.up(19.545, side.stack(d2b, 19.545), "gate")
    side.up(20.555, side.gate([d2b], 20.555), "p2b")



def inverter(side, n_name, p_name, wn, wp, u, net_in, net_out, u_in):
    """A column of one nmos and one pmos: supply strip outside, output strip inside, input column beside."""
    nmos, pmos = side.nmos(n_name, wn, 1, u), side.pmos(p_name, wp, 1, u)
    side.supply(nmos, u + 0.255)
    side.supply(pmos, u + 0.255)
    low, high = side.stack(nmos, u - 0.255), side.stack(pmos, u - 0.255)
    side.through(u - 0.255, low, high, net_out)
    low, high = side.gate([nmos], u_in), side.gate([pmos], u_in)
    side.through(u_in, low, high, net_in)


def nor(side, names, wn, wp, u, net_a, net_b, net_out):
    """Two parallel nmos sharing the output strip at u, two series pmos with the output on the outer strip."""
    na, nb = side.nmos(names[0], wn, 1, u - 0.255), side.nmos(names[1], wn, 1, u + 0.255)
    pa, pb = side.pmos(names[2], wp, 1, u - 0.255), side.pmos(names[3], wp, 1, u + 0.255)
    side.supply(na, u - 0.51)
    side.supply(nb, u + 0.51)
    side.supply(pa, u - 0.51)
    side.up(u, side.stack(na, u), net_out)
    side.down(u + 0.51, side.stack(pb, u + 0.51), net_out)
    low, high = side.gate([na], u - 1.01), side.gate([pa], u - 1.01)
    side.through(u - 1.01, low, high, net_a)
    low, high = side.gate([nb], u + 1.01), side.gate([pb], u + 1.01)
    side.through(u + 1.01, low, high, net_b)


def logic_left(d, r):
    side = Side(d, r, -1)

    # equalizer, next to the core: the outputs on alternate strips
    eqn = side.nmos("xeqn", 2, 1, 10.945)
    eqp = side.pmos("xeqp", 8, 2, 11.2)
    side.join(eqp, [0, 2])
    low, high = side.stack(eqn, 10.69), side.stack(eqp, 10.69)
    side.through(10.69, low, high, "OUTP")
    low, high = side.stack(eqn, 11.2), side.stack(eqp, 11.2)
    side.through(11.2, low, high, "OUTN")
    side.up(11.71, side.gate([eqn], 11.71), "EQ")
    side.down(10.19, side.gate([eqp], 10.19), "eqb")

    # non-overlap: phase 1 half, and the equalizer's inverter
    inverter(side, "xphin", "xphip", 0.3, 0.6, 24.11, "PHI", "phib", 23.355)
    nor(side, ("xn1a", "xn1b", "xp1a", "xp1b"), 0.3, 1.0, 25.91, "phib", "p2d", "p1")
    inverter(side, "xi1n", "xi1p", 0.6, 1.2, 28.21, "p1", "p1b", 27.455)
    inverter(side, "xd1n", "xd1p", 0.3, 0.6, 29.81, "p1b", "p1d", 29.055)
    inverter(side, "xien", "xiep", 0.6, 1.2, 31.41, "EQ", "eqb", 30.655)


def logic_right(d, r):
    side = Side(d, r, 1)

    # load-gate pre-charge to vbp, next to the core
    pregn = side.nmos("xpregn", 4, 1, 10.955)
    pregp = side.pmos("xpregp", 2, 1, 10.955)
    low, high = side.stack(pregn, 10.7), side.stack(pregp, 10.7)
    side.through(10.7, low, high, "gate")
    low, high = side.stack(pregn, 11.21), side.stack(pregp, 11.21)
    side.through(11.21, low, high, "VBP")
    side.up(11.72, side.gate([pregn], 11.72), "PRE")
    side.down(10.19, side.gate([pregp], 10.19), "preb")

    # non-overlap: phase 2 half, the pre inverter and the keeper
    nor(side, ("xn2a", "xn2b", "xp2a", "xp2b"), 0.3, 1.0, 24.37, "PHI", "p1d", "p2")
    inverter(side, "xi2n", "xi2p", 0.6, 1.2, 26.67, "p2", "p2b", 25.915)
    inverter(side, "xd2n", "xd2p", 0.3, 0.6, 28.27, "p2b", "p2d", 27.515)
    inverter(side, "xipn", "xipp", 0.3, 0.6, 29.87, "PRE", "preb", 29.115)
    keep = side.pmos("xkeep", 0.15, 1, 32.0, l=2.0)
    for k, net in ((0, "gate"), (1, "VBP")):
        u = abs(side.at(keep, k))
        side.down(u, side.stack(keep, u), net)
    side.down(32.0, side.gate([keep], 32.0), "VCMO")


def caps(d, r):
    """The load-gate capacitor on the axis, the fixed ones beside it, the switched ones above them at the edges."""
    gate = Cap(d, "xcgate", 23, 23, -11.5, 22.0)
    landing(d, 0.0, CAP_BUS, gate.top)
    for x in (-8.0, 8.0):
        d.via(x, B_TOP + 0.5, "Metal2", "Metal5")
        d.box("Metal5", x - 0.3, B_TOP + 0.2, x + 0.3, gate.bottom.bottom + 0.2)
    d.wire("Metal4", [(-22.0, CAP_BUS), (22.0, CAP_BUS)])
    for s, fix, cc in ((-1, "xcfixp", "xccp"), (1, "xcfixn", "xccn")):
        def X(u):
            return round(s * u, 4)

        def Y(u):
            return X(u + SHIFT)

        fixed = Cap(d, fix, 14.1, 14.1, min(X(13.4), X(27.5)), 23.0)
        switched = Cap(d, cc, 8.1, 8.1, min(X(23.9), X(32.0)), 39.0)
        # fixed: top plate to the output column, bottom plate to the cap bus
        landing(d, Y(14.59), CAP_LANDING, fixed.top)
        d.box("Metal5", X(22.0) - 0.3, CAP_BUS - 0.3, X(22.0) + 0.3, fixed.bottom.bottom + 0.2)
        d.via(X(22.0), CAP_BUS, "Metal4", "Metal5", below=FLAT)
        # switched: plates by the outer lane
        for u, lane, y in ((15.1, 30.5, PLATE_JOG["ctop"]), (17.8, 32.3, PLATE_JOG["cbot"])):
            d.via(Y(u), y, "Metal3", "Metal4", below=UPRIGHT, above=FLAT)
            d.via(X(lane), y, "Metal3", "Metal4", below=UPRIGHT, above=FLAT)
            d.wire("Metal4", [(Y(u), y), (X(lane), y)])
            r.column(X(lane), y, 37.4)
        landing(d, X(30.5), 37.4, switched.top)
        d.via(X(32.3), 37.4, "Metal3", "Metal5")
        d.box("Metal5", X(32.3) - 0.3, 37.1, X(32.3) + 0.3, switched.bottom.bottom + 0.2)


def landing(d, x, y, plate):
    """A top plate brought down to a TopVia1 below its capacitor, and the stack from there to a Metal3 column."""
    d.via(x, y, "Metal3", "TopMetal1")
    d.box("TopMetal1", x - 0.82, y - 0.63, x + 0.82, plate.bottom + 0.4)
