import subprocess
from pathlib import Path

import numpy as np
import pytest

from pyrwake import devscan

CASES = Path(__file__).parent / "cases" / "devscan"

ONE_DEVICE = """one device below the macro instance
.subckt cell d g s b
x1 d g s b {model} w=1u l=0.13u
.ends cell
xdut d g s b cell
.end
"""

TWO_DEVICES = """two devices with gates of their own
.subckt cell d g1 g2 s b
x1 d g1 s b sg13_lv_nmos w=1u l=0.13u
x2 d g2 s b sg13_lv_nmos w=1u l=0.13u
.ends cell
xdut d g1 g2 s b cell
.end
"""


def write_raw(path, time, nodes, binary=True):
    names = ["time"] + list(nodes)
    lines = ["Title: devscan test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names) + 1}", f"No. Points: {len(time)}", "Variables:",
             "\t0\ttime\ttime"]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(nodes, 1)]
    lines.append(f"\t{len(names)}\ti(vsupply)\tcurrent")
    table = np.column_stack([time] + [nodes[name] for name in nodes] + [np.full(len(time), -1e-3)])
    if binary:
        path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())
    else:
        values = ["Values:"]
        for point, row in enumerate(table):
            values.append(f" {point}\t{row[0]:.15e}")
            values += [f"\t{value:.15e}" for value in row[1:]]
            values.append("")
        path.write_text("\n".join(lines + values) + "\n")
    return path


def pulse(high, above, level=1.32, start=1e-9, edge=0.1e-9, stop=6e-9):
    """Corners of a trapezoid from 0 V that stays above level for the time above."""
    crossing = edge * level / high
    top = above - 2 * (edge - crossing)
    time = [0.0, start, start + edge, start + edge + top, start + 2 * edge + top, stop]
    return np.array(time), np.array([0.0, 0.0, high, high, 0.0, 0.0])


def scan_one(tmp_path, time, nodes, model="sg13_lv_nmos", binary=True):
    deck = tmp_path / "deck.sp"
    deck.write_text(ONE_DEVICE.format(model=model))
    raw = write_raw(tmp_path / "run.raw", time, nodes, binary)
    devices, rows = devscan.scan(deck, raw)
    assert [device.name for device in devices] == ["xdut.x1"]
    return {row.quantity: row for row in rows}


def constant(time, **levels):
    return {name: np.full(len(time), float(value)) for name, value in levels.items()}


# known answers

@pytest.mark.parametrize("binary", [True, False])
@pytest.mark.parametrize("high, above, expected", [
    (1.40, 0.5e-9, "edge"),
    (1.40, 2.0e-9, "hit"),
    (1.50, 0.2e-9, "hit"),
])
def test_gate_pulse_is_judged_on_height_and_time_above(tmp_path, binary, high, above, expected):
    time, gate = pulse(high, above)
    rows = scan_one(tmp_path, time, {"g": gate, **constant(time, d=0, s=0, b=0)}, binary=binary)
    assert rows["vgs"].peak == pytest.approx(high, abs=1e-12)
    assert rows["vgs"].at == pytest.approx(1.1e-9, abs=1e-15)
    assert rows["vgs"].above == pytest.approx(above, abs=1e-15)
    assert rows["vgs"].verdict == expected
    assert rows["vgd"].verdict == expected
    assert rows["vds"].peak == 0 and rows["vds"].verdict == "ok"


def test_a_falling_source_is_found_as_well(tmp_path):
    time, drop = pulse(1.40, 0.5e-9)
    rows = scan_one(tmp_path, time, {"s": -drop, **constant(time, d=0, g=0, b=0)})
    assert rows["vgs"].peak == pytest.approx(1.40, abs=1e-12)
    assert rows["vgs"].verdict == "edge"
    assert rows["vds"].peak == pytest.approx(1.40, abs=1e-12)
    assert rows["vgd"].verdict == "ok"


def test_an_on_switch_is_judged_on_vgs_not_vgb(tmp_path):
    time = np.array([0.0, 5e-9])
    rows = scan_one(tmp_path, time, constant(time, g=2.1, d=1.0, s=1.0, b=0))
    assert rows["vgs"].peak == pytest.approx(1.1)
    assert rows["vgb"].peak == 0
    assert {row.verdict for row in rows.values()} == {"ok"}


def test_an_off_switch_is_judged_on_vgb(tmp_path):
    time = np.array([0.0, 5e-9])
    rows = scan_one(tmp_path, time, constant(time, g=2.1, d=2.0, s=2.0, b=0))
    assert rows["vgb"].peak == pytest.approx(2.1)
    assert rows["vgb"].above == pytest.approx(5e-9)
    assert rows["vgb"].verdict == "hit"
    assert rows["vgs"].verdict == "ok"


