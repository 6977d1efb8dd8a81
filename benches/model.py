#!/usr/bin/env python3
"""HERON model bench: block runs at this corner, the model fitted to them, and the production test."""

import os
import re
import sys
from pathlib import Path

import numpy as np

import two_pass
from two_pass import PassFailed

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import heron_model as hm  # noqa: E402

FRONTEND_DECK = ROOT / "benches/model_frontend.sp"
EVENT_DECK = ROOT / "benches/model_event.sp"
COMPARATOR_DECK = ROOT / "benches/model_comparator.sp"

FRONTEND_FIGURES = ("vth_mv", "monitor_r_kohm", "noise_shout_mv", "poly_noise_uv", "cinj_ff", "monitor_c_pf",
                    "gain_mv_per_fc", "charge_fc", "step_ns", "step_gain")
EVENTS = ("60", "115", "130")
EVENT_FIGURES = ("comparator_noise_mv", "early_edges") + tuple(
    f"{name}_{event}" for event in EVENTS for name in ("edges", "crossing", "slope", "edge"))
COMPARATOR_FIGURES = ("edges_slow", "edges_fast", "edges_static", "alone_delay_slow_ns", "alone_delay_fast_ns",
                      "offset_mv")

# passives opposite to each other, beside the corner's own
RESCAP = re.compile(r"(rescap/res_)\w+?(__cap_)\w+?((?:__lin)?\.spice)")
RES_PARAMETERS = re.compile(r"(parameters_res_)\w+?(\.spice)")
CAP_PARAMETERS = re.compile(r"(parameters_cap_)\w+?(\.spice)")
OPPOSITE_PASSIVES = {"res_high_cap_low": ("high", "low"), "res_low_cap_high": ("low", "high")}


def require(found, names, deck):
    missing = [name for name in names if name not in found]
    if missing:
        raise PassFailed(f"{deck}: no figure {', '.join(missing)} in its log")
    return found


