import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def run_bench(tmp_path, sources):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    image = tmp_path / "ctrl_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(source) for source in sources], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = int(value)
    if "failures" not in figures or "x_outputs" not in figures:
        pytest.fail("the controller bench printed no verdict:\n" + result.stdout)
    return figures, result.stdout


def test_controller_bench_passes(tmp_path):
    figures, log = run_bench(tmp_path, [ROOT / "rtl/pyrwake_ctrl.sv", ROOT / "tb/ctrl_tb.sv"])
    assert figures == {"failures": 0, "x_outputs": 0}, log


def test_controller_bench_catches_an_inverted_decision(tmp_path):
    source = (ROOT / "rtl/pyrwake_ctrl.sv").read_text()
    broken = source.replace("d[sar_bit] <= !q;", "d[sar_bit] <= q;")
    assert broken != source
    copy = tmp_path / "pyrwake_ctrl.sv"
    copy.write_text(broken)
    figures, _ = run_bench(tmp_path, [copy, ROOT / "tb/ctrl_tb.sv"])
    assert figures["failures"] > 0
