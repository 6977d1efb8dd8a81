import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import heron_model as hm  # noqa: E402
import model as bench  # noqa: E402
from two_pass import PassFailed  # noqa: E402


# S-curve fit

def exact_counts(steps, centre, width, injections):
    return np.rint(injections * hm.scurve_probability(steps, 1.0, centre, width)).astype(int)


def test_scurve_fit_recovers_known_centre_and_width():
    steps = np.arange(0.090, 0.110, 0.0002)
    centre, width = hm.fit_scurve(steps, exact_counts(steps, 0.1003, 1.3e-3, 100000), 100000)
    assert centre == pytest.approx(0.1003, rel=1e-3)
    assert width == pytest.approx(1.3e-3, rel=0.01)


def test_scurve_fit_refuses_a_falling_curve():
    steps = np.arange(0.090, 0.110, 0.0002)
    falling = exact_counts(steps, 0.1, 1.3e-3, 1000)[::-1]
    with pytest.raises(hm.ModelError):
        hm.fit_scurve(steps, falling, 1000)


def test_scurve_fit_refuses_steps_that_miss_the_middle():
    steps = np.arange(0.050, 0.070, 0.0002)
    with pytest.raises(hm.ModelError):
        hm.fit_scurve(steps, exact_counts(steps, 0.1, 1.3e-3, 1000), 1000)


def test_production_test_recovers_gain_and_enc():
    gain = 15e12                       # V/C
    cinj = 104e-15
    enc = 800.0
    noise = enc * hm.ELECTRON * gain
    tester = hm.Tester(fine_injections=20000)
    threshold = tester.threshold_drawn() * 1.01
    result = hm.production_test(tester, gain * cinj, threshold, noise,
                                monitor_r=tester.monitor_r_drawn * 1.01,
                                monitor_c=tester.monitor_c_drawn * cinj / tester.cinj_drawn)
    assert result.gain == pytest.approx(gain, rel=0.005)
    assert result.enc == pytest.approx(enc, rel=0.03)
    assert result.gain_drawn == pytest.approx(gain / 1.01 * cinj / tester.cinj_drawn, rel=0.005)


# worst of several

@pytest.mark.parametrize("values", [{"a": 1.5, "b": 3.0}, {"a": 3.0, "b": 1.5}])
def test_worst_takes_the_larger_in_either_order(values):
    name, value = hm.worst(values)
    assert value == 3.0
    assert values[name] == 3.0


def test_worst_compares_magnitudes():
    assert hm.worst({"a": -5.0, "b": 3.0}) == ("a", 5.0)


def test_worst_of_nothing_fails():
    with pytest.raises(hm.ModelError):
        hm.worst({})


# comparator and shaper

def test_comparator_delay_through_two_slopes():
    comparator = hm.Comparator.from_two_slopes(1.2e6, 5.0e-9 + 1e-3 / 1.2e6, 2.6e6, 5.0e-9 + 1e-3 / 2.6e6, 0.0)
    assert comparator.delay_floor == pytest.approx(5.0e-9)
    assert comparator.delay_slope_term == pytest.approx(1e-3)
    assert comparator.delay(2.3e6) == pytest.approx(5.0e-9 + 1e-3 / 2.3e6)


def test_comparator_needs_two_slopes():
    with pytest.raises(hm.ModelError):
        hm.Comparator.from_two_slopes(1.2e6, 5e-9, 1.2e6, 5e-9, 0.0)


def test_detector_charge_reaches_the_whole_charge():
    time = np.arange(0.0, 1e-6, 0.05e-9)
    charge = hm.detector_charge(time, 10e-9, hm.CHARGE_PHOTOPEAK)
    assert charge[0] == 0.0
    assert charge[-1] == pytest.approx(hm.CHARGE_PHOTOPEAK, rel=1e-6)
    assert np.all(np.diff(charge) >= 0)


def test_shaper_fit_recovers_a_known_shaper():
    known = hm.Shaper(1.5e13, 8.8e-9, 45e-9, 30e-9, 0.46, 200e-9, 240e-9)
    time = np.arange(0.0, 1.2e-6, 0.1e-9)
    charge = hm.ramp_step(time, 300e-9, 19.2e-15, 1e-9)
    fitted, rms = hm.fit_shaper(time, known.response(time, charge), 300.5e-9, 19.2e-15)
    assert rms < 1e-3
    expected = hm.detector_pulse(known, hm.CHARGE_PHOTOPEAK)
    found = hm.detector_pulse(fitted, hm.CHARGE_PHOTOPEAK)
    assert found.crossing == pytest.approx(expected.crossing, abs=0.05e-9)
    assert found.slope == pytest.approx(expected.slope, rel=0.01)


def test_added_walk_grows_with_the_offset():
    channel = hm.Channel(hm.Shaper(1.5e13, 8.8e-9, 45e-9, 30e-9, 0.46, 200e-9, 240e-9),
                         hm.Comparator(5e-9, 1e-3, 0.0), 2e-3, 0.1e-3)
    assert channel.added_walk(1e-3) > 0
    assert channel.added_walk(2e-3) == pytest.approx(2 * channel.added_walk(1e-3))
    assert channel.added_walk(-1e-3) == pytest.approx(channel.added_walk(1e-3))


# simulation output

def test_missing_figure_fails():
    with pytest.raises(PassFailed, match="gain_mv_per_fc"):
        bench.require({"vth_mv": 148.0}, ("vth_mv", "gain_mv_per_fc"), "frontend")


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(PassFailed):
        bench.read_waveform(tmp_path / "step_response.txt")


@pytest.mark.parametrize("text", ["", "time value\n1 2\n", "1e-9 nan\n" * 200, "1e-9\n" * 200])
def test_garbled_waveform_fails(tmp_path, text):
    path = tmp_path / "step_response.txt"
    path.write_text(text)
    with pytest.raises(PassFailed):
        bench.read_waveform(path)


def test_header_without_passive_corners_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    with pytest.raises(PassFailed):
        bench.passive_header(header, tmp_path, "high", "low")


def test_header_passives_are_swapped(tmp_path):
    kit = "/kit/combined"
    header = tmp_path / "header.spice"
    header.write_text("\n".join([
        f".include {kit}/continuous/parameters_res_nom.spice",
        f".include {kit}/continuous/parameters_cap_nom.spice",
        f".include {kit}/rescap/res_typical__cap_typical.spice",
        f".include {kit}/rescap/res_typical__cap_typical__lin.spice", ""]))
    text = bench.passive_header(header, tmp_path, "high", "low").read_text()
    assert "parameters_res_high.spice" in text and "parameters_cap_low.spice" in text
    assert "res_high__cap_low.spice" in text and "res_high__cap_low__lin.spice" in text
    assert "typical" not in text and "nom" not in text


def test_bench_without_run_folder_fails():
    with pytest.raises(PassFailed):
        bench.main({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_VDD": "1.8"})
