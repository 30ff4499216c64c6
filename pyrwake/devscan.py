"""Terminal voltages of every MOS of the macro over a transient run, held to the thin-oxide limit.

Vgs, Vgd and Vds always count, and Vgb counts only while the channel is off (an NMOS with both V(g)-V(s) and
V(g)-V(d) below THRESHOLD, a PMOS with both V(s)-V(g) and V(d)-V(g) below it), because an inverted channel
stands between the gate oxide and the bulk.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

LIMIT = 1.32
EDGE_LIMIT = 1.45
EDGE_WINDOW = 1e-9
THRESHOLD = 0.3
ROWS = 40

MOS_MODELS = {"sg13_lv_nmos": 1, "sg13_lv_pmos": -1}
KIT_CELLS = {
    "cap_cmim", "cap_rfcmim", "cparasitic", "rsil", "rhigh", "rppd", "rparasitic", "ptap1", "ntap1",
    "dantenna", "dpantenna", "isolbox", "dpwdnw", "ddnwpsub", "bondpad", "schottky_nbl1",
    "diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv", "sg13_hv_svaricap",
    "npn13g2", "npn13g2_5t", "npn13g2l", "npn13g2l_5t", "npn13g2v", "npn13g2v_5t", "pnpmpa",
}
QUANTITIES = ("vgs", "vgd", "vgb", "vds")

# element letters with no gate oxide of their own; m and n would be MOS outside the kit subcircuits
PASSED_ELEMENTS = set("abcdefghijklopqrstuvwyz")
TOP_CARDS = {
    ".param", ".params", ".option", ".options", ".opt", ".temp", ".model", ".ic", ".nodeset", ".func",
    ".csparam", ".tran", ".op", ".ac", ".dc", ".noise", ".tf", ".sens", ".four", ".save", ".print",
    ".plot", ".probe", ".meas", ".measure", ".width", ".title",
}
SUBCKT_CARDS = {".param", ".params", ".model", ".func", ".ic", ".nodeset"}

CHUNK = 256
SPICE_FAILURE = re.compile(r"^\s*(error|fatal)\b.*|.*(interrupted due to error|timestep too small|aborted).*",
                           re.IGNORECASE | re.MULTILINE)


class DevscanError(Exception):
    pass


@dataclass
class Instance:
    place: str
    name: str
    nodes: list
    cell: str


@dataclass
class Subckt:
    place: str
    name: str
    ports: list
    body: list = field(default_factory=list)


@dataclass
class Netlist:
    subckts: dict
    top: list
    globals: set


@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str

    @property
    def polarity(self):
        return MOS_MODELS[self.model]


@dataclass
class Plot:
    name: str
    variables: list
    kinds: list
    data: np.ndarray


@dataclass
class Row:
    device: str
    model: str
    quantity: str
    peak: float
    at: float
    above: float
    verdict: str


# netlist

def logical_lines(path, title=True, seen=()):
    """(place, text) of every card of a SPICE file, continuations joined and includes expanded."""
    path = Path(path)
    if not path.is_file():
        raise DevscanError(f"{path}: no such file")
    if path.resolve() in seen:
        raise DevscanError(f"{path}: includes itself")
    seen = seen + (path.resolve(),)

    cards = []
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if title and number == 1:
            continue
        text = raw.split(";", 1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not cards:
                raise DevscanError(f"{path}:{number}: continuation with no card before it")
            cards[-1][1] += " " + text[1:].strip()
            continue
        cards.append([f"{path}:{number}", text])

    for place, text in cards:
        words = text.split()
        if words[0].lower() == ".include":
            if len(words) != 2:
                raise DevscanError(f"{place}: .include needs one file name")
            name = words[1].strip("\"'")
            yield from logical_lines(path.parent / name, title=False, seen=seen)
        else:
            yield place, text.lower()


def head_words(text):
    """Words of a card before its first parameter (name=value or params:)."""
    words = re.sub(r"\s*=\s*", "=", text).split()
    for index, word in enumerate(words):
        if "=" in word or word == "params:":
            return words[:index]
    return words


def read_netlist(path):
    subckts = {}
    top = []
    global_nets = {"0"}
    current = None
    control = None

    for place, text in logical_lines(path):
        word = text.split()[0]
        if control:
            if word == ".endc":
                control = None
            continue
        if word == ".control":
            if current:
                raise DevscanError(f"{place}: .control inside .subckt {current.name}")
            control = place
        elif word == ".subckt":
            if current:
                raise DevscanError(f"{place}: .subckt inside .subckt {current.name} is not supported")
            words = head_words(text)
            if len(words) < 2:
                raise DevscanError(f"{place}: .subckt without a name")
            if words[1] in subckts:
                raise DevscanError(f"{place}: .subckt {words[1]} is defined twice")
            current = Subckt(place, words[1], words[2:])
        elif word == ".ends":
            if not current:
                raise DevscanError(f"{place}: .ends outside a subcircuit")
            words = text.split()
            if len(words) > 1 and words[1] != current.name:
                raise DevscanError(f"{place}: .ends {words[1]} closes .subckt {current.name}")
            subckts[current.name] = current
            current = None
        elif word == ".end":
            break
        elif word == ".global":
            if current:
                raise DevscanError(f"{place}: .global inside .subckt {current.name}")
            global_nets.update(text.split()[1:])
        elif word == ".lib":
            if current or len(text.split()) != 3:
                raise DevscanError(f"{place}: only a model library reference (.lib FILE SECTION) is read")
        elif word.startswith("."):
            if word not in (SUBCKT_CARDS if current else TOP_CARDS):
                where = f"in .subckt {current.name}" if current else "at the top level"
                raise DevscanError(f"{place}: cannot parse {word} {where}")
        elif word[0] == "x":
            words = head_words(text)
            if len(words) < 2:
                raise DevscanError(f"{place}: subcircuit instance without a cell: {text}")
            instance = Instance(place, words[0], words[1:-1], words[-1])
            (current.body if current else top).append(instance)
        elif word[0] not in PASSED_ELEMENTS:
            raise DevscanError(f"{place}: cannot parse: {text}")

    if control:
        raise DevscanError(f"{control}: .control without .endc")
    if current:
        raise DevscanError(f"{current.place}: .subckt {current.name} has no .ends")
    return Netlist(subckts, top, global_nets)


def flatten(netlist, dut="xdut"):
    """Every MOS below the instance dut (the whole deck if dut is empty), in ngspice's flattened names."""
    devices = []

    def net(node, prefix, ports):
        if node in ports:
            return ports[node]
        return node if node in netlist.globals else prefix + node

    def expand(instances, prefix, ports, stack):
        for instance in instances:
            name = prefix + instance.name
            nodes = [net(node, prefix, ports) for node in instance.nodes]
            if instance.cell in MOS_MODELS:
                if len(nodes) != 4:
                    raise DevscanError(f"{instance.place}: {instance.cell} needs 4 nodes, "
                                       f"{instance.name} has {len(nodes)}")
                devices.append(Device(name, instance.cell, *nodes))
            elif instance.cell in netlist.subckts:
                cell = netlist.subckts[instance.cell]
                if cell.name in stack:
                    raise DevscanError(f"{instance.place}: {cell.name} instantiates itself")
                if len(nodes) != len(cell.ports):
                    raise DevscanError(f"{instance.place}: {instance.name} has {len(nodes)} nodes, "
                                       f"{cell.name} has {len(cell.ports)} ports")
                expand(cell.body, name + ".", dict(zip(cell.ports, nodes)), stack | {cell.name})
            elif instance.cell not in KIT_CELLS:
                raise DevscanError(f"{instance.place}: subcircuit {instance.cell} is not defined")

    top = netlist.top
    if dut:
        top = [instance for instance in netlist.top if instance.name == dut.lower()]
        if not top:
            raise DevscanError(f"no top-level instance {dut}")
    expand(top, "", {}, frozenset())
    if not devices:
        raise DevscanError(f"no MOS below {dut or 'the top level'}")
    return devices


