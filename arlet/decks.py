"""Decks that a command bench writes from signoff's corner header and netlist."""

import os
import subprocess
import sys

from arlet.errors import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_OSDI = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]
MODEL_OSDI = os.path.join(ROOT, "build", "veriloga", "arlet_rx.osdi")


def spiceinit(folder, osdi=()):
    """ngspice's start-up file for this folder: one thread, the kit's devices and ours."""
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {os.path.join(kit, name)}.osdi" for name in KIT_OSDI]
    for path in osdi:
        if not os.path.isfile(path):
            raise MeasurementError(f"{path} is missing; make veriloga builds it")
        lines.append(f"osdi {path}")
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def bench_body(body, replace=None):
    """A bench deck without its title line, with named lines replaced."""
    with open(os.path.join(ROOT, "benches", body)) as handle:
        text = handle.read().split("\n", 1)[1]
    for old, new in (replace or {}).items():
        if text.count(old) != 1:
            raise MeasurementError(f"benches/{body} does not hold {old!r} once")
        text = text.replace(old, new)
    return text


def simulate(folder, name, body, parameters="", replace=None, timeout=1800):
    """Write a deck from the corner header, the cells and a bench body, and run it."""
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(f"* {name}\n.include {os.environ['SIGNOFF_HEADER']}\n"
                     f".include {os.environ['SIGNOFF_NETLIST']}\n{parameters}"
                     f"{bench_body(body, replace)}")
    return run_deck(folder, deck, os.path.join(folder, f"{name}.log"), timeout)


def run_deck(folder, deck, log, timeout=1800):
    """Run one deck in its folder and return its log, failing on any ngspice error."""
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=timeout)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0 or "Error" in text or "aborted" in text:
        raise MeasurementError(f"ngspice failed in {log}")
    return text


def run_command(name, main):
    """Run a command bench's main, and exit non-zero with its reason when a run or a figure fails."""
    try:
        main()
    except (MeasurementError, subprocess.TimeoutExpired, KeyError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
