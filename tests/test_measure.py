import math

import numpy as np
import pytest

from pyrwake import measure


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_sndr_of_two_tones_is_their_ratio():
    count, cycles = 64, 29
    index = np.arange(count)
    signal = 400 * np.sin(2 * np.pi * cycles * index / count)
    spur = 4 * np.sin(2 * np.pi * 7 * index / count)
    assert measure.sndr_db(signal + spur + 512, cycles) == pytest.approx(40.0, abs=1e-6)


def test_sndr_of_a_quantized_sine_is_near_ten_bits():
    count, cycles = 4096, 1901
    index = np.arange(count)
    codes = np.floor(512 * (1 + 0.999 * np.sin(2 * np.pi * cycles * index / count)))
    assert measure.sndr_db(codes, cycles) == pytest.approx(61.96, abs=0.5)


def test_sndr_uses_the_signal_bin_given():
    index = np.arange(64)
    codes = 100 * np.sin(2 * np.pi * 29 * index / 64) + 10 * np.sin(2 * np.pi * 5 * index / 64)
    assert measure.sndr_db(codes, 5) == pytest.approx(-20.0, abs=1e-6)


@pytest.mark.parametrize("cycles", [0, 32, 16, 40])
def test_sndr_refuses_a_record_that_is_not_coherent(cycles):
    with pytest.raises(measure.MeasureError):
        measure.sndr_db(np.arange(64.0), cycles)


def test_ideal_code_is_offset_binary_and_clips():
    assert list(measure.ideal_code([-1.5, -1.0, -0.001, 0.0, 0.001953, 0.999, 1.0, 2.0])) == [
        0, 0, 511, 512, 512, 1023, 1023, 1023]
    assert measure.ideal_code(measure.code_centre(700)) == 700


def test_code_error_is_the_largest_magnitude_in_either_order():
    assert measure.code_error_lsb([5, 1020, 130], [5, 1018, 128]) == 2
    assert measure.code_error_lsb([3, 1018, 128], [5, 1018, 128]) == 2
    assert measure.code_error_lsb([128, 1015], [128, 1018]) == 3
    with pytest.raises(measure.MeasureError):
        measure.code_error_lsb([1, 2], [1, 2, 3])


def test_decode_reads_dout_after_each_drdy(tmp_path):
    vdd = 1.2
    period = 20e-9
    times = np.arange(0, 200e-9, 0.5e-9)
    codes = [700, 3]
    names = ["time", "drdy"] + [f"dout{bit}" for bit in range(10)]
    rows = []
    for time in times:
        word = codes[0] if time < 100e-9 else codes[1]
        ready = vdd if 40e-9 <= time < 40e-9 + period or 140e-9 <= time < 140e-9 + period else 0.0
        rows.append([time, ready] + [vdd * ((word >> bit) & 1) for bit in range(10)])
    table = measure.read_table(write_table(tmp_path / "codes.txt", names, rows))
    edges, found = measure.decode_codes(table, vdd)
    assert list(found) == codes
    assert edges == pytest.approx([40e-9, 140e-9], abs=0.5e-9)


def test_read_table_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time drdy\n0 0\n1e-9 oops\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(garbled)
    short = tmp_path / "short.txt"
    short.write_text("time drdy dout0\n0 0\n1e-9 0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(short)


def test_decode_refuses_a_missing_bit(tmp_path):
    table = {"time": np.array([0.0, 1e-8, 2e-8]), "drdy": np.array([0.0, 1.2, 1.2])}
    with pytest.raises(measure.MeasureError):
        measure.decode_codes(table, 1.2, delay=1e-9)


def test_edges_are_found_in_their_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert list(measure.rising_edges(time, signal, 0.5)) == [0.5]
    assert list(measure.falling_edges(time, signal, 0.5)) == [2.5]


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 100e-9, 10001)
    signal = 0.6 * (1 - np.exp(-time / 10e-9))
    expected = 10e-9 * math.log(0.6 / 0.01)
    assert measure.settle_time(time, signal, 0.0, 0.6, 0.01) == pytest.approx(expected, abs=0.05e-9)
    assert measure.settle_time(time, signal, 5e-9, 0.6, 0.01) == pytest.approx(expected - 5e-9, abs=0.05e-9)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, signal, 0.0, 0.7, 0.01)