@pytest.mark.parametrize("drain, source", [(2.0, 1.0), (1.0, 2.0)])
def test_a_channel_on_from_either_end_hides_vgb(tmp_path, drain, source):
    time = np.array([0.0, 5e-9])
    rows = scan_one(tmp_path, time, constant(time, g=2.1, d=drain, s=source, b=0))
    assert rows["vgb"].peak == 0
    assert rows["vds"].peak == pytest.approx(1.0)
    assert {row.verdict for row in rows.values()} == {"ok"}


def test_pmos_mirror(tmp_path):
    time = np.array([0.0, 5e-9])
    on = scan_one(tmp_path, time, constant(time, g=-0.8, d=0.3, s=0.3, b=1.3), model="sg13_lv_pmos")
    assert on["vgs"].peak == pytest.approx(1.1)
    assert on["vgb"].peak == 0
    assert {row.verdict for row in on.values()} == {"ok"}

    off = scan_one(tmp_path, time, constant(time, g=-0.8, d=-0.7, s=-0.7, b=1.3), model="sg13_lv_pmos")
    assert off["vgb"].peak == pytest.approx(2.1)
    assert off["vgb"].verdict == "hit"


def test_vgb_counts_only_while_the_channel_is_off(tmp_path):
    # gate 2.1 V over a grounded bulk, source 2.0 V (off) until 2 ns, then 0.9 V (on)
    time = np.array([0.0, 2e-9, 2.01e-9, 6e-9])
    source = np.array([2.0, 2.0, 0.9, 0.9])
    rows = scan_one(tmp_path, time, {"s": source, "d": source, **constant(time, g=2.1, b=0)})
    assert rows["vgb"].peak == pytest.approx(2.1)
    assert rows["vgb"].at == 0
    assert 2e-9 < rows["vgb"].above < 2.01e-9


def test_longest_time_above_takes_the_longest_excursion():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0])
    signal = np.array([1.5, 1.5, 1.0, 1.4, 1.4, 1.4, 1.32, 1.0])
    assert devscan.longest_above(time, signal, 1.32) == pytest.approx(3.2)
    assert devscan.longest_above(time[:3], signal[:3], 1.32) == pytest.approx(1.36)
    assert devscan.longest_above(time, np.full(8, 1.32), 1.32) == 0


@pytest.mark.parametrize("peak, above, expected", [
    (1.30, 0.0, "ok"), (1.40, 0.9e-9, "edge"), (1.45, 0.1e-9, "edge"), (1.46, 0.1e-9, "hit"),
    (1.33, 1e-9, "hit"),
])
def test_verdict_limits(peak, above, expected):
    assert devscan.verdict(peak, above) == expected


@pytest.mark.parametrize("first, second", [(1.40, 1.20), (1.20, 1.40)])
def test_worst_device_is_reported_in_either_order(tmp_path, capsys, first, second):
    deck = tmp_path / "deck.sp"
    deck.write_text(TWO_DEVICES)
    time = np.array([0.0, 1e-9, 1.1e-9, 1.3e-9, 1.4e-9, 3e-9])
    shape = np.array([0.0, 0.0, 1.0, 1.0, 0.0, 0.0])
    raw = write_raw(tmp_path / "run.raw", time,
                    {"g1": first * shape, "g2": second * shape, **constant(time, d=0, s=0, b=0)})
    devices, rows = devscan.scan(deck, raw)
    worst = "xdut.x1" if first > second else "xdut.x2"
    assert devscan.ranked(rows)[0].device == worst
    assert devscan.report(rows, devices) == 0
    summary = capsys.readouterr().out.splitlines()[-1]
    assert summary == f"devscan: 2 devices, 0 hits, 2 edge overshoots, worst 1.400 V at {worst} (vgs)"


def test_hits_beyond_the_top_rows_are_listed(tmp_path, capsys):
    deck = tmp_path / "deck.sp"
    deck.write_text(TWO_DEVICES)
    time = np.array([0.0, 5e-9])
    raw = write_raw(tmp_path / "run.raw", time, constant(time, g1=1.9, g2=1.5, d=0, s=0, b=0))
    devices, rows = devscan.scan(deck, raw)
    assert devscan.report(rows, devices, count=1) == 4
    lines = capsys.readouterr().out.splitlines()
    shown = [line.split()[:3] for line in lines[1:-1]]
    assert shown == [["xdut.x1", "sg13_lv_nmos", "vgs"], ["xdut.x1", "sg13_lv_nmos", "vgd"],
                     ["xdut.x2", "sg13_lv_nmos", "vgs"], ["xdut.x2", "sg13_lv_nmos", "vgd"]]


