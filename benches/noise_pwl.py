#!/usr/bin/env python3
"""Write a seeded white noise current as an ngspice PWL source."""

import argparse
import random
import re
import sys
from pathlib import Path

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?s?$", re.IGNORECASE)
MAX_SAMPLES = 1_000_000
POINTS_PER_LINE = 6


def spice_number(text):
    """A number with an optional SPICE suffix, such as 4.5u or 5e-9."""
    match = NUMBER.match(text.strip())
    if not match:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")
    scale = SUFFIXES[match[2].lower()] if match[2] else 1.0
    return float(match[1]) * scale


def positive_time(text):
    value = spice_number(text)
    if not value > 0:
        raise argparse.ArgumentTypeError(f"must be above zero: {text!r}")
    return value


def start_time(text):
    value = spice_number(text)
    if value < 0:
        raise argparse.ArgumentTypeError(f"must not be negative: {text!r}")
    return value


def parser():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--start", type=start_time, required=True, help="time of the first point, such as 4.5u")
    parser.add_argument("--length", type=positive_time, required=True, help="such as 5u")
    parser.add_argument("--step", type=positive_time, default=5e-9, help="time between samples (5n)")
    parser.add_argument("output", type=Path)
    return parser


def samples(seed, count):
    """count Gaussian values of zero mean and unit sigma, the same for the same seed."""
    generator = random.Random(seed)
    return [generator.gauss(0.0, 1.0) for _ in range(count)]


def sample_count(length, step):
    count = round(length / step)
    if count < 1 or count > MAX_SAMPLES:
        raise ValueError(f"{length:g} s at {step:g} s gives {count} samples, not 1 to {MAX_SAMPLES}")
    return count


def subcircuit(seed, start, length, step=5e-9):
    """The include text: subcircuit noise_current, whose parameter sigma scales the unit current."""
    values = samples(seed, sample_count(length, step))

    # The source starts and ends at zero, because a PWL holds its first and last values outside
    # its points and a held sample would be a DC current into the node.
    points = [(start, "0")]
    points += [(start + (index + 1) * step, f"{{sigma*({value:.6f})}}") for index, value in enumerate(values)]
    points.append((start + (len(values) + 1) * step, "0"))

    lines = [
        f"* seeded white noise current: seed {seed}, {len(values)} samples {step:g} s apart from {start:g} s",
        ".subckt noise_current OUT sigma=0",
        "INOISE 0 OUT PWL(",
    ]
    for first in range(0, len(points), POINTS_PER_LINE):
        chunk = points[first:first + POINTS_PER_LINE]
        lines.append("+ " + " ".join(f"{time:.9g} {value}" for time, value in chunk))
    lines.append("+ )")
    lines.append(".ends noise_current")
    return "\n".join(lines) + "\n"


def write(arguments):
    options = parser().parse_args(arguments)
    text = subcircuit(options.seed, options.start, options.length, options.step)
    options.output.write_text(text)
    return options.output


def main(arguments):
    try:
        write(arguments)
    except (ValueError, OSError) as problem:
        print(f"noise_pwl: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
