#!/usr/bin/env python3
import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

LAYERS = ("Activ", "pSD", "NWell", "Cont", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2")

LATCHUP_RULE = "LU.b"
LATCHUP_DISTANCE = 20.0


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: str
    width: float
    run: float
    space: float


WIDE_RULES = (
    WideRule("M1.e", "Metal1", 0.3, 1.0, 0.22),
    WideRule("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *(
        rule
        for level in range(2, 6)
        for rule in (
            WideRule(f"M{level}.e", f"Metal{level}", 0.39, 1.0, 0.24),
            WideRule(f"M{level}.f", f"Metal{level}", 10.0, 10.0, 0.6),
        )
    ),
    WideRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
)

# the ties are grown by a 256-sided polygon drawn just outside the circle,
# which reaches up to 3 nm too far at 20 um, so the figure is measured again
# exactly at the point the search ends on
DISK_SIDES = 256


class RuleError(Exception):
    pass


@dataclass
class Violation:
    x: float
    y: float
    value: float | None = None
    run: float | None = None


@dataclass
class Result:
    rule: str
    violations: list = field(default_factory=list)
    value: float | None = None
    run: float | None = None
    note: str = ""


def default_layer_map():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set and no --layers file was given")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def read_layer_map(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: layer map not found")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise RuleError(f"{path}: layer map unreadable ({error})") from None

    sources = {}
    for entry in tree.getroot().iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = (entry.findtext("source") or "").strip()
        if name.endswith(".drawing"):
            sources.setdefault(name[: -len(".drawing")], []).append(source)

    layers = {}
    for name in LAYERS:
        found = sources.get(name, [])
        if len(found) != 1:
            raise RuleError(f"{path}: {len(found)} entries for {name}.drawing, expected 1")
        text = found[0].split("@")[0]
        number, slash, datatype = text.partition("/")
        if not (slash and number.isdigit() and datatype.isdigit()):
            raise RuleError(f"{path}: {name}.drawing has source '{found[0]}', expected layer/datatype")
        layers[name] = (int(number), int(datatype))
    return layers


def read_regions(path, cell_name, layer_map):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable ({error})") from None

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = " ".join(top.name for top in tops) or "none"
            raise RuleError(f"{path}: {len(tops)} top cells ({names}), give --cell")
        cell = tops[0]

    # copy the shapes out because a region made straight from the iterator
    # still reads the layout, which is gone once this returns
    regions = {}
    for name, (number, datatype) in layer_map.items():
        regions[name] = db.Region()
        index = layout.find_layer(number, datatype)
        if index is not None:
            regions[name].insert(cell.begin_shapes_rec(index))
    return cell.name, layout.dbu, regions


def to_dbu(value, dbu):
    steps = value / dbu
    if abs(steps - round(steps)) > 1e-6:
        raise RuleError(f"database unit {dbu} um does not resolve {value} um")
    return round(steps)


# latch-up

def disk(radius):
    reach = radius / math.cos(math.pi / DISK_SIDES) + 1
    points = [
        db.Point(round(reach * math.cos(2 * math.pi * step / DISK_SIDES)),
                 round(reach * math.sin(2 * math.pi * step / DISK_SIDES)))
        for step in range(DISK_SIDES)
    ]
    return db.Polygon(points)


def beyond(area, ties, distance):
    if distance <= 0:
        return area - ties
    window = db.Region(area.bbox().enlarged(distance, distance))
    near = ties.interacting(window)
    return area - near.minkowski_sum(disk(distance))


def segment_distance(point, edge):
    dx, dy = edge.dx(), edge.dy()
    span = dx * dx + dy * dy
    share = 0.0
    if span:
        share = ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / span
        share = min(1.0, max(0.0, share))
    return math.hypot(point.x - edge.p1.x - share * dx, point.y - edge.p1.y - share * dy)


def tie_distance(point, ties, reach):
    window = db.Region(db.Box(point, point).enlarged(reach, reach))
    nearest = math.inf
    for polygon in ties.interacting(window).each_merged():
        if polygon.inside(point):
            return 0.0
        for edge in polygon.each_edge():
            nearest = min(nearest, segment_distance(point, edge))
    return nearest


def farthest(area, ties, start):
    lower, upper = 0, start
    while not beyond(area, ties, upper).is_empty():
        lower, upper = upper, 2 * upper
    while upper - lower > 1:
        middle = (lower + upper) // 2
        if beyond(area, ties, middle).is_empty():
            upper = middle
        else:
            lower = middle
    reach = 2 * upper + 2
    corners = [point for polygon in beyond(area, ties, lower).each_merged() for point in polygon.each_point_hull()]
    return max(((tie_distance(point, ties, reach), point) for point in corners), key=lambda item: item[0])


