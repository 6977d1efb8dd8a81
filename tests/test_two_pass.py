import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import two_pass  # noqa: E402


def test_figures_reads_name_number_lines():
    text = "Circuit: x\nerrors = 0\n  noise_sigma = 2.5e-08 \nhits = 3\nhits = 1\nv(out) = 4\n"
    assert two_pass.figures(text) == {"errors": 0.0, "noise_sigma": 2.5e-08, "hits": 1.0}


def test_figures_skips_garbled_values():
    assert two_pass.figures("errors = nan\ncode = 1.2.3\nlsb = 4 mV\n") == {}


@pytest.mark.parametrize("text", [
    "Error: measure  tc  when(WHEN) : out of interval\n",
    " meas tran tc when v(clr)=0.9 rise=2 failed!\n",
    "ERROR: fatal error in ngspice, exit(1)\n",
])
def test_check_log_refuses_failures(text):
    with pytest.raises(two_pass.PassFailed):
        two_pass.check_log("errors = 0\n" + text, 0, "main")


def test_check_log_refuses_a_crash():
    with pytest.raises(two_pass.PassFailed):
        two_pass.check_log("errors = 0\n", 139, "main")


def test_check_log_passes_a_clean_run():
    two_pass.check_log("Doing analysis at TEMP = 27\nerrors = 0\n", 0, "main")


def test_compose_orders_title_models_body_parameters():
    deck = "title line\n.lib $ROOT/benches/x.lib\nR1 a 0 1k\n.end\n"
    text = two_pass.compose(deck, Path("/project"), "/run/header.spice", "/run/cells.spice", {"code": 7.0})
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert ".lib /project/benches/x.lib" in lines
    assert lines[-2:] == [".param code=7", ".end"]
    assert lines.count(".end") == 1


def test_compose_refuses_an_empty_deck():
    with pytest.raises(two_pass.PassFailed):
        two_pass.compose("", Path("/p"), "h", "n", {})


def test_main_needs_the_signoff_environment(tmp_path):
    with pytest.raises(two_pass.PassFailed):
        two_pass.main(["a.sp", "b.sp"], {"SIGNOFF_VDD": "1.8"})


def test_corner_parameters_need_vdd():
    with pytest.raises(two_pass.PassFailed):
        two_pass.corner_parameters({"SIGNOFF_VDDD": "1.8"})
    assert two_pass.corner_parameters({"SIGNOFF_VDD": "1.71", "SIGNOFF_VDDD": "1.71"}) == {"vdd": 1.71, "vddd": 1.71}


def test_compose_inlines_nested_includes(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "top.spice").write_text(".include $ROOT/cells/leaf.spice\nXTOP a b leaf\n")
    (tmp_path / "cells" / "leaf.spice").write_text(".model m d_cosim sim_args=[\"$ROOT/build/logic\"]\n")
    deck = "title\n.include $ROOT/cells/top.spice\n"
    text = two_pass.compose(deck, tmp_path, "h", "n", {})
    assert f'sim_args=["{tmp_path}/build/logic"]' in text
    assert "XTOP a b leaf" in text
    assert "$ROOT" not in text


def test_compose_refuses_a_missing_include(tmp_path):
    with pytest.raises(OSError):
        two_pass.compose("title\n.include $ROOT/cells/none.spice\n", tmp_path, "h", "n", {})


def test_compose_writes_the_noise_source_into_the_run_folder(tmp_path):
    deck = "title\n.include $NOISE_PWL --seed 2 --start 4.5u --length 1u\nXNOISE in noise_current sigma={noise_sigma}\n"
    text = two_pass.compose(deck, tmp_path, "h", "n", {}, tmp_path)
    include = [line for line in text.splitlines() if line.startswith(".include") and "noise" in line]
    assert len(include) == 1
    path = Path(include[0].split(maxsplit=1)[1])
    assert path.parent == tmp_path
    assert ".subckt noise_current OUT sigma=0" in path.read_text()
    assert "$NOISE_PWL" not in text


def test_the_same_request_gives_the_same_file(tmp_path):
    deck = "title\n.include $NOISE_PWL --seed 2 --start 4.5u --length 1u\n"
    first = two_pass.compose(deck, tmp_path, "h", "n", {}, tmp_path)
    content = next(tmp_path.glob("noise_*.spice")).read_text()
    second = two_pass.compose(deck, tmp_path, "h", "n", {}, tmp_path)
    assert first == second
    assert len(list(tmp_path.glob("noise_*.spice"))) == 1
    assert next(tmp_path.glob("noise_*.spice")).read_text() == content


@pytest.mark.parametrize("request_text", ["--seed 2 --start 4.5u", "--seed two --start 4.5u --length 1u", "--seed 2 --start 1u --length 1 --step 1p"])
def test_compose_refuses_a_garbled_noise_request(tmp_path, request_text):
    with pytest.raises(two_pass.PassFailed):
        two_pass.compose(f"title\n.include $NOISE_PWL {request_text}\n", tmp_path, "h", "n", {}, tmp_path)


def test_noise_requests_in_order():
    text = "t\n.include $NOISE_PWL --seed 1 --start 1u --length 1u\nR1 a 0 1\n.INCLUDE $NOISE_PWL --seed 2 --start 0 --length 1u\n"
    assert two_pass.noise_requests(text) == ["--seed 1 --start 1u --length 1u", "--seed 2 --start 0 --length 1u"]


def test_main_refuses_decks_that_ask_for_different_noise(tmp_path):
    (tmp_path / "prep.sp").write_text("prep\n.include $NOISE_PWL --seed 1 --start 1u --length 1u\n")
    (tmp_path / "main.sp").write_text("main\n.include $NOISE_PWL --seed 2 --start 1u --length 1u\n")
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_VDD": "1.8"}
    with pytest.raises(two_pass.PassFailed, match="different noise"):
        two_pass.main([str(tmp_path / "prep.sp"), str(tmp_path / "main.sp")], environment)
