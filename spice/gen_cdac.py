#!/usr/bin/env python3
import re
import sys
from pathlib import Path

BITS = 10
UNIT_W = "1.14u"
UNIT_L = "1.14u"
WIDTH_MIN = 0.15
PORTS = ("VINP VINN VGP VGN VGT TOPP TOPN VCMI TRACK "
         + " ".join(f"D{i}" for i in reversed(range(BITS)))
         + " VREFP VREFN VDDA VSS")

TOP_SWITCH = 6.0

# widths in um of the bit 9 devices, scaled down by weight to WIDTH_MIN
SWITCH_MSB = 12.0
PMOS_MSB = 6.0
NMOS_MSB = 2.0

# first track phase: widths in um of the bit 9 pair and their length
WEAK_NMOS_MSB = 1.4
WEAK_PMOS_MSB = 2.8
WEAK_L = 0.5

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def scaled(width_msb, bit):
    return max(WIDTH_MIN, round(width_msb * 2**bit / 2 ** (BITS - 1), 2))


def weak_size(width_msb, bit):
    width = round(width_msb * 2**bit / 2 ** (BITS - 1), 2)
    if width < WIDTH_MIN:
        return WIDTH_MIN, 0.13
    return width, WEAK_L


def mos(name, drain, gate, source, body, model, width, length=0.13, note=""):
    area = width * 0.34
    perimeter = 2 * (width + 0.34)
    line = (f"x{name} {drain} {gate} {source} {body} sg13_lv_{model} w={width:g}u l={length:g}u ng=1 "
            f"as={area:.4g}p ad={area:.4g}p ps={perimeter:.4g}u pd={perimeter:.4g}u")
    return f"{line} $ {note}" if note else line


def wire(net, femto):
    return f"xw_{net} {net} VSS cparasitic c={femto:g}f"


def units(side, bit, count):
    top = "TOPP" if side == "p" else "TOPN"
    return [f"xunit_{side}{bit}_{k} {top} bottom_{side}{bit} cap_cmim w={UNIT_W} l={UNIT_L}"
            for k in range(count)]


def bit_logic(i):
    d = f"D{i}"
    logic_note = "minimum logic, drives at most 12 fF"
    keeper_note = "minimum, holds a stack node while the stack is off"
    return [
        f"* bit {i} break-before-make",
        mos(f"nand{i}_p1", f"pgate_p{i}", d, "VDDA", "VDDA", "pmos", 0.6, 0.2, note=logic_note),
        mos(f"nand{i}_p2", f"pgate_p{i}", "enable", "VDDA", "VDDA", "pmos", 0.6, 0.2, note=logic_note),
        mos(f"nand{i}_p3", f"pgate_p{i}", f"pgate_n{i}", "VDDA", "VDDA", "pmos", 0.6, 0.2, note=logic_note),
        mos(f"nand{i}_n1", f"pgate_p{i}", d, f"nand{i}_x", "VSS", "nmos", 0.6, note="3-high stack"),
        mos(f"nand{i}_n2", f"nand{i}_x", "enable", f"nand{i}_y", "VSS", "nmos", 0.6, note="3-high stack"),
        mos(f"nand{i}_n3", f"nand{i}_y", f"pgate_n{i}", "VSS", "VSS", "nmos", 0.6, note="3-high stack"),
        mos(f"nand{i}_keepx", f"nand{i}_x", f"pgate_p{i}", "VSS", "VSS", "nmos", WIDTH_MIN, note=keeper_note),
        mos(f"nand{i}_keepy", f"nand{i}_y", f"pgate_p{i}", "VSS", "VSS", "nmos", WIDTH_MIN, note=keeper_note),
        mos(f"invn{i}_n", f"ngate_n{i}", f"pgate_p{i}", "VSS", "VSS", "nmos", 0.2, note=logic_note),
        mos(f"invn{i}_p", f"ngate_n{i}", f"pgate_p{i}", "VDDA", "VDDA", "pmos", 0.8, 0.2, note=logic_note),
        mos(f"nor{i}_p1", f"nor{i}_x", d, "VDDA", "VDDA", "pmos", 0.9, note="3-high stack"),
        mos(f"nor{i}_p2", f"nor{i}_y", "enable_b", f"nor{i}_x", "VDDA", "pmos", 0.9, note="3-high stack"),
        mos(f"nor{i}_p3", f"ngate_p{i}", f"ngate_n{i}", f"nor{i}_y", "VDDA", "pmos", 0.9, note="3-high stack"),
        mos(f"nor{i}_keepx", f"nor{i}_x", f"ngate_p{i}", "VDDA", "VDDA", "pmos", WIDTH_MIN, note=keeper_note),
        mos(f"nor{i}_keepy", f"nor{i}_y", f"ngate_p{i}", "VDDA", "VDDA", "pmos", WIDTH_MIN, note=keeper_note),
        mos(f"nor{i}_n1", f"ngate_p{i}", d, "VSS", "VSS", "nmos", 0.2, note=logic_note),
        mos(f"nor{i}_n2", f"ngate_p{i}", "enable_b", "VSS", "VSS", "nmos", 0.2, note=logic_note),
        mos(f"nor{i}_n3", f"ngate_p{i}", f"ngate_n{i}", "VSS", "VSS", "nmos", 0.2, note=logic_note),
        mos(f"invp{i}_n", f"pgate_n{i}", f"ngate_p{i}", "VSS", "VSS", "nmos", 0.2, note=logic_note),
        mos(f"invp{i}_p", f"pgate_n{i}", f"ngate_p{i}", "VDDA", "VDDA", "pmos", 0.8, 0.2, note=logic_note),
    ]