# raw file

def read_raw(path):
    """Every plot of an ngspice raw file, binary or ascii."""
    path = Path(path)
    if not path.is_file():
        raise DevscanError(f"{path}: no such file")
    size = path.stat().st_size
    plots = []
    with path.open("rb") as stream:
        while stream.tell() < size:
            plot = read_plot(path, stream, size)
            if plot is None:
                break
            plots.append(plot)
    if not plots:
        raise DevscanError(f"{path}: no plot")
    return plots


def read_plot(path, stream, size):
    header = {}
    while True:
        line = stream.readline()
        if not line:
            if header:
                raise DevscanError(f"{path}: header ends before its data")
            return None
        text = line.decode("latin-1").strip()
        if not text and not header:
            continue
        key, colon, value = text.partition(":")
        if not colon:
            raise DevscanError(f"{path}: not a raw file header line: {text[:60]!r}")
        key = key.strip().lower()
        if key in ("variables", "binary", "values"):
            break
        header[key] = value.strip()

    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
        flags = header["flags"].lower().split()
    except (KeyError, ValueError) as error:
        raise DevscanError(f"{path}: bad or missing header entry ({error})") from None
    if key != "variables" or count < 1 or points < 0:
        raise DevscanError(f"{path}: header has no variables")
    if "complex" in flags or "real" not in flags:
        raise DevscanError(f"{path}: only real plots are read, flags are {header['flags']!r}")

    variables, kinds = [], []
    for index in range(count):
        words = stream.readline().decode("latin-1").split()
        if len(words) < 3 or words[0] != str(index):
            raise DevscanError(f"{path}: variable {index} is garbled")
        variables.append(words[1].lower())
        kinds.append(words[2].lower())

    line = stream.readline().decode("latin-1").strip().lower()
    if line == "binary:":
        start = stream.tell()
        end = start + 8 * count * points
        if end > size:
            raise DevscanError(f"{path}: binary data ends early ({size - start} of {end - start} bytes)")
        data = np.memmap(path, dtype="<f8", mode="r", offset=start, shape=(points, count))
        stream.seek(end)
    elif line == "values:":
        data = read_values(path, stream, count, points)
    else:
        raise DevscanError(f"{path}: expected Binary: or Values:, found {line[:40]!r}")
    return Plot(header.get("plotname", "").lower(), variables, kinds, data)