def test_command_line_exit_codes(tmp_path, capsys):
    deck = tmp_path / "deck.sp"
    deck.write_text(ONE_DEVICE.format(model="sg13_lv_nmos"))
    time = np.array([0.0, 5e-9])
    calm = write_raw(tmp_path / "calm.raw", time, constant(time, g=1.2, d=0, s=0, b=0))
    hot = write_raw(tmp_path / "hot.raw", time, constant(time, g=1.4, d=0, s=0, b=0))
    assert devscan.main([str(deck), str(calm)]) == 0
    assert devscan.main([str(deck), str(hot)]) == 1
    assert devscan.main([str(deck), str(hot), "--limit", "1.5", "--edge-limit", "1.6"]) == 0
    assert devscan.main([str(deck), str(tmp_path / "none.raw")]) == 2
    assert devscan.main([str(deck)]) == 2
    assert "devscan: " in capsys.readouterr().err


# netlist

def test_hierarchy_names_through_two_levels():
    devices = devscan.flatten(devscan.read_netlist(CASES / "hier.sp"))
    found = {device.name: (device.model, device.drain, device.gate, device.source, device.bulk)
             for device in devices}
    assert found == {
        "xdut.xa.xtail": ("sg13_lv_nmos", "xdut.xa.tail", "xdut.xa.bias", "0", "0"),
        "xdut.xa.xinp": ("sg13_lv_nmos", "xdut.mid", "inp", "xdut.xa.tail", "0"),
        "xdut.xa.xload": ("sg13_lv_pmos", "xdut.mid", "xdut.mid", "vdd", "vdd"),
        "xdut.xb.xtail": ("sg13_lv_nmos", "xdut.xb.tail", "xdut.xb.bias", "0", "0"),
        "xdut.xb.xinp": ("sg13_lv_nmos", "out", "xdut.mid", "xdut.xb.tail", "0"),
        "xdut.xb.xload": ("sg13_lv_pmos", "out", "out", "vdd", "vdd"),
    }
    everything = devscan.flatten(devscan.read_netlist(CASES / "hier.sp"), dut="")
    assert len(everything) == 9
    assert "xbuf.xinp" in {device.name for device in everything}


@pytest.mark.parametrize("card, bulk", [(".global vsub", "vsub"), ("* no global", "xdut.vsub")])
def test_global_nets_keep_their_names(tmp_path, card, bulk):
    deck = tmp_path / "deck.sp"
    deck.write_text(f"""global net
{card}
.subckt cell d g s
x1 d g s vsub sg13_lv_nmos w=1u l=0.13u
.ends cell
xdut d g s cell
.end
""")
    (device,) = devscan.flatten(devscan.read_netlist(deck))
    assert device.bulk == bulk


@pytest.mark.parametrize("line", [
    "x1 d g sg13_lv_nmos w=1u l=0.13u",
    "x1 d g s b nokit_nmos w=1u",
    "@bad d g s b",
    "m1 d g s b nmos w=1u",
    ".if (1)",
    "xinner d g s b cell",
])
def test_a_garbled_netlist_line_fails(tmp_path, line):
    deck = tmp_path / "deck.sp"
    deck.write_text(ONE_DEVICE.format(model="sg13_lv_nmos").replace(".ends cell", f"{line}\n.ends cell"))
    with pytest.raises(devscan.DevscanError):
        devscan.flatten(devscan.read_netlist(deck))


def test_an_unclosed_subcircuit_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(ONE_DEVICE.format(model="sg13_lv_nmos").replace(".ends cell\n", ""))
    with pytest.raises(devscan.DevscanError):
        devscan.read_netlist(deck)


def test_a_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("missing include\n.include nowhere.spice\n.end\n")
    with pytest.raises(devscan.DevscanError):
        devscan.read_netlist(deck)


# raw file

def test_a_missing_node_fails(tmp_path):
    time = np.array([0.0, 5e-9])
    with pytest.raises(devscan.DevscanError, match="no voltage of b"):
        scan_one(tmp_path, time, constant(time, g=1.0, d=0, s=0))


