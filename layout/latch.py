from kit import FLAT, Drawing, Gate, Mos

# rows: active bottoms of the nmos rows and the pmos row
N1, N2, P = 0.9, 3.5, 8.3
NMOS_RING = (-6.6, 0.0, 6.6, 4.7)
PMOS_RING = (-6.6, 7.5, 6.6, 9.4)
BOTTOM, TOP = -1.03, 10.64
# second-metal tracks through the rows, fourth-metal tracks over the rings
TAIL, MID, OUT, SR_LOW, SR_HIGH = 1.4, 3.2, 3.75, 1.15, 8.55
CROSS = {"outp": 5.0, "outn": 5.6, "Q": 6.2, "QB": 6.8}

DEVICES = [
    # name, kind, w, l, ng, x, y
    ("xtail", "nmos", 2.0, 0.13, 2, 0.0, N1),
    ("xinp", "nmos", 4.0, 0.13, 2, -2.6, N1),
    ("xinn", "nmos", 4.0, 0.13, 2, 2.6, N1),
    ("xcnp", "nmos", 1.0, 0.13, 2, -2.6, N2),
    ("xcnn", "nmos", 1.0, 0.13, 2, 2.6, N2),
    ("xcpp", "pmos", 1.0, 0.13, 2, -2.6, P),
    ("xcpn", "pmos", 1.0, 0.13, 2, 2.6, P),
    ("xrdp", "pmos", 0.5, 0.13, 1, -1.305, P),
    ("xrop", "pmos", 0.5, 0.13, 1, -0.795, P),
    ("xron", "pmos", 0.5, 0.13, 1, 0.795, P),
    ("xrdn", "pmos", 0.5, 0.13, 1, 1.305, P),
    ("xq3", "nmos", 0.5, 0.13, 1, -4.6, N1),
    ("xq4", "nmos", 0.5, 0.13, 1, -5.8, N1),
    ("xqb3", "nmos", 0.5, 0.13, 1, 4.6, N1),
    ("xqb4", "nmos", 0.5, 0.13, 1, 5.8, N1),
    ("xq1", "pmos", 0.5, 0.13, 1, -4.6, P),
    ("xq2", "pmos", 0.5, 0.13, 1, -5.8, P),
    ("xqb1", "pmos", 0.5, 0.13, 1, 4.6, P),
    ("xqb2", "pmos", 0.5, 0.13, 1, 5.8, P),
]

# each half: the input pair device, cross-coupled pair, resets, sr latch, and its nets
HALVES = [
    (-1, dict(inp="xinp", cn="xcnp", cp="xcpp", rd="xrdp", ro="xrop", n_out="xq3", n_other="xq4", p_out="xq1", p_other="xq2",
              port="INP", out="outp", other="outn", q="Q", q_other="QB")),
    (1, dict(inp="xinn", cn="xcnn", cp="xcpn", rd="xrdn", ro="xron", n_out="xqb3", n_other="xqb4", p_out="xqb1", p_other="xqb2",
             port="INN", out="outn", other="outp", q="QB", q_other="Q")),
]