def read_values(path, stream, count, points):
    data = np.empty((points, count))
    words = []
    for point in range(points):
        while len(words) < count + 1:
            line = stream.readline()
            if not line:
                raise DevscanError(f"{path}: values end at point {point} of {points}")
            words += line.split()
        if words[0] != str(point).encode():
            raise DevscanError(f"{path}: point {point} is garbled")
        try:
            data[point] = [float(word) for word in words[1:count + 1]]
        except ValueError:
            raise DevscanError(f"{path}: unreadable value at point {point}") from None
        words = words[count + 1:]
    if words:
        raise DevscanError(f"{path}: values left over after point {points - 1}")
    return data


def transient(plots, path="raw file"):
    found = [plot for plot in plots if plot.variables[0] == "time"]
    if len(found) != 1:
        raise DevscanError(f"{path}: {len(found)} transient plots, expected one")
    plot = found[0]
    time = np.asarray(plot.data[:, 0])
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise DevscanError(f"{path}: time is not a rising sequence of two or more points")
    return plot, time


def node_columns(plot):
    columns = {}
    for index, (name, kind) in enumerate(zip(plot.variables, plot.kinds)):
        if kind == "voltage":
            if name.startswith("v(") and name.endswith(")"):
                name = name[2:-1]
            columns[name] = index
    return columns


def node_voltages(plot, nodes, path="raw file"):
    """(T, N + 1) array of the named node voltages after a column of ground, and the column of each node."""
    columns = node_columns(plot)
    wanted = sorted(set(nodes) - {"0"})
    missing = [node for node in wanted if node not in columns]
    if missing:
        more = f" and {len(missing) - 5} more" if len(missing) > 5 else ""
        raise DevscanError(f"{path}: no voltage of {', '.join(missing[:5])}{more}")
    volts = np.zeros((plot.data.shape[0], len(wanted) + 1))
    volts[:, 1:] = plot.data[:, [columns[node] for node in wanted]]
    index = {node: column for column, node in enumerate(wanted, 1)}
    index["0"] = 0
    return volts, index


# stress

