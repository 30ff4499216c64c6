import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from pyrwake import measure

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("post", ROOT / "benches/post.py")
post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(post)

VDD = 1.2
TCLK = 1 / 48e6


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def figures(text):
    found = {}
    for line in text.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            found[name] = float(value)
    return found


def square(time, period, start=0.0):
    return np.where(np.mod(time - start, period) >= period / 2, VDD, 0.0)


def pulses(time, starts, width):
    level = np.zeros_like(time)
    for start in starts:
        level[(time >= start) & (time < start + width)] = VDD
    return level


def startup_table(cm_tau, vcmi_tau):
    time = np.arange(0, 500e-9, 0.1e-9)
    enable = 50e-9
    pre_end = 300e-9
    rise = np.clip(time - enable, 0, None)
    common = 0.6 - 0.6 * np.exp(-rise / cm_tau)
    vcmi = 0.62 - 0.62 * np.exp(-rise / vcmi_tau)
    return {
        "time": time,
        "en": np.where(time >= enable, VDD, 0.0),
        "clk": square(time, TCLK),
        "xdut.pre": np.where((time >= enable) & (time < pre_end), VDD, 0.0),
        "xdut.outp": common + 0.01,
        "xdut.outn": common - 0.01,
        "xdut.vcmi": vcmi,
    }


@pytest.mark.parametrize("cm_tau, vcmi_tau", [(20e-9, 40e-9), (40e-9, 20e-9)])
def test_startup_settling_of_known_exponentials(tmp_path, capsys, cm_tau, vcmi_tau):
    write(tmp_path / "startup.txt", startup_table(cm_tau, vcmi_tau))
    post.startup(tmp_path, VDD)
    found = figures(capsys.readouterr().out)
    cm_expected = cm_tau * math.log(0.6 / 0.010)
    vcmi_expected = vcmi_tau * math.log(0.62 / 0.001)
    # read once a clock, so each figure lies within one clock after the exact time
    assert cm_expected * 1e9 <= found["cm_settle_ns"] <= (cm_expected + TCLK) * 1e9
    assert vcmi_expected * 1e9 <= found["vcmi_settle_ns"] <= (vcmi_expected + TCLK) * 1e9


def test_startup_refuses_a_record_without_its_clock(tmp_path):
    table = startup_table(20e-9, 40e-9)
    del table["clk"]
    write(tmp_path / "startup.txt", table)
    with pytest.raises(measure.MeasureError):
        post.startup(tmp_path, VDD)


@pytest.mark.parametrize("name, per_clock, kept", [("xdut.outp", 0.6e-3, "vcmi_settle_ns"),
                                                   ("xdut.vcmi", 0.06e-3, "cm_settle_ns")])
def test_startup_leaves_out_a_figure_still_moving_at_the_end(tmp_path, capsys, name, per_clock, kept):
    # a slow ramp that stays inside its band for the last clocks but is not yet final
    table = startup_table(20e-9, 40e-9)
    ramp = per_clock * table["time"] / TCLK
    table[name] = table[name] + ramp
    if name == "xdut.outp":
        table["xdut.outn"] = table["xdut.outn"] + ramp
    write(tmp_path / "startup.txt", table)
    post.startup(tmp_path, VDD)
    found = figures(capsys.readouterr().out)
    assert list(found) == [kept]


def wake_table(first_code, delay, trims=(16, 16), later=None):
    time = np.arange(0, 3.6e-6, 0.5e-9)
    enables = [0.1e-6, 1.7e-6]
    ready = [enables[0] + delay, enables[1] + delay]
    codes = list(first_code)
    if later is not None:
        ready.append(ready[1] + 24 * TCLK)
        codes.append(later)
    code = np.zeros_like(time, dtype=int)
    for instant, value in zip(ready, codes):
        code[time >= instant] = value
    table = {
        "time": time,
        "en": np.where((time >= enables[0]) & (time < 1.6e-6) | (time >= enables[1]), VDD, 0.0),
        "drdy": pulses(time, ready, TCLK),
        "xdut.toprst": pulses(time, [r - 20 * TCLK for r in ready], 4 * TCLK),
        "vinp": np.full_like(time, 0.75),
        "vinn": np.full_like(time, 0.25),
    }
    for bit in range(10):
        table[f"dout{bit}"] = np.where((code >> bit) & 1, VDD, 0.0)
    trim = np.full_like(time, 0, dtype=int)
    trim[time >= ready[0] - 10 * TCLK] = trims[0]
    trim[time >= enables[1]] = 0
    trim[time >= ready[1] - 10 * TCLK] = trims[1]
    for bit in range(5):
        table[f"trim{bit}"] = np.where((trim >> bit) & 1, VDD, 0.0)
    return table


