"""Decks that a command bench writes from signoff's corner header and netlist."""

import glob
import os
import re
import subprocess
import sys
import tomllib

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


FIGURE_LINE = re.compile(r"^(\w+) = (.*)$", re.M)
SIGNOFF_LOG = "signoff.log"


def printed_figures(text, source):
    """Every "name = value" line of a run's output, the last value of a name winning."""
    figures = {}
    for name, value in FIGURE_LINE.findall(text):
        try:
            figures[name] = float(value)
        except ValueError:
            raise MeasurementError(f"{source}: {name} = {value!r} is not a number") from None
    return figures


def run_figures(folder):
    """The figures that a run folder's deck and post script, or its command, printed."""
    figures = {}
    found = False
    for log in ("run.log", "post.log", "command.log"):
        path = os.path.join(folder, log)
        if os.path.isfile(path):
            found = True
            with open(path) as handle:
                figures.update(printed_figures(handle.read(), path))
    if not found:
        raise MeasurementError(f"{folder} holds no run.log or command.log")
    return figures


def signoff_command(config, bench, corner, out, at=(), schematic=False):
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "1"]
    for name, value in at:
        command += ["--at", f"{name}={value}"]
    return command + (["--schematic"] if schematic else []) + ["--out", out]


def signoff_summary(output, command):
    summary = [line for line in output.splitlines() if line.startswith("Not a sign-off.")]
    if not summary:
        raise MeasurementError(f"{' '.join(command)} printed no summary")
    return summary[-1]


def sim_folder(out, bench):
    """The one run folder of a bench under a signoff sim output folder."""
    folders = sorted(glob.glob(os.path.join(out, "spec", bench, "*", "")))
    if len(folders) != 1:
        raise MeasurementError(f"{out}: {len(folders)} run folders of {bench}, expected 1")
    return folders[0]


def signoff_sweep(config, benches, corners, out, cores):
    """Run signoff sim for several benches and corners into out, which keeps its output.

    Returns (command, summary, output). A run whose rows fail is no error here,
    since the records keep failures, but a missing summary is.
    """
    command = ["signoff", "sim", config, *benches, "--corner", ",".join(corners),
               "--out", out, "-j", str(cores)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    os.makedirs(os.path.join(ROOT, out), exist_ok=True)
    with open(os.path.join(ROOT, out, SIGNOFF_LOG), "w") as handle:
        handle.write(result.stdout + result.stderr)
    return " ".join(command), signoff_summary(result.stdout, command), result.stdout


def signoff_sim(config, bench, corner, out, figures, at=(), schematic=False, timeout=None):
    """Run signoff sim for one bench at one corner into out, and read its figures.

    at holds (name, value) pairs for --at. out must be a folder of its own,
    because the run folder is found there; signoff's output is kept in it.
    Returns (command, summary, folder, values) with values holding at least
    the named figures. A non-zero exit, a missing summary, a run folder that
    is missing or not alone, or a missing or unreadable figure fails.
    """
    command = signoff_command(config, bench, corner, out, at, schematic)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    out = os.path.join(ROOT, out)
    os.makedirs(out, exist_ok=True)
    with open(os.path.join(out, SIGNOFF_LOG), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"{' '.join(command)} exited with {result.returncode}, see {out}/{SIGNOFF_LOG}")
    summary = signoff_summary(result.stdout, command)
    folder = sim_folder(out, bench)
    values = run_figures(folder)
    missing = [name for name in figures if name not in values]
    if missing:
        raise MeasurementError(f"{folder}: no {', '.join(missing)} printed")
    return " ".join(command), summary, folder, values


def config_corners(config, included=True, seen=()):
    """Corner names of a configuration in order, those of its included files first.

    With included False, only the configuration's own corners.
    """
    path = os.path.join(ROOT, config)
    if config in seen:
        raise MeasurementError(f"{config} includes itself")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise MeasurementError(f"{config}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{config}: not TOML ({error})") from None
    include = data.get("include", [])
    includes = [include] if isinstance(include, str) else include
    if not isinstance(includes, list) or not all(isinstance(name, str) for name in includes):
        raise MeasurementError(f"{config}: include is not a file name or a list of them")
    names = []
    for name in includes if included else ():
        names += config_corners(name, True, (*seen, config))
    corners = data.get("corner", [])
    if not isinstance(corners, list):
        raise MeasurementError(f"{config}: corner is not a list of tables")
    for corner in corners:
        if not isinstance(corner, dict) or not isinstance(corner.get("name"), str) or not corner["name"]:
            raise MeasurementError(f"{config}: a corner has no name")
        names.append(corner["name"])
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise MeasurementError(f"{config}: corner {', '.join(duplicates)} is defined twice")
    if not seen and not names:
        raise MeasurementError(f"{config} defines no corner")
    return names