def bit_plates(i):
    lines = []
    for side, vin, gate in (("p", "VINP", "VGP"), ("n", "VINN", "VGN")):
        net = f"bottom_{side}{i}"
        switch = scaled(SWITCH_MSB, i)
        pmos = scaled(PMOS_MSB, i)
        nmos = scaled(NMOS_MSB, i)
        weak_nw, weak_nl = weak_size(WEAK_NMOS_MSB, i)
        weak_pw, weak_pl = weak_size(WEAK_PMOS_MSB, i)
        scaled_note = f"{2**i}/512 of the msb first-phase switch"
        short_note = "minimum, a long channel would dump its charge on the plate"
        lines += [
            f"* bit {i} {side} half, {2**i} units",
            mos(f"sample_{side}{i}", net, gate, vin, "VSS", "nmos", switch,
                note=f"{2**i}/512 of the msb switch, ron*cs 0.2 ns at ss"),
            mos(f"weakn_{side}{i}", net, "weak_on", vin, "VSS", "nmos", weak_nw, weak_nl,
                note=scaled_note if weak_nl == WEAK_L else short_note),
            mos(f"weakp_{side}{i}", net, "weak_on_b", vin, "VDDA", "pmos", weak_pw, weak_pl,
                note=scaled_note if weak_pl == WEAK_L else short_note),
            mos(f"up_{side}{i}", net, f"pgate_{side}{i}", "VREFP", "VREFP", "pmos", pmos,
                note=f"{2**i}/512 of the msb driver, tau 0.9 ns at ss"),
            mos(f"down_{side}{i}", net, f"ngate_{side}{i}", "VREFN", "VSS", "nmos", nmos,
                note=f"{2**i}/512 of the msb driver, tau 0.9 ns at ss"),
            wire(net, 2 + 0.3 * 2**i),
        ]
        lines += units(side, i, 2**i)
    return lines