def draw():
    d = Drawing("latch")
    m = {name: Mos(d, name, kind, w, l, ng, x, y) for name, kind, w, l, ng, x, y in DEVICES}

    # guard rings and wells
    d.ring("ptap1", *NMOS_RING)
    outer = d.ring("ntap1", *PMOS_RING)
    d.implant([m["xq1"], m["xq2"]])
    d.implant([m["xqb1"], m["xqb2"]])
    d.box("NWell", outer.left - 0.24, outer.bottom - 0.24, outer.right + 0.24, outer.top + 0.24)
    vss_rail, vdd_rail = NMOS_RING[1] - 1.0, PMOS_RING[3] + 1.0

    # tail and strobe
    for x in (-0.51, 0.51):
        tie(d, x, N1, NMOS_RING[1] - 0.1)
    d.via(0.0, TAIL, "Metal1", "Metal2")
    Gate(d, [m["xtail"]], "top").via(0.0, "Metal3")
    resets = Gate(d, [m["xrdp"], m["xrop"], m["xron"], m["xrdn"]], "bottom").via(0.0, "Metal3")
    d.wire("Metal3", [(0.0, BOTTOM + 0.1), (0.0, resets.y)], 0.2)
    d.label("Metal3", (-0.1, BOTTOM, 0.1, BOTTOM + 0.4), "STRB")
    d.wire("Metal2", [(-3.11, TAIL), (3.11, TAIL)], 0.2)

    for s, h in HALVES:
        def X(value):
            return round(s * value, 4)

        # input pair, gate from the bottom edge
        gate = Gate(d, [m[h["inp"]]], "bottom").via(X(2.6), "Metal3")
        d.wire("Metal3", [(X(2.6), BOTTOM + 0.1), (X(2.6), gate.y)], 0.2)
        d.label("Metal3", (X(2.6) - 0.1, BOTTOM, X(2.6) + 0.1, BOTTOM + 0.4), h["port"])
        for x in (3.11, 2.09):
            d.via(X(x), TAIL, "Metal1", "Metal2")

        # mid node: input drain up to the cross-coupled nmos source, and its reset
        d.box("Metal1", X(2.6) - 0.08, N1 + 2.0, X(2.6) + 0.08, N2)
        d.via(X(2.6), MID, "Metal1", "Metal2")
        d.wire("Metal2", [(X(2.6), MID), (X(1.56), MID)], 0.2)
        d.via(X(1.56), MID, "Metal2", "Metal3")
        d.wire("Metal3", [(X(1.56), MID), (X(1.56), SR_HIGH)], 0.2)
        d.via(X(1.56), SR_HIGH, "Metal1", "Metal3")

        # output node: cross-coupled drains and its reset
        for x in (3.11, 2.09):
            d.via(X(x), OUT, "Metal1", "Metal2")
        d.wire("Metal2", [(X(3.11), OUT), (X(0.54), OUT)], 0.2)
        for x in (2.6, 0.54):
            d.via(X(x), OUT, "Metal2", "Metal3")
            d.wire("Metal3", [(X(x), OUT), (X(x), SR_HIGH)], 0.2)
            d.via(X(x), SR_HIGH, "Metal1", "Metal3")
        for x in (3.11, 2.09, 1.05):
            tie(d, X(x), P + m[h["cp"]].active.height(), PMOS_RING[3] + 0.1)

        # cross-coupled gates, from the other side's output
        low = Gate(d, [m[h["cn"]]], "top", reach=[X(3.2)]).via(X(3.2), "Metal3", inner=(0.38, 0.38))
        high = Gate(d, [m[h["cp"]]], "bottom", reach=[X(3.2)]).via(X(3.2), "Metal3")
        d.wire("Metal3", [(X(3.2), low.y), (X(3.2), high.y)], 0.2)

        # sr latch: gates
        for x, n_name, p_name in ((4.6, "n_out", "p_out"), (5.8, "n_other", "p_other")):
            low = Gate(d, [m[h[n_name]]], "top").via(X(x), "Metal3")
            high = Gate(d, [m[h[p_name]]], "bottom").via(X(x), "Metal3")
            d.wire("Metal3", [(X(x), low.y), (X(x), high.y)], 0.2)

        # sr latch: stack node, rails and output
        d.wire("Metal1", [(X(5.545), SR_LOW), (X(4.855), SR_LOW)], 0.16)
        tie(d, X(6.055), N1, NMOS_RING[1] - 0.1)
        for x in (4.855, 6.055):
            tie(d, X(x), P + 0.5, PMOS_RING[3] + 0.1)
        d.via(X(4.345), SR_LOW, "Metal1", "Metal2", above=FLAT)
        d.wire("Metal2", [(X(4.345), SR_LOW), (X(3.9), SR_LOW)], 0.2)
        for x in (4.345, 5.545):
            d.via(X(x), SR_HIGH, "Metal1", "Metal2", above=FLAT)
        d.wire("Metal2", [(X(5.545), SR_HIGH), (X(3.9), SR_HIGH)], 0.2)
        for y in (SR_LOW, SR_HIGH):
            d.via(X(3.9), y, "Metal2", "Metal3", below=FLAT)
        d.wire("Metal3", [(X(3.9), SR_LOW), (X(3.9), TOP - 0.1)], 0.2)
        d.label("Metal3", (X(3.9) - 0.1, TOP - 0.4, X(3.9) + 0.1, TOP), h["q"])

        # crossings over the rings: own output to the far gates, own q to the far sr gate
        y = CROSS[h["out"]]
        d.wire("Metal4", [(X(4.6), y), (X(-3.2), y)], 0.2)
        for x in (4.6, 2.6, -3.2):
            d.via(X(x), y, "Metal3", "Metal4")
        y = CROSS[h["q"]]
        d.wire("Metal4", [(X(3.9), y), (X(-5.8), y)], 0.2)
        for x in (3.9, -5.8):
            d.via(X(x), y, "Metal3", "Metal4")

    # supply rails on second metal along the bottom and top edges
    for y0, y1, name in ((BOTTOM, NMOS_RING[1], "VSS"), (PMOS_RING[3], TOP, "VDDA")):
        d.label("Metal2", (outer.left - 0.24, y0, outer.right + 0.24, y1), name)
        rail = PMOS_RING[3] + 0.5 if name == "VDDA" else NMOS_RING[1] - 0.5
        for x in [-7.1 + 1.0 * k for k in range(15)]:
            d.via(x, rail, "Metal1", "Metal2", columns=2, rows=2)
    return d


def tie(d, x, y_from, y_to):
    """A source strip run out in first metal to a guard ring."""
    d.box("Metal1", x - 0.08, y_from, x + 0.08, y_to)
