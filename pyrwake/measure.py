"""Figures of the pyrwake benches that an ngspice deck cannot print itself."""

import math
from pathlib import Path

import numpy as np

VREF = 1.0
CODES = 1024
LSB = 2.0 * VREF / CODES


class MeasureError(Exception):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    names = lines[0]
    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable row ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} named columns")
    if np.any(np.diff(rows[:, 0]) < 0):
        raise MeasureError(f"{path}: time goes backwards")
    return {name.lower(): rows[:, index] for index, name in enumerate(names)}


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"column {name} missing") from None


def rising_edges(time, signal, threshold):
    """Times where signal crosses threshold upwards, linearly interpolated."""
    above = signal > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_edges(time, signal, threshold):
    return rising_edges(time, -signal, -threshold)


def sample(time, signal, instants):
    instants = np.atleast_1d(instants)
    if len(instants) and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("sampling instant outside the record")
    return np.interp(instants, time, signal)


def before_edges(time, signal, clock, threshold, lead):
    """(instant, value) of signal lead before every rising edge of clock."""
    instants = rising_edges(time, clock, threshold) - lead
    instants = instants[instants >= time[0]]
    if instants.size == 0:
        raise MeasureError("no clock edge in the record")
    return instants, sample(time, signal, instants)


def decode_codes(table, vdd, delay=5e-9):
    """(DRDY rise time, DOUT code) for every DRDY pulse; DOUT is read delay after the rise."""
    time = column(table, "time")
    drdy = column(table, "drdy")
    edges = rising_edges(time, drdy, vdd / 2)
    edges = edges[edges + delay <= time[-1]]
    codes = np.zeros(len(edges), dtype=int)
    for bit in range(10):
        levels = sample(time, column(table, f"dout{bit}"), edges + delay)
        if np.any(np.abs(levels - vdd / 2) < 0.3 * vdd):
            raise MeasureError(f"dout{bit} is between levels when read")
        codes += (levels > vdd / 2).astype(int) << bit
    return edges, codes


def ideal_code(vd, vref=VREF):
    """Offset binary, floor(512 (1 + vd/vref)) clipped to 0..1023."""
    code = np.floor(CODES / 2 * (1 + np.asarray(vd, dtype=float) / vref))
    return np.clip(code, 0, CODES - 1).astype(int)


def code_centre(code, vref=VREF):
    """Differential input at the centre of a code."""
    return vref * ((np.asarray(code, dtype=float) + 0.5) / (CODES / 2) - 1)


def code_error_lsb(codes, expected):
    """Largest magnitude of the code error over a level set."""
    codes = np.asarray(codes)
    expected = np.asarray(expected)
    if codes.shape != expected.shape or codes.size == 0:
        raise MeasureError(f"{codes.size} codes for {expected.size} levels")
    return float(np.max(np.abs(codes - expected)))


def converter_offset_lsb(levels, codes):
    """Input offset in LSB from codes taken at levels given in LSB from mid-scale, and the misfits.

    The codes read as if the input were level + offset. Levels a quarter of an LSB apart over whole
    LSBs put the mean of code + 0.5 - level within 1/8 LSB of the offset. A misfit is a code that no
    ideal converter within that 1/8 LSB would give, as comparator memory from the last conversion does.
    """
    levels = np.asarray(levels, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if levels.shape != codes.shape or levels.size < 4:
        raise MeasureError(f"{codes.size} codes for {levels.size} levels")
    offset = float(np.mean(codes + 0.5 - CODES / 2 - levels))
    lowest = np.floor(CODES / 2 + levels + offset - 0.125)
    highest = np.floor(CODES / 2 + levels + offset + 0.125)
    return offset, int(np.count_nonzero((codes < lowest) | (codes > highest)))


def sndr_db(codes, cycles):
    """SNDR of a coherent record: the signal is the one bin at cycles, DC is left out."""
    codes = np.asarray(codes, dtype=float)
    count = codes.size
    if count < 16:
        raise MeasureError(f"{count} samples are too few for a spectrum")
    if math.gcd(int(cycles), count) != 1 or not 0 < cycles < count / 2:
        raise MeasureError(f"{cycles} cycles in {count} samples is not coherent")
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = spectrum[cycles]
    rest = spectrum[1:].sum() - signal
    if rest <= 0:
        raise MeasureError("no noise or distortion in the record")
    return float(10 * math.log10(signal / rest))


def settle_time(time, signal, start, final, tolerance):
    """Time from start after which signal stays within tolerance of final."""
    time = np.asarray(time)
    signal = np.asarray(signal)
    window = time >= start
    if not np.any(window):
        raise MeasureError("no samples after the start")
    outside = np.nonzero(np.abs(signal[window] - final) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    times = time[window]
    if last == times.size - 1:
        raise MeasureError("never settles within the record")
    return float(times[last + 1] - start)


def final_span(values, count):
    """Spread, largest less smallest, of the last count values."""
    values = np.asarray(values, dtype=float)
    if count < 2 or values.size < count:
        raise MeasureError(f"{values.size} values, at least {max(count, 2)} needed")
    last = values[-count:]
    return float(last.max() - last.min())


def threshold_from_decisions(inputs, decisions):
    """Input where a comparator flips, from inputs and the decisions taken on them (1: above)."""
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if inputs.size != decisions.size or inputs.size == 0:
        raise MeasureError("inputs and decisions differ in number")
    highs = inputs[decisions == 1]
    lows = inputs[decisions == 0]
    if highs.size == 0 or lows.size == 0:
        raise MeasureError("the decisions never change, so the threshold is out of range")
    upper = highs.min()
    lower = lows.max()
    if lower > upper:
        raise MeasureError("decisions are not monotonic in the input")
    return float((upper + lower) / 2)