def netlist():
    lines = [
        "* generated by spice/gen_cdac.py, edit the script and rerun it",
        "",
        f".subckt cdac {PORTS}",
        "",
        "* top-plate switches",
        mos("top_p", "TOPP", "VGT", "VCMI", "VSS", "nmos", TOP_SWITCH, note="tau 0.7 ns at ss, holds the plate at track start"),
        mos("top_n", "TOPN", "VGT", "VCMI", "VSS", "nmos", TOP_SWITCH, note="tau 0.7 ns at ss, holds the plate at track start"),
        wire("TOPP", 50),
        wire("TOPN", 50),
        "",
        "* driver enable",
        "* The drivers turn off at once when TRACK rises but turn on about 1 ns after it falls, so the",
        "* bootstrapped switches are already open. The delay is set by a capacitor rather than a long",
        "* channel, whose charge pulled track_late below VSS when it turned off.",
        mos("track_n", "track_b", "TRACK", "VSS", "VSS", "nmos", 0.3, note="minimum logic"),
        mos("track_p", "track_b", "TRACK", "VDDA", "VDDA", "pmos", 0.6, 0.2, note="minimum logic"),
        mos("late_n", "track_late", "track_b", "VSS", "VSS", "nmos", 0.15, 0.4, note="slow fall into the capacitor"),
        mos("late_p", "track_late", "track_b", "VDDA", "VDDA", "pmos", 0.6, 0.2, note="fast rise"),
        mos("enable_n1", "enable", "TRACK", "VSS", "VSS", "nmos", 0.6, note="fans out to 11 gates"),
        mos("enable_n2", "enable", "track_late", "VSS", "VSS", "nmos", 0.6, note="fans out to 11 gates"),
        mos("enable_p1", "enable_x", "TRACK", "VDDA", "VDDA", "pmos", 2.0, note="2-high stack"),
        mos("enable_p2", "enable", "track_late", "enable_x", "VDDA", "pmos", 2.0, note="2-high stack"),
        mos("enableb_n", "enable_b", "enable", "VSS", "VSS", "nmos", 1.0, note="fans out to 11 gates"),
        mos("enableb_p", "enable_b", "enable", "VDDA", "VDDA", "pmos", 3.0, 0.2, note="fans out to 11 gates"),
        "xcap_track_late track_late VSS cap_cmim w=2.6u l=2.6u $ 10 fF, sets the delay",
        wire("track_late", 3),
        wire("enable", 20),
        wire("enable_b", 20),
        "",
        "* first track phase",
        "* Small switches per bit take the bottom plates to the input over a few ns, slow against the",
        "* top-plate switches, before the bootstrapped switches close. Moving the plates at once would pull",
        "* the top plates away from VCMI under the boosted top-switch gate.",
        mos("weakon_n", "weak_on", "track_b", "VSS", "VSS", "nmos", 1.0, note="drives 20 gates"),
        mos("weakon_p", "weak_on", "track_b", "VDDA", "VDDA", "pmos", 2.0, note="drives 20 gates"),
        mos("weakonb_n", "weak_on_b", "weak_on", "VSS", "VSS", "nmos", 1.0, note="drives 20 gates"),
        mos("weakonb_p", "weak_on_b", "weak_on", "VDDA", "VDDA", "pmos", 2.0, note="drives 20 gates"),
        wire("weak_on", 10),
        wire("weak_on_b", 10),
        "",
    ]
    for i in reversed(range(BITS)):
        lines += bit_logic(i)
        lines += [wire(f"pgate_p{i}", 5), wire(f"ngate_p{i}", 5), wire(f"pgate_n{i}", 5), wire(f"ngate_n{i}", 5)]
        lines.append("")
        lines += bit_plates(i)
        lines.append("")
    lines += [
        "* dummy units, left on VREFN and VREFP after sampling",
        mos("sample_pdummy", "bottom_pdummy", "VGP", "VINP", "VSS", "nmos", WIDTH_MIN, note="minimum, one unit"),
        mos("down_pdummy", "bottom_pdummy", "enable", "VREFN", "VSS", "nmos", WIDTH_MIN, note="minimum, one unit"),
        wire("bottom_pdummy", 2.3),
        *units("p", "dummy", 1),
        mos("sample_ndummy", "bottom_ndummy", "VGN", "VINN", "VSS", "nmos", WIDTH_MIN, note="minimum, one unit"),
        mos("up_ndummy", "bottom_ndummy", "enable_b", "VREFP", "VREFP", "pmos", WIDTH_MIN, note="minimum, one unit"),
        wire("bottom_ndummy", 2.3),
        *units("n", "dummy", 1),
        "",
        ".ends cdac",
    ]
    return "\n".join(lines) + "\n"


def value(text):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([fpnum]?)", text.lower())
    if not match:
        raise ValueError(f"bad value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def parse(text):
    """Return {bottom net: unit count}, {bottom net: top net} and the set of unit (w, l)."""
    counts, tops, sizes, names = {}, {}, set(), set()
    for line in text.splitlines():
        body = line.split("$")[0].strip()
        if "cap_cmim" not in body or not body.lower().startswith("xunit_"):
            continue
        tokens = body.split()
        if len(tokens) < 4 or tokens[3] != "cap_cmim" or not tokens[0].lower().startswith("x"):
            raise ValueError(f"unparsed unit line: {line}")
        params = {}
        for token in tokens[4:]:
            key, sep, val = token.partition("=")
            if not sep:
                raise ValueError(f"unparsed unit line: {line}")
            params[key.lower()] = val
        if set(params) != {"w", "l"}:
            raise ValueError(f"unit must carry exactly w and l: {line}")
        if tokens[0] in names:
            raise ValueError(f"repeated instance {tokens[0]}")
        names.add(tokens[0])
        top, bottom = tokens[1], tokens[2]
        if tops.setdefault(bottom, top) != top:
            raise ValueError(f"{bottom} reaches two top plates")
        counts[bottom] = counts.get(bottom, 0) + 1
        sizes.add((value(params["w"]), value(params["l"])))
    return counts, tops, sizes


def check(text):
    counts, tops, sizes = parse(text)
    if len(sizes) != 1:
        raise ValueError(f"units differ in size: {sorted(sizes)}")
    expected = {}
    for side, top in (("p", "TOPP"), ("n", "TOPN")):
        expected[f"bottom_{side}dummy"] = (1, top)
        for i in range(BITS):
            expected[f"bottom_{side}{i}"] = (2**i, top)
    found = {net: (counts[net], tops[net]) for net in counts}
    if found != expected:
        wrong = sorted(set(found.items()) ^ set(expected.items()))
        raise ValueError(f"unit count mismatch: {wrong}")
    for side in ("TOPP", "TOPN"):
        total = sum(n for n, top in found.values() if top == side)
        if total != 2**BITS:
            raise ValueError(f"{side} has {total} units")
    return counts, sizes.pop()


def main():
    path = Path(__file__).with_name("cdac.spice")
    text = netlist()
    check(text)
    path.write_text(text)
    print(f"wrote {path}")


if __name__ == "__main__":
    sys.exit(main())