def longest_above(time, signal, level):
    """Longest contiguous time of signal above level, crossings linearly interpolated."""
    above = signal > level
    if not above.any():
        return 0.0
    step = np.diff(above.astype(np.int8))
    index = np.nonzero(step)[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    crossings = time[index] + fraction * (time[index + 1] - time[index])
    starts = list(crossings[step[index] > 0])
    ends = list(crossings[step[index] < 0])
    if above[0]:
        starts.insert(0, time[0])
    if above[-1]:
        ends.append(time[-1])
    return float(max(end - start for start, end in zip(starts, ends)))


def verdict(peak, above, limit=LIMIT, edge_limit=EDGE_LIMIT, window=EDGE_WINDOW):
    if peak > edge_limit or above >= window:
        return "hit"
    if peak > limit:
        return "edge"
    return "ok"


def stress(time, volts, index, devices, limit=LIMIT, edge_limit=EDGE_LIMIT, window=EDGE_WINDOW,
           threshold=THRESHOLD):
    """A Row for every device and quantity."""
    rows = []
    for first in range(0, len(devices), CHUNK):
        group = devices[first:first + CHUNK]
        gate, source, drain, bulk = (volts[:, [index[getattr(device, terminal)] for device in group]]
                                     for terminal in ("gate", "source", "drain", "bulk"))
        polarity = np.array([device.polarity for device in group])
        vgs = gate - source
        vgd = gate - drain
        off = (polarity * vgs < threshold) & (polarity * vgd < threshold)
        series = {
            "vgs": np.abs(vgs),
            "vgd": np.abs(vgd),
            "vgb": np.where(off, np.abs(gate - bulk), 0.0),
            "vds": np.abs(drain - source),
        }
        for quantity in QUANTITIES:
            values = series[quantity]
            peaks = values.argmax(axis=0)
            for column, device in enumerate(group):
                peak = float(values[peaks[column], column])
                above = longest_above(time, values[:, column], limit) if peak > limit else 0.0
                rows.append(Row(device.name, device.model, quantity, peak, float(time[peaks[column]]),
                                above, verdict(peak, above, limit, edge_limit, window)))
    return rows


def ranked(rows):
    return sorted(rows, key=lambda row: (-row.peak, row.device, QUANTITIES.index(row.quantity)))


def report(rows, devices, count=ROWS, out=None):
    """Print the table and the summary line; the hit and edge counts are of device and quantity pairs."""
    out = out or sys.stdout
    order = ranked(rows)
    shown = order[:count] + [row for row in order[count:] if row.verdict == "hit"]
    width = max([len(row.device) for row in shown] + [6])
    print(f"{'device':<{width}}  {'model':<12}  qty  {'peak V':>7}  {'at ns':>9}  {'above ns':>8}  verdict",
          file=out)
    for row in shown:
        print(f"{row.device:<{width}}  {row.model:<12}  {row.quantity}  {row.peak:7.4f}  {row.at * 1e9:9.3f}  "
              f"{row.above * 1e9:8.3f}  {row.verdict}", file=out)
    hits = sum(row.verdict == "hit" for row in rows)
    edges = sum(row.verdict == "edge" for row in rows)
    worst = order[0]
    print(f"devscan: {len(devices)} devices, {hits} hits, {edges} edge overshoots, "
          f"worst {worst.peak:.3f} V at {worst.device} ({worst.quantity})", file=out)
    return hits


def scan(netlist_path, raw_path, dut="xdut", **limits):
    devices = flatten(read_netlist(netlist_path), dut)
    plot, time = transient(read_raw(raw_path), raw_path)
    nodes = sorted({node for device in devices
                    for node in (device.drain, device.gate, device.source, device.bulk)})
    volts, index = node_voltages(plot, nodes, raw_path)
    return devices, stress(time, volts, index, devices, **limits)


# signoff run folder

def edit_deck(text, raw_name):
    """The deck with its saves replaced by save all and its transient written to raw_name."""
    cards = []
    last = None
    for line in text.splitlines():
        if line.startswith("+") and last is not None:
            cards[last] += " " + line[1:].strip()
            continue
        if line.strip() and not line.lstrip().startswith("*"):
            last = len(cards)
        cards.append(line)

    out = []
    control = False
    settings = []
    tran = []
    for card in cards:
        word = card.split()[0].lower() if card.split() else ""
        if control:
            if word == ".endc":
                control = False
            elif word == "tran":
                tran.append(card)
            elif word in ("set", "option") and not re.search(r"filetype|num_threads", card, re.IGNORECASE):
                settings.append(card)
        elif word == ".control":
            control = True
        elif word == ".tran":
            tran.append("tran " + card.split(None, 1)[1])
        elif word != ".save":
            out.append(card)
    if len(tran) != 1:
        raise DevscanError(f"the deck has {len(tran)} transient analyses, expected one")

    block = [".control", *settings, "set num_threads=1", "set filetype=binary", "save all", tran[0],
             f"write {raw_name}", ".endc"]
    ends = [index for index, card in enumerate(out) if card.strip().lower() == ".end"]
    at = ends[-1] if ends else len(out)
    return "\n".join(out[:at] + block + out[at:]) + "\n"


def startup_folder(folder):
    """Folder of the ngspice start-up file that signoff wrote for the run (it loads the kit's OSDI models)."""
    folder = Path(folder).resolve()
    for place in (folder, *folder.parents):
        for candidate in (place, place / "spice"):
            if (candidate / ".spiceinit").is_file():
                return candidate
    raise DevscanError(f"{folder}: no .spiceinit in it or in the spice folder of a signoff job above it")


def simulate(folder, scratch, raw_name="devscan.raw"):
    """Copy a signoff run folder to scratch, run its deck saving every node, return the raw file."""
    folder = Path(folder)
    for name in ("run.sp", "cells.spice"):
        if not (folder / name).is_file():
            raise DevscanError(f"{folder}: no {name}")
    if shutil.which("ngspice") is None:
        raise DevscanError("ngspice is not on the PATH")
    startup = startup_folder(folder)

    if scratch.exists():
        shutil.rmtree(scratch)
    shutil.copytree(folder, scratch, ignore=shutil.ignore_patterns("*.raw", "*.log", "*.cmd"))
    deck = scratch / "run.sp"
    deck.write_text(edit_deck(deck.read_text(), raw_name))

    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(startup))
    with (scratch / "run.log").open("w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=scratch, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    raw = scratch / raw_name
    failed = SPICE_FAILURE.search((scratch / "run.log").read_text(errors="replace"))
    if result.returncode != 0 or failed or not raw.is_file():
        reason = failed[0].strip() if failed else f"exit {result.returncode}"
        raise DevscanError(f"ngspice failed in {scratch} ({reason}), see run.log")
    return deck, raw


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pyrwake.devscan",
                                     description="Largest MOS terminal voltages of a transient run.")
    parser.add_argument("netlist", nargs="?", help="deck of the run (its includes are read too)")
    parser.add_argument("raw", nargs="?", help="ngspice raw file of the run, binary or ascii")
    parser.add_argument("--run", metavar="FOLDER", help="signoff run folder to simulate again and scan")
    parser.add_argument("--scratch", default="build/devscan", help="where --run simulates (%(default)s)")
    parser.add_argument("--dut", default="xdut", help="instance scanned, empty for the whole deck")
    parser.add_argument("--limit", type=float, default=LIMIT, help="oxide limit, V (%(default)s)")
    parser.add_argument("--edge-limit", type=float, default=EDGE_LIMIT,
                        help="highest accepted edge overshoot, V (%(default)s)")
    parser.add_argument("--edge-window", type=float, default=EDGE_WINDOW,
                        help="time above the limit from which an overshoot is a hit, s (%(default)s)")
    parser.add_argument("--threshold", type=float, default=THRESHOLD,
                        help="gate drive below which a channel is off, V (%(default)s)")
    parser.add_argument("--rows", type=int, default=ROWS, help="rows shown besides the hits (%(default)s)")
    args = parser.parse_args(argv)

    try:
        if args.run:
            if args.netlist or args.raw:
                raise DevscanError("give either --run FOLDER or NETLIST RAW")
            folder = Path(args.run)
            scratch = Path(args.scratch) / folder.resolve().parent.name / folder.resolve().name
            netlist, raw = simulate(folder, scratch)
        elif args.netlist and args.raw:
            netlist, raw = args.netlist, args.raw
        else:
            raise DevscanError("give NETLIST RAW or --run FOLDER")
        devices, rows = scan(netlist, raw, args.dut, limit=args.limit, edge_limit=args.edge_limit,
                             window=args.edge_window, threshold=args.threshold)
    except DevscanError as error:
        print(f"devscan: {error}", file=sys.stderr)
        return 2
    return 1 if report(rows, devices, args.rows) else 0


if __name__ == "__main__":
    sys.exit(main())