def test_final_span_reads_only_the_last_values_in_either_order():
    assert measure.final_span([0.0, 5.0, 1.0, 2.0, 3.0], 3) == pytest.approx(2.0)
    assert measure.final_span([0.0, 5.0, 1.0, 2.0, 3.0], 5) == pytest.approx(5.0)
    assert measure.final_span([3.0, 2.0, 1.0, 5.0, 0.0], 3) == pytest.approx(5.0)


@pytest.mark.parametrize("count", [1, 6])
def test_final_span_refuses_too_few_values(count):
    with pytest.raises(measure.MeasureError):
        measure.final_span([0.0, 1.0, 2.0, 3.0, 4.0], count)


def test_threshold_lies_between_the_decisions_in_either_order():
    inputs = [0.0, -8e-3, -4e-3, -2e-3, -3e-3]
    decisions = [1, 0, 0, 1, 0]
    assert measure.threshold_from_decisions(inputs, decisions) == pytest.approx(-2.5e-3)
    assert measure.threshold_from_decisions(inputs[::-1], decisions[::-1]) == pytest.approx(-2.5e-3)
    assert measure.threshold_from_decisions([3e-3, 1e-3], [1, 0]) == pytest.approx(2e-3)
    with pytest.raises(measure.MeasureError):
        measure.threshold_from_decisions([1e-3, 2e-3], [1, 1])
    with pytest.raises(measure.MeasureError):
        measure.threshold_from_decisions([1e-3, 2e-3], [1, 0])


def test_values_before_rising_clock_edges():
    time = np.linspace(0, 100e-9, 100001)
    clock = (np.mod(time, 20e-9) >= 10e-9).astype(float)
    ramp = time * 1e7
    instants, values = measure.before_edges(time, ramp, clock, 0.5, 1e-9)
    assert instants == pytest.approx([9e-9, 29e-9, 49e-9, 69e-9, 89e-9], abs=2e-12)
    assert values == pytest.approx([0.09, 0.29, 0.49, 0.69, 0.89], abs=1e-4)
    with pytest.raises(measure.MeasureError):
        measure.before_edges(time, ramp, np.zeros_like(time), 0.5, 1e-9)


LEVELS = [-0.875 + 0.25 * k for k in range(8)]


@pytest.mark.parametrize("offset", [0.0, 0.6, -0.6, 1.3, -1.8, 0.2])
def test_converter_offset_of_an_ideal_converter_shifted(offset):
    codes = measure.ideal_code(np.array(LEVELS) * measure.LSB + offset * measure.LSB)
    found, misfits = measure.converter_offset_lsb(LEVELS, codes)
    assert abs(found - offset) <= 0.125 + 1e-9
    assert misfits == 0


def test_converter_offset_sign_follows_codes_read_high():
    high = measure.converter_offset_lsb(LEVELS, [511, 511, 512, 512, 512, 512, 513, 513])
    low = measure.converter_offset_lsb(LEVELS, [510, 510, 511, 511, 511, 511, 512, 512])
    assert high[0] == pytest.approx(0.5)
    assert low[0] == pytest.approx(-0.5)


def test_converter_offset_in_either_order_of_levels():
    codes = [511, 511, 512, 512, 512, 512, 513, 513]
    forward = measure.converter_offset_lsb(LEVELS, codes)
    backward = measure.converter_offset_lsb(LEVELS[::-1], codes[::-1])
    assert forward == pytest.approx(backward)


def test_converter_offset_counts_a_code_off_the_staircase():
    offset, misfits = measure.converter_offset_lsb(LEVELS, [511, 511, 511, 511, 512, 511, 512, 512])
    assert offset == pytest.approx(-0.125)
    assert misfits == 1


def test_converter_offset_refuses_too_few_codes():
    with pytest.raises(measure.MeasureError, match="codes for"):
        measure.converter_offset_lsb(LEVELS, [511, 512])
