"""Operating-point bench tests"""

import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "op.sp"


def fixture(failing_bias=None):
    """Stand-in generator, with inner nodes ramp and run, whose operating point has no solution at one unit bias."""
    bad = "0" if failing_bias is None else f"(ibias_value == {failing_bias})"
    return "\n".join([
        ".param ibias_value=100n",
        ".subckt gen OUT",
        "vin a 0 1",
        "r1 a ramp 1k",
        # with bad = 1 the node asks for 1 - v = 2 + v^2, which no real v meets
        f"b1 ramp 0 i = (1 - {bad}) * v(ramp) / 1k + {bad} * 1e-3 * (2 + v(ramp) * v(ramp))",
        "r2 run 0 1k",
        "r3 OUT 0 1k",
        ".ends",
        "xdut out gen",
    ]) + "\n"


def run_bench(tmp_path, text):
    (tmp_path / "pulse_fixture.spice").write_text(text)
    (tmp_path / "run.sp").write_text(BENCH.read_text())
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    print(f"running the operating-point bench in {tmp_path}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = re.findall(r"^ranges_converged\s*=\s*(\S+)", result.stdout, re.M)
    return (float(found[-1]) if found else None), result.stdout


def test_every_range_solved(tmp_path):
    count, _ = run_bench(tmp_path, fixture())
    assert count == 3


def test_failed_range_is_not_counted(tmp_path):
    count, output = run_bench(tmp_path, fixture(failing_bias="100n"))
    assert count == 2
    assert "IBIAS 100n: no operating point" in output


def test_missing_fixture_prints_no_count(tmp_path):
    count, _ = run_bench(tmp_path, "")
    assert count is None or count == 0
