#!/usr/bin/env python3
"""Run a preparation deck, then a main deck that takes the figures of the first as parameters."""

import os
import re
import shlex
import subprocess
import sys
from pathlib import Path

import noise_pwl

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILURE = re.compile(r"(?im)^(?:error\b.*|.*\bfatal error\b.*|.*\bfailed!.*|.*\bno such vector\b.*|.*simulation\(s\) aborted.*)$")


class PassFailed(RuntimeError):
    pass


def figures(text):
    """The `name = number` lines of an ngspice log, in order; a name printed twice keeps its last value."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def check_log(text, returncode, name):
    problems = FAILURE.findall(text)
    if returncode != 0 or problems:
        detail = problems[0].strip() if problems else f"ngspice exited with {returncode}"
        raise PassFailed(f"{name}: {detail}")


INCLUDE = re.compile(r"(?i)^\s*\.include\s+\$ROOT/(\S+)\s*$")
NOISE = re.compile(r"(?i)^\s*\.include\s+\$NOISE_PWL\b(.*)$")


def inline(text, root, depth=0):
    """The text with each `.include $ROOT/...` replaced by that file, and $ROOT by the project's path."""
    if depth > 8:
        raise PassFailed("includes nest deeper than 8")
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match:
            lines.extend(inline(Path(root, match[1]).read_text(), root, depth + 1).splitlines())
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return "\n".join(lines)


def noise_requests(text):
    """The generator arguments of each `.include $NOISE_PWL ...` line, in order."""
    return [match[1].strip() for match in map(NOISE.match, text.splitlines()) if match]


def noise_file(request, folder):
    """Write the noise source that request asks for into folder, and return its path."""
    if folder is None:
        raise PassFailed("a noise source needs a run folder")
    name = "noise_" + re.sub(r"[^A-Za-z0-9.]+", "_", request).strip("_") + ".spice"
    path = Path(folder, name)
    try:
        noise_pwl.write([*shlex.split(request), str(path)])
    except SystemExit:
        raise PassFailed(f"noise source: bad arguments {request!r}") from None
    except ValueError as problem:
        raise PassFailed(f"noise source: {problem}") from None
    return path


def compose(deck_text, root, header, netlist, parameters, folder=None):
    """The deck as ngspice runs it: title, the corner's header and cells, the body, then the parameters."""
    if not deck_text.strip():
        raise PassFailed("empty deck")
    title, _, rest = deck_text.partition("\n")
    body = []
    for line in inline(rest, root).splitlines():
        match = NOISE.match(line)
        body.append(f".include {noise_file(match[1].strip(), folder)}" if match else line)
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    added = [f".param {name}={value:.9g}" for name, value in parameters.items()]
    return "\n".join([title, f".include {header}", f".include {netlist}", *body, *added, ".end", ""])


def corner_parameters(environment):
    """vdd and the corner's own parameters, which the header of a command bench may not set."""
    parameters = {}
    for key, value in environment.items():
        if key in ("SIGNOFF_VDD", "SIGNOFF_VDDD"):
            parameters[key[len("SIGNOFF_"):].lower()] = float(value)
    if "vdd" not in parameters:
        raise PassFailed("SIGNOFF_VDD is not set")
    return parameters


def run_pass(deck_path, folder, root, header, netlist, parameters, name):
    deck = compose(Path(deck_path).read_text(), root, header, netlist, parameters, folder)
    run_deck = folder / f"{name}.sp"
    run_deck.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(run_deck)], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    check_log(text, done.returncode, name)
    return figures(text)


def run_files(environment):
    """The run folder, the corner's header and the cells' netlist that signoff gives a command."""
    try:
        return (Path(environment["SIGNOFF_DIR"]), environment["SIGNOFF_HEADER"],
                environment["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise PassFailed(f"{missing.args[0]} is not set") from None


def main(arguments, environment):
    if len(arguments) != 2:
        raise PassFailed("usage: two_pass.py PREPARATION_DECK MAIN_DECK")
    folder, header, netlist = run_files(environment)
    root = Path.cwd()
    corner = corner_parameters(environment)

    # The preparation sizes the noise on the very samples that the main deck will see.
    requests = [noise_requests(inline(Path(deck).read_text(), root)) for deck in arguments]
    if requests[0] != requests[1]:
        raise PassFailed("the two decks ask for different noise sources")

    prepared = run_pass(arguments[0], folder, root, header, netlist, corner, "prepare")
    if not prepared:
        raise PassFailed("the preparation deck printed no figures")
    results = run_pass(arguments[1], folder, root, header, netlist, corner | prepared, "main")
    if not results:
        raise PassFailed("the main deck printed no figures")

    for name, value in (prepared | results).items():
        print(f"{name} = {value:.9g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:], dict(os.environ))
    except (PassFailed, OSError) as problem:
        print(f"two_pass: {problem}", file=sys.stderr)
        sys.exit(1)