@pytest.mark.parametrize("binary", [True, False])
def test_raw_round_trip(tmp_path, binary):
    time = np.array([0.0, 1e-9, 2e-9])
    raw = write_raw(tmp_path / "run.raw", time, {"a": np.array([0.1, 0.2, 0.3]), "x1.b": -time}, binary)
    (plot,) = devscan.read_raw(raw)
    assert plot.variables == ["time", "v(a)", "v(x1.b)", "i(vsupply)"]
    assert np.array_equal(plot.data[:, 2], -time)


GARBLES = {
    "truncated": lambda content: content[:-40],
    "header": lambda content: content.replace(b"No. Points: 3", b"No. Points three"),
    "variable": lambda content: content.replace(b"\t2\tv(d)", b"\t7\tv(d)"),
    "complex": lambda content: content.replace(b"Flags: real", b"Flags: complex"),
    "not raw": lambda content: b"%PDF-1.4 not a raw file\n" + content,
}
TEXT_GARBLES = {
    "value": lambda content: content.replace(b"1.000000000000000e+00", b"1.0000x0000000000e+00", 1),
    "index": lambda content: content.replace(b" 1\t", b" 4\t", 1),
    "extra": lambda content: content + b"\t0.5\n",
}


@pytest.mark.parametrize("binary, garble", [(binary, garble) for binary in (True, False) for garble in GARBLES]
                         + [(False, garble) for garble in TEXT_GARBLES])
def test_a_garbled_raw_file_fails(tmp_path, binary, garble):
    time = np.array([0.0, 1e-9, 2e-9])
    raw = write_raw(tmp_path / "run.raw", time, constant(time, g=1.0, d=0, s=0, b=0), binary)
    raw.write_bytes({**GARBLES, **TEXT_GARBLES}[garble](raw.read_bytes()))
    with pytest.raises(devscan.DevscanError):
        devscan.read_raw(raw)


@pytest.mark.parametrize("filetype", ["binary", "ascii"])
def test_raw_files_written_by_ngspice(tmp_path, filetype):
    time, gate = pulse(1.40, 0.5e-9)
    corners = " ".join(f"{t:.6e} {v:.6f}" for t, v in zip(time, gate))
    (tmp_path / "sources.sp").write_text(f"""pwl sources on the flattened node names
vg g 0 pwl({corners})
vmid xdut.mid 0 pwl(0 0 1n 0 1.1n 2.0 3n 2.0 3.1n 0)
vd d 0 0
.control
set filetype={filetype}
save all
tran 10p 6n
write sources.raw
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "sources.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    deck = tmp_path / "deck.sp"
    deck.write_text("""stack of two
.subckt cell d g
x1 d g mid 0 sg13_lv_nmos w=1u l=0.13u
x2 mid g 0 0 sg13_lv_nmos w=1u l=0.13u
.ends cell
xdut d g cell
.end
""")
    devices, rows = devscan.scan(deck, tmp_path / "sources.raw")
    found = {(row.device, row.quantity): row for row in rows}
    assert found["xdut.x2", "vgs"].peak == pytest.approx(1.40, abs=1e-9)
    assert found["xdut.x2", "vgs"].above == pytest.approx(0.5e-9, abs=1e-13)
    assert found["xdut.x2", "vgs"].verdict == "edge"
    assert found["xdut.x1", "vds"].peak == pytest.approx(2.0, abs=1e-9)
    assert found["xdut.x1", "vds"].verdict == "hit"
    assert found["xdut.x2", "vds"].above == pytest.approx(1.9e-9 + 2 * 0.1e-9 * 0.68 / 2.0, abs=1e-13)


# deck for --run

def test_edit_deck_saves_everything_and_writes_the_transient():
    deck = """* run at ff
.include cells.spice
.save v(a)
xdut a b 0 pyrwake
.control
set num_threads=1
set wr_vecnames
save en drdy dout9
+ xdut.topp
tran 1n 3.44u
rusage everything
linearize
wrdata wake.txt en drdy
+ xdut.topp
.endc
.param vdd=1.32
.end
"""
    edited = devscan.edit_deck(deck, "devscan.raw").splitlines()
    assert edited == ["* run at ff", ".include cells.spice", "xdut a b 0 pyrwake", ".param vdd=1.32",
                      ".control", "set wr_vecnames", "set num_threads=1", "set filetype=binary", "save all", "tran 1n 3.44u", "write devscan.raw", ".endc", ".end"]


def test_edit_deck_needs_one_transient():
    with pytest.raises(devscan.DevscanError):
        devscan.edit_deck("ac bench\n.control\nac dec 10 1 1g\n.endc\n.end\n", "devscan.raw")