def check_latchup(regions, dbu):
    result = Result(LATCHUP_RULE)
    nwell = regions["NWell"]
    nplus = ((regions["Activ"] - regions["pSD"]) - nwell).merged()
    ties = ((regions["Activ"] & regions["pSD"]) - nwell).merged().overlapping(regions["Cont"])

    if nplus.is_empty():
        result.note = "no N+ outside NWell"
        return result
    if ties.is_empty():
        result.note = "no substrate tie"
        for piece in nplus.each_merged():
            center = piece.bbox().center()
            result.violations.append(Violation(center.x * dbu, center.y * dbu))
        return result

    # look for candidates with a disk that stays inside the true circle, so
    # that no part beyond the limit is missed, and judge each by its exact figure
    limit = to_dbu(LATCHUP_DISTANCE, dbu)
    inner = math.floor(limit * math.cos(math.pi / DISK_SIDES)) - 2
    for piece in beyond(nplus, ties, inner).each_merged():
        distance, spot = farthest(db.Region(piece), ties, limit)
        if distance > limit:
            result.violations.append(Violation(spot.x * dbu, spot.y * dbu, distance * dbu))
    result.violations.sort(key=lambda violation: -violation.value)

    if result.violations:
        result.value = result.violations[0].value
    else:
        result.value = farthest(nplus, ties, limit)[0] * dbu
    return result


# wide metal

def run_length(pair):
    first, second = pair.first, pair.second
    dx, dy = second.dx(), second.dy()
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0
    along = [((point.x - second.p1.x) * dx + (point.y - second.p1.y) * dy) / length
             for point in (first.p1, first.p2)]
    return max(0.0, min(max(along), length) - max(min(along), 0.0))


def check_wide(metal, rule, dbu):
    result = Result(rule.name)
    metal = metal.merged()
    half = to_dbu(rule.width / 2, dbu)
    space = to_dbu(rule.space, dbu)
    run = to_dbu(rule.run, dbu)

    # a wide line is what survives sizing the merged layer down and up by half
    # the width, so a line exactly at the width is not wide; the run is the
    # length over which a wide-line edge and a facing edge project onto each
    # other, and it must exceed the rule's run
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        result.note = "no wide line"
        return result

    # shielding is off because the wide part's edges lie on the metal's own
    # edges and would hide every neighbour; a shape standing between a wide
    # line and a farther one cannot fit inside twice the space at the layer's
    # own minimum width and space
    search = 2 * space
    pairs = metal.separation_check(wide, search, False, db.Metrics.Projection, None, run + 1, None, False)
    found = [(pair.distance(), run_length(pair), pair) for pair in pairs.each()]
    if not found:
        result.note = f"no neighbour within {search * dbu:.3f} um"
        return result

    nearest = min(found, key=lambda item: (item[0], -item[1]))
    result.value = nearest[0] * dbu
    result.run = nearest[1] * dbu

    close = [item for item in found if item[0] < space]
    markers = db.Region()
    for _, _, pair in close:
        markers.insert(pair.polygon(1))
    groups = {}
    for index, marker in enumerate(markers.each_merged()):
        for item in close:
            if marker.inside(item[2].bbox().center()):
                groups.setdefault(index, []).append(item)
    for members in groups.values():
        distance, length, pair = min(members, key=lambda item: (item[0], -item[1]))
        center = pair.bbox().center()
        result.violations.append(Violation(center.x * dbu, center.y * dbu, distance * dbu, length * dbu))
    result.violations.sort(key=lambda violation: (violation.value, -violation.run))
    return result


def check_regions(regions, dbu):
    results = [check_latchup(regions, dbu)]
    for rule in WIDE_RULES:
        results.append(check_wide(regions[rule.layer], rule, dbu))
    return results


def check_file(path, cell_name=None, layer_map=None):
    if layer_map is None:
        layer_map = read_layer_map(default_layer_map())
    name, dbu, regions = read_regions(path, cell_name, layer_map)
    return name, check_regions(regions, dbu)


# report

def summary(result):
    head = f"{result.rule} violations {len(result.violations)}"
    if result.note:
        return f"{head} {result.note}"
    if result.rule == LATCHUP_RULE:
        return f"{head} largest distance {result.value:.3f} um"
    return f"{head} smallest space {result.value:.3f} um over {result.run:.3f} um run"


def detail(result, violation):
    place = f"  {result.rule} at {violation.x:.3f} {violation.y:.3f}"
    if violation.value is None:
        return f"{place} no substrate tie"
    if violation.run is None:
        return f"{place} distance {violation.value:.3f} um"
    return f"{place} space {violation.value:.3f} um over {violation.run:.3f} um run"


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on SG13G2 layouts")
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    parser.add_argument("--layers", type=Path, help="KLayout layer properties file (default: the kit's sg13g2.lyp)")
    options = parser.parse_args(argv)

    try:
        layer_map = read_layer_map(options.layers or default_layer_map())
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    status = 0
    for path in options.gds:
        try:
            name, results = check_file(path, options.cell, layer_map)
        except RuleError as error:
            print(f"error: {error}", file=sys.stderr)
            status = 2
            continue
        print(f"{path} cell {name}")
        for result in results:
            print(summary(result))
            for violation in result.violations:
                print(detail(result, violation))
            if result.violations and status == 0:
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