def read_waveform(path):
    """Time and value columns that ngspice's wrdata wrote."""
    if not path.is_file() or path.stat().st_size == 0:
        raise PassFailed(f"{path.name}: missing or empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as problem:
        raise PassFailed(f"{path.name}: {problem}") from None
    if data.shape[0] < 100 or data.shape[1] < 2 or not np.all(np.isfinite(data[:, :2])):
        raise PassFailed(f"{path.name}: no usable waveform")
    return data[:, 0], data[:, 1]


def passive_header(header, folder, res, cap):
    """The corner's header with its resistor and capacitor corners replaced."""
    text = Path(header).read_text()
    text, rescap = RESCAP.subn(lambda m: f"{m[1]}{res}{m[2]}{cap}{m[3]}", text)
    text, res_count = RES_PARAMETERS.subn(lambda m: f"{m[1]}{res}{m[2]}", text)
    text, cap_count = CAP_PARAMETERS.subn(lambda m: f"{m[1]}{cap}{m[2]}", text)
    if (rescap, res_count, cap_count) != (2, 1, 1):
        raise PassFailed(f"header: expected the kit's 4 resistor and capacitor corner files, found "
                         f"{rescap + res_count + cap_count}")
    path = folder / f"header_res_{res}_cap_{cap}.spice"
    path.write_text(text)
    return path


def production(figures, tester):
    """The production test on the model, from one front-end run."""
    gain = figures["gain_mv_per_fc"] * 1e12          # V/C
    noise = figures["noise_shout_mv"] * 1e-3
    threshold = figures["vth_mv"] * 1e-3 + hm.ARM_OVERDRIVE_V
    result = hm.production_test(tester, figures["step_gain"], threshold, noise,
                                figures["monitor_r_kohm"] * 1e3, figures["monitor_c_pf"] * 1e-12)
    enc = noise / gain / hm.ELECTRON
    return result, gain, enc


def main(environment):
    folder, header, netlist = two_pass.run_files(environment)
    parameters = two_pass.corner_parameters(environment)

    def simulate(deck, name, names, corner_header=header):
        found = two_pass.run_pass(deck, folder, ROOT, corner_header, netlist, parameters, name)
        return require(found, names, name)

    # block runs at this corner
    frontend = simulate(FRONTEND_DECK, "frontend", FRONTEND_FIGURES)
    if not frontend["poly_noise_uv"] > 0:
        raise PassFailed("frontend: the poly resistors made no noise")
    event = simulate(EVENT_DECK, "event", EVENT_FIGURES)
    problems = [f"{event[f'edges_{name}']:.0f} edges for the {name} k event" for name in EVENTS
                if event[f"edges_{name}"] != 1]
    if event["early_edges"] != 0 or problems:
        raise PassFailed(f"event: {', '.join(problems) or 'edges before the first event'}")
    comparator_run = simulate(COMPARATOR_DECK, "comparator", COMPARATOR_FIGURES)
    for case in ("slow", "fast", "static"):
        if comparator_run[f"edges_{case}"] != 1:
            raise PassFailed(f"comparator: {comparator_run[f'edges_{case}']:.0f} edges on the {case} ramp")

    time, moved = read_waveform(folder / "step_response.txt")
    shaper, fit_rms = hm.fit_shaper(time, moved, frontend["step_ns"] * 1e-9, frontend["charge_fc"] * 1e-15)

    # delay from SHOUT's crossing to HIT, from the 60 k and 130 k events
    def delay(name):
        return (event[f"edge_{name}"] - event[f"crossing_{name}"]) * 1e-9

    comparator = hm.Comparator.from_two_slopes(
        event["slope_60"] * 1e6, delay("60"), event["slope_130"] * 1e6, delay("130"),
        comparator_run["offset_mv"] * 1e-3)

    channel = hm.Channel(shaper, comparator, frontend["noise_shout_mv"] * 1e-3, event["comparator_noise_mv"] * 1e-3)
    photopeak = hm.detector_pulse(shaper, hm.CHARGE_PHOTOPEAK)
    edge_model = channel.edge_time(hm.CHARGE_PHOTOPEAK) * 1e9
    charges = np.linspace(hm.CHARGE_LOW, hm.CHARGE_HIGH, 15)

    # production test at this corner, and with the passives opposite
    tester = hm.Tester()
    scurve, gain_si, enc = production(frontend, tester)
    opposite = {}
    for name, (res, cap) in OPPOSITE_PASSIVES.items():
        run = simulate(FRONTEND_DECK, f"frontend_{name}", FRONTEND_FIGURES, passive_header(header, folder, res, cap))
        opposite[name] = production(run, tester)

    with open(folder / "scurve.txt", "w") as out:
        out.write("# step_v counts injections\n")
        for step, count in zip(scurve.steps, scurve.counts):
            out.write(f"{step:.6e} {count:d} {tester.fine_injections:d}\n")
    with open(folder / "timing.txt", "w") as out:
        out.write("# electrons edge_ns jitter_ns\n")
        for charge in charges:
            out.write(f"{charge / hm.ELECTRON:.0f} {channel.edge_time(charge) * 1e9:.4f} {channel.jitter(charge) * 1e9:.4f}\n")

    figures = {
        "zc_error_ns": abs(edge_model - event["edge_115"]),
        "zc_model_ns": edge_model,
        "zc_extracted_ns": event["edge_115"],
        "crossing_model_ns": photopeak.crossing * 1e9,
        "crossing_channel_ns": event["crossing_115"],
        "slope_model_mv_per_ns": photopeak.slope * 1e-6,
        "slope_channel_mv_per_ns": event["slope_115"],
        "shaper_fit_rms_pct": 100 * fit_rms,
        "tau_a_ns": shaper.tau_a * 1e9,
        "tau_1_ns": shaper.tau_1 * 1e9,
        "tau_0_ns": shaper.tau_0 * 1e9,
        "q": shaper.q,
        "tau_z_ns": shaper.tau_z * 1e9,
        "tau_p_ns": shaper.tau_p * 1e9,
        "delay_floor_ns": comparator.delay_floor * 1e9,
        "delay_slope_term_mv": comparator.delay_slope_term * 1e3,
        "comparator_offset_mv": comparator.offset * 1e3,
        "delay_60k_ns": delay("60") * 1e9,
        "delay_130k_ns": delay("130") * 1e9,
        "alone_delay_slow_ns": comparator_run["alone_delay_slow_ns"],
        "alone_delay_fast_ns": comparator_run["alone_delay_fast_ns"],
        "jitter_ns": channel.jitter(hm.CHARGE_PHOTOPEAK) * 1e9,
        "walk_ns": channel.walk(charges) * 1e9,
        "added_walk_residual_3sigma_ns": channel.added_walk(3 * hm.RESIDUAL_OFFSET_SIGMA_V) * 1e9,
        "added_walk_untrimmed_3sigma_ns": channel.added_walk(
            3 * np.hypot(hm.COMPARATOR_OFFSET_SIGMA_V, hm.BASELINE_OFFSET_SIGMA_V)) * 1e9,
        "gain_mv_per_fc": gain_si * 1e-12,
        "enc_e": enc,
        "scurve_gain_mv_per_fc": scurve.gain * 1e-12,
        "scurve_enc_e": scurve.enc,
        "scurve_gain_error_pct": hm.error_pct(scurve.gain, gain_si),
        "scurve_enc_error_pct": hm.error_pct(scurve.enc, enc),
        "scurve_gain_error_drawn_pct": hm.error_pct(scurve.gain_drawn, gain_si),
    }
    for name, (result, run_gain, run_enc) in opposite.items():
        figures[f"scurve_gain_error_{name}_pct"] = hm.error_pct(result.gain, run_gain)
        figures[f"scurve_enc_error_{name}_pct"] = hm.error_pct(result.enc, run_enc)
        figures[f"scurve_gain_error_drawn_{name}_pct"] = hm.error_pct(result.gain_drawn, run_gain)
    _, figures["scurve_gain_error_opposite_pct"] = hm.worst(
        {name: figures[f"scurve_gain_error_{name}_pct"] for name in OPPOSITE_PASSIVES})
    _, figures["scurve_enc_error_opposite_pct"] = hm.worst(
        {name: figures[f"scurve_enc_error_{name}_pct"] for name in OPPOSITE_PASSIVES})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(os.environ)
    except (PassFailed, hm.ModelError, OSError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        sys.exit(1)