def wake_times(output):
    return [float(line.split(" = ")[1]) for line in output.splitlines() if line.startswith("wake_us = ")]


def test_wake_time_of_a_valid_first_code(tmp_path, capsys):
    # 0.5 V differential is code 768
    write(tmp_path / "wake.txt", wake_table((768, 770), 1.2e-6))
    post.wake(tmp_path, VDD)
    assert wake_times(capsys.readouterr().out) == pytest.approx([1.2, 1.2], abs=1e-3)


@pytest.mark.parametrize("trims", [(19, 6), (6, 19)])
def test_wake_reads_the_trim_code_of_each_wake(tmp_path, capsys, trims):
    write(tmp_path / "wake.txt", wake_table((768, 770), 1.2e-6, trims))
    post.wake(tmp_path, VDD)
    output = capsys.readouterr().out
    assert f"dc: trim code {trims[0]}" in output
    assert f"sine: trim code {trims[1]}" in output


@pytest.mark.parametrize("first, later", [(765, 767), (771, 769)])
def test_wake_time_runs_to_the_next_code_when_the_first_is_three_lsb_off(tmp_path, capsys, first, later):
    write(tmp_path / "wake.txt", wake_table((768, first), 1.2e-6, later=later))
    post.wake(tmp_path, VDD)
    output = capsys.readouterr().out
    assert wake_times(output) == pytest.approx([1.2, 1.2 + 24 * TCLK * 1e6], abs=1e-3)
    assert f"sine: code 1 is {first}, input at its sampling instant gives 768" in output


def test_wake_refuses_a_wake_with_no_valid_code(tmp_path):
    write(tmp_path / "wake.txt", wake_table((768, 765), 1.2e-6, later=772))
    with pytest.raises(measure.MeasureError, match="sine: no code"):
        post.wake(tmp_path, VDD)


def test_wake_refuses_a_first_wake_whose_only_code_is_off(tmp_path):
    write(tmp_path / "wake.txt", wake_table((771, 768), 1.2e-6))
    with pytest.raises(measure.MeasureError, match="dc: no code"):
        post.wake(tmp_path, VDD)


def trim_table(threshold_before, threshold_after, found):
    time = np.arange(0, 1.2e-6, 0.1e-9)
    hold_on, hold_off = 0.1e-6, 0.6e-6
    starts = [hold_on + 20e-9 + 40e-9 * k for k in range(10)] + [hold_off + 20e-9 + 40e-9 * k for k in range(10)]
    difference = np.zeros_like(time)
    decision = np.zeros_like(time)
    for group, threshold in ((starts[:10], threshold_before), (starts[10:], threshold_after)):
        low, high = -0.02, 0.02
        for start in group:
            level = (low + high) / 2
            window = (time >= start - 10e-9) & (time < start + 30e-9)
            difference[window] = level
            if level > threshold:
                decision[(time >= start) & (time < start + 30e-9)] = VDD
                high = level
            else:
                low = level
    table = {
        "time": time,
        "hold_src": np.where((time >= hold_on) & (time < hold_off), VDD, 0.0),
        "strb": pulses(time, starts, 10e-9),
        "q": decision,
        "topp": 0.6 + difference / 2,
        "topn": 0.6 - difference / 2,
    }
    for bit in range(5):
        table[f"found{bit}"] = np.full_like(time, VDD if (found >> bit) & 1 else 0.0)
    return table


@pytest.mark.parametrize("before, after", [(3e-3, -0.4e-3), (-0.4e-3, 3e-3)])
def test_trim_offsets_of_known_thresholds(tmp_path, capsys, before, after):
    write(tmp_path / "trim.txt", trim_table(before, after, 19))
    post.trim(tmp_path, VDD)
    output = capsys.readouterr().out
    found = figures(output)
    step = 0.04 / 1024
    assert "trim code found: 19" in output.splitlines()
    assert found["offset_before_mv"] == pytest.approx(abs(before) * 1e3, abs=step * 1e3)
    assert found["offset_after_mv"] == pytest.approx(abs(after) * 1e3, abs=step * 1e3)


def test_trim_refuses_a_record_without_the_hold_pulse(tmp_path):
    table = trim_table(3e-3, 0.4e-3, 19)
    table["hold_src"] = np.zeros_like(table["time"])
    write(tmp_path / "trim.txt", table)
    with pytest.raises(measure.MeasureError):
        post.trim(tmp_path, VDD)
