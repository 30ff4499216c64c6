"""Figures of a pyrwake bench run, read from the data its deck wrote in SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from pyrwake import measure  # noqa: E402

DC_CODES = [5, 1018, 128, 896, 256, 768, 384, 640, 500, 523, 511, 512]
OFFSET_LEVELS_LSB = [-0.875 + 0.25 * k for k in range(8)]
SINE_CYCLES = 29
SINE_SAMPLES = 64
WAKE_TOLERANCE_LSB = 2
FLAT_CLOCKS = 5


def tt(folder, vddd):
    table = measure.read_table(folder / "tt.txt")
    _, codes = measure.decode_codes(table, vddd)
    if codes.size < SINE_SAMPLES:
        raise measure.MeasureError(f"{codes.size} codes, {SINE_SAMPLES} needed")
    codes = codes[:SINE_SAMPLES]
    print("codes: " + " ".join(str(code) for code in codes))
    print(f"sndr_db = {measure.sndr_db(codes, SINE_CYCLES):.3f}")


def dc(folder, vddd):
    table = measure.read_table(folder / "dc.txt")
    _, codes = measure.decode_codes(table, vddd)
    needed = len(DC_CODES) + len(OFFSET_LEVELS_LSB)
    if codes.size < needed:
        raise measure.MeasureError(f"{codes.size} codes, {needed} needed")
    centres = codes[:len(DC_CODES)]
    for expected, code in zip(DC_CODES, centres):
        print(f"level {expected}: code {code}")
    print(f"code_error_lsb = {measure.code_error_lsb(centres, DC_CODES):.0f}")
    near = codes[len(DC_CODES):needed]
    for level, code in zip(OFFSET_LEVELS_LSB, near):
        print(f"level {level:+.3f} LSB: code {code}")
    offset, misfits = measure.converter_offset_lsb(OFFSET_LEVELS_LSB, near)
    print(f"converter offset {offset:+.3f} LSB (+-0.125), {misfits} of {len(near)} codes off the fit")
    print(f"converter_offset_mv = {abs(offset) * measure.LSB * 1e3:.3f}")


def wake(folder, vddd):
    """Time from each EN rise to the first code within the tolerance of the input at its sampling instant."""
    table = measure.read_table(folder / "wake.txt")
    time = measure.column(table, "time")
    enable = measure.column(table, "en")
    enables = measure.rising_edges(time, enable, vddd / 2)
    disables = measure.falling_edges(time, enable, vddd / 2)
    ready, codes = measure.decode_codes(table, vddd)
    samples = measure.falling_edges(time, measure.column(table, "xdut.toprst"), vddd / 2)
    difference = measure.column(table, "vinp") - measure.column(table, "vinn")
    if enables.size != 2:
        raise measure.MeasureError(f"{enables.size} EN rises, 2 expected")
    for case, start in zip(("dc", "sine"), enables):
        stop = disables[disables > start][0] if np.any(disables > start) else time[-1]
        inside = np.nonzero((ready > start) & (ready < stop))[0]
        if inside.size == 0:
            raise measure.MeasureError(f"{case}: no DRDY after EN")
        trims = np.array([measure.sample(time, measure.column(table, f"trim{bit}"), ready[inside[0]])[0]
                          for bit in range(5)])
        if np.any(np.abs(trims - vddd / 2) < 0.3 * vddd):
            raise measure.MeasureError(f"{case}: a trim bit is between levels at the first DRDY")
        print(f"{case}: trim code {int(sum(int(level > vddd / 2) << bit for bit, level in enumerate(trims)))}")
        for count, index in enumerate(inside, 1):
            instant = samples[samples < ready[index]][-1]
            expected = int(measure.ideal_code(measure.sample(time, difference, instant))[0])
            print(f"{case}: code {count} is {codes[index]}, input at its sampling instant gives {expected}")
            if abs(int(codes[index]) - expected) <= WAKE_TOLERANCE_LSB:
                print(f"wake_us = {(ready[index] - start) * 1e6:.4f}")
                break
        else:
            # a wake that gives no valid code in the record voids the run, so the row cannot pass on the other
            raise measure.MeasureError(f"{case}: no code within {WAKE_TOLERANCE_LSB} LSB in the record")


def trim(folder, vddd):
    table = measure.read_table(folder / "trim.txt")
    time = measure.column(table, "time")
    strobe = measure.column(table, "strb")
    rises = measure.rising_edges(time, strobe, vddd / 2)
    falls = measure.falling_edges(time, strobe, vddd / 2)
    hold = measure.column(table, "hold_src")
    hold_on = measure.rising_edges(time, hold, vddd / 2)
    hold_off = measure.falling_edges(time, hold, vddd / 2)
    if hold_on.size != 1 or hold_off.size != 1:
        raise measure.MeasureError("the hold pulse is not in the record")
    found = sum(int(measure.sample(time, measure.column(table, f"found{bit}"), hold_on[0])[0] > vddd / 2) << bit
                for bit in range(5))
    print(f"trim code found: {found}")
    difference = measure.column(table, "topp") - measure.column(table, "topn")
    for case, inside in (("before", (rises > hold_on[0]) & (rises < hold_off[0])), ("after", rises > hold_off[0])):
        starts = rises[inside]
        ends = np.array([falls[falls > start][0] for start in starts if np.any(falls > start)])
        if starts.size != 10 or ends.size != 10:
            raise measure.MeasureError(f"{case}: {starts.size} strobes, 10 expected")
        inputs = measure.sample(time, difference, starts)
        decisions = (measure.sample(time, measure.column(table, "q"), ends - 0.2e-9) > vddd / 2).astype(int)
        offset = -measure.threshold_from_decisions(inputs, decisions)
        print(f"offset_{case}_mv = {abs(offset) * 1e3:.4f}")


def startup(folder, vddd):
    """Output common mode and VCMI at the end of every update phase, half a nanosecond before CLK rises.

    The latch kicks the preamp outputs at every strobe, so the loop is judged where it has
    refreshed, once a clock, and not through the kick.
    """
    table = measure.read_table(folder / "startup.txt")
    time = measure.column(table, "time")
    start = measure.rising_edges(time, measure.column(table, "en"), vddd / 2)
    if start.size != 1:
        raise measure.MeasureError(f"{start.size} EN rises, 1 expected")
    clock = measure.column(table, "clk")
    common = (measure.column(table, "xdut.outp") + measure.column(table, "xdut.outn")) / 2
    instants, common = measure.before_edges(time, common, clock, vddd / 2, 0.5e-9)
    _, vcmi = measure.before_edges(time, measure.column(table, "xdut.vcmi"), clock, vddd / 2, 0.5e-9)
    pre_end = measure.falling_edges(time, measure.column(table, "xdut.pre"), vddd / 2)
    if pre_end.size != 1 or np.count_nonzero(instants > pre_end[0]) < 3:
        raise measure.MeasureError("fewer than three clocks after PRE in the record")
    print(f"output common mode {common[-1]:.4f} V, VCMI {vcmi[-1]:.4f} V at {instants[-1] * 1e9:.1f} ns")
    # the last value stands for the final one only if the record ends flat, to a tenth of the band;
    # a figure that the record cannot give is left out, so its row has no value
    for name, figure, values, band in (("output common mode", "cm_settle_ns", common, 0.010),
                                       ("VCMI", "vcmi_settle_ns", vcmi, 0.001)):
        drift = measure.final_span(values, FLAT_CLOCKS)
        if drift > band / 10:
            print(f"no {figure}: {name} still moves by {drift * 1e3:.2f} mV over the last {FLAT_CLOCKS} clocks")
            continue
        settle = measure.settle_time(instants, values, start[0], values[-1], band)
        print(f"{figure} = {settle * 1e9:.2f}")


BENCHES = {"tt": tt, "dc": dc, "wake": wake, "trim": trim, "startup": startup}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: post.py {{{'|'.join(BENCHES)}}}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vddd = float(os.environ.get("SIGNOFF_VDDD", os.environ.get("SIGNOFF_VDD", "nan")))
    if not np.isfinite(vddd):
        sys.exit("post.py: SIGNOFF_VDDD is not set")
    try:
        BENCHES[sys.argv[1]](folder, vddd)
    except measure.MeasureError as error:
        sys.exit(f"post.py {sys.argv[1]}: {error}")


if __name__ == "__main__":
    main()
