import re
import statistics
import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import noise_pwl  # noqa: E402

POINT = re.compile(r"(\S+) (?:0|\{sigma\*\((\S+)\)\})(?=\s|$)")


def points(text):
    """(time, unit value) pairs of the PWL, with the zero end points as 0."""
    body = " ".join(line[1:] for line in text.splitlines() if line.startswith("+"))
    return [(float(time), float(value) if value else 0.0) for time, value in POINT.findall(body)]


def run(*arguments):
    return subprocess.run([sys.executable, str(BENCHES / "noise_pwl.py"), *arguments], capture_output=True, text=True)


def test_samples_have_unit_sigma_and_zero_mean():
    values = noise_pwl.samples(7, 40000)
    assert statistics.pstdev(values) == pytest.approx(1.0, abs=0.015)
    assert abs(statistics.fmean(values)) < 0.02


def test_file_holds_the_samples_at_the_step(tmp_path):
    output = tmp_path / "noise.spice"
    assert run("--seed", "3", "--start", "4.5u", "--length", "20u", str(output)).returncode == 0
    found = points(output.read_text())
    assert len(found) == 4000 + 2
    assert found[0] == (4.5e-6, 0.0)
    assert found[-1] == (pytest.approx(4.5e-6 + 4001 * 5e-9), 0.0)
    times = [time for time, _ in found]
    assert all(later - earlier == pytest.approx(5e-9) for earlier, later in zip(times, times[1:]))
    values = [value for _, value in found[1:-1]]
    assert values == pytest.approx(noise_pwl.samples(3, 4000), abs=1e-6)
    assert statistics.pstdev(values) == pytest.approx(1.0, abs=0.04)
    assert abs(statistics.fmean(values)) < 0.05


def test_step_sets_the_sample_count(tmp_path):
    output = tmp_path / "noise.spice"
    assert run("--seed", "3", "--start", "0", "--length", "1u", "--step", "10n", str(output)).returncode == 0
    assert len(points(output.read_text())) == 100 + 2


def test_sigma_scales_the_current_in_ngspice(tmp_path):
    # A PWL between unit samples has an rms of sqrt(2/3) of their sigma.
    (tmp_path / "noise.spice").write_text(noise_pwl.subcircuit(5, 1e-6, 10e-6))
    (tmp_path / "check.sp").write_text(
        "noise source into 1 kohm\n.param amplitude=20n\n.include noise.spice\n"
        "XNOISE out noise_current sigma={amplitude}\nR1 out 0 1k\n"
        ".control\nset num_threads=1\ntran 1n 12u\n"
        "meas tran level rms v(out) from=1u to=11u\nmeas tran outside avg v(out) from=0 to=0.99u\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True)
    figures = dict(re.findall(r"(?m)^(level|outside)\s+=\s+(\S+)", done.stdout))
    assert done.returncode == 0 and set(figures) == {"level", "outside"}
    assert float(figures["level"]) == pytest.approx(20e-6 * (2 / 3) ** 0.5, rel=0.05)
    assert float(figures["outside"]) == 0.0


def test_same_seed_same_file_and_another_seed_another(tmp_path):
    for name, seed in (("a", "11"), ("b", "11"), ("c", "12")):
        assert run("--seed", seed, "--start", "1u", "--length", "2u", str(tmp_path / name)).returncode == 0
    assert (tmp_path / "a").read_text() == (tmp_path / "b").read_text()
    values_a = [value for _, value in points((tmp_path / "a").read_text())]
    values_c = [value for _, value in points((tmp_path / "c").read_text())]
    assert len(values_a) == len(values_c)
    assert sum(a == c for a, c in zip(values_a, values_c)) < 10


@pytest.mark.parametrize("arguments", [
    ["--start", "1u", "--length", "2u"],
    ["--seed", "1", "--length", "2u"],
    ["--seed", "1", "--start", "1u"],
    ["--seed", "one", "--start", "1u", "--length", "2u"],
    ["--seed", "1", "--start", "1x", "--length", "2u"],
    ["--seed", "1", "--start", "-1u", "--length", "2u"],
    ["--seed", "1", "--start", "1u", "--length", "0"],
    ["--seed", "1", "--start", "1u", "--length", "2u", "--step", "5nn"],
    ["--seed", "1", "--start", "1u", "--length", "1", "--step", "1p"],
])
def test_missing_or_garbled_arguments_fail(tmp_path, arguments):
    output = tmp_path / "noise.spice"
    done = run(*arguments, str(output))
    assert done.returncode != 0
    assert not output.exists()


def test_missing_output_fails():
    assert run("--seed", "1", "--start", "1u", "--length", "2u").returncode != 0


def test_unwritable_output_fails(tmp_path):
    assert run("--seed", "1", "--start", "1u", "--length", "2u", str(tmp_path / "none" / "noise.spice")).returncode != 0


@pytest.mark.parametrize("text, value", [("4.5u", 4.5e-6), ("5n", 5e-9), ("5e-9", 5e-9), ("2Meg", 2e6), ("10ns", 1e-8)])
def test_spice_number(text, value):
    assert noise_pwl.spice_number(text) == pytest.approx(value)
