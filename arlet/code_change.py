"""Terminal-pair stress and code-change time while an MSB toggles under a TX drive.

    python3 -m arlet.code_change [--schematic] [--reuse] [--out FOLDER]

For each corner and each bank's MSB, benches/code_change.sp finds the 50 ohm
code, toggles the MSB away from it and back with BAL driven at the TX rating,
and prints the largest voltage between every two of each bit's nets in three
windows: before the toggle, during the first change and during the second.
This module maps those onto the bank devices' terminal pairs, reads the
code-change time from the toggled bit's bias, and writes
doc/records/code_change.rst, failures included. --reuse reads a run that an
earlier call left in the output folder instead of running it again.
"""

import argparse
import os
import re
import sys
from dataclasses import dataclass, field

import numpy as np

from arlet.codes import bank_values
from arlet.constants import CARRIER, TX_TO_BAL_DB
from arlet.decks import (ROOT, SIGNOFF_LOG, config_corners, run_figures, signoff_command,
                         signoff_sim, signoff_summary, sim_folder)
from arlet.errors import MeasurementError
from arlet.post import CORE_SCHEMATIC, PAIR_LIMIT_V, TX_RATING_DBM
from arlet.spicedata import read_table
from arlet.stress import PAIRS, mos_devices, worst_pair

CONFIG = "signoff/balance_core.toml"
BENCH = "code_change"
# bank_stress is worst at ff_cold of the three extreme corners
CORNERS = ("tt", "ff_cold")
MSBS = {3: "C1", 7: "C2"}
OUT = os.path.join("build", "code_change")
RECORD = os.path.join("doc", "records", "code_change.rst")
ON_WINDOW = "250n"
OFF_WINDOW = "250n"
# the deck's numbering of a bit's nets and the shared ones
NETS = ("drain", "gate", "source", "complement", "drive", "bias", "B", "off_level", "VDD12", "VSS")
SHARED = ("off_level", "VDD12", "VSS")
BITS = 8
WINDOWS = ("before", "first", "second")
STEPS_PER_PERIOD = 20
SETTLED_FRACTION = 0.01
PAIR_LINE = re.compile(r"^pair_peak\b(.*)$", re.M)
FIGURES = ("code", "toggle_bit", "tx_dbm", "step_v", "toggle_s", "back_s")


def seconds(text):
    """A window as signoff's --at takes it (250n, 1.5u or 2e-7), in seconds."""
    match = re.fullmatch(r"([0-9.]+(?:e[+-]?\d+)?)([pnu]?)", str(text).strip(), re.I)
    try:
        value = float(match.group(1)) * {"": 1, "p": 1e-12, "n": 1e-9, "u": 1e-6}[match.group(2).lower()]
    except (AttributeError, ValueError):
        raise MeasurementError(f"{text!r} is not a time") from None
    if not 0 < value < 1e-3:
        raise MeasurementError(f"{text!r} is not a window of this bench")
    return value


def net_index(net):
    """(bit, index) of a core net in the deck's numbering; bit is None for a shared net."""
    if net in SHARED:
        return None, NETS.index(net)
    match = re.fullmatch(r"(drain|gate|source|complement|drive|bias|B)([0-7])", net)
    if match is None:
        raise MeasurementError(f"net {net} is not one that the code_change deck measures")
    return int(match.group(2)), NETS.index(match.group(1))


def read_pair_peaks(text, source):
    """The deck's pair_peak lines as {(bit, first, second): (before, first, second)}."""
    peaks = {}
    for line in PAIR_LINE.findall(text):
        words = line.split()
        try:
            if len(words) != 6:
                raise ValueError
            bit, first, second = (int(word) for word in words[:3])
            values = tuple(float(word) for word in words[3:])
        except ValueError:
            raise MeasurementError(f"{source}: unreadable line pair_peak{line}") from None
        if not (0 <= bit < BITS and 0 <= first < second < len(NETS)):
            raise MeasurementError(f"{source}: pair_peak{line} names no pair of the deck")
        if not all(np.isfinite(values)) or min(values) < 0:
            raise MeasurementError(f"{source}: pair_peak{line} holds a value that is not a peak")
        if (bit, first, second) in peaks:
            raise MeasurementError(f"{source}: pair {bit} {first} {second} is printed twice")
        peaks[(bit, first, second)] = values
    expected = BITS * len(NETS) * (len(NETS) - 1) // 2
    if len(peaks) != expected:
        raise MeasurementError(f"{source}: {len(peaks)} pair peaks, expected {expected}")
    return peaks


def device_peaks(devices, peaks, window):
    """(peak, device, pair) for every terminal pair of every device in one window."""
    column = WINDOWS.index(window)
    result = []
    for name, nets in devices:
        places = {terminal: net_index(net) for terminal, net in nets.items()}
        bits = {bit for bit, _ in places.values() if bit is not None}
        if len(bits) != 1:
            raise MeasurementError(f"{name} does not belong to one bit")
        bit = bits.pop()
        for first, second in PAIRS:
            low, high = sorted((places[first][1], places[second][1]))
            value = 0.0 if low == high else peaks[(bit, low, high)][column]
            result.append((value, name, (first, second)))
    return result


def cycle_means(table, steps=STEPS_PER_PERIOD):
    """Mean of drain, source and the rail over each carrier period, with each period's end time."""
    t = np.real(table["time"])
    spacing = np.diff(t)
    step = 1 / CARRIER / steps
    if spacing.size < steps or np.any(np.abs(spacing - step) > 1e-3 * step):
        raise MeasurementError(f"{table.path}: not on a grid of a {steps}th of the carrier period")
    cycles = t.size // steps
    means = {name: np.real(table[name])[:cycles * steps].reshape(cycles, steps).mean(axis=1)
             for name in ("drain", "source", "off_level")}
    return t[steps - 1:cycles * steps:steps], means


def change_time(ends, means, start, stop, turned_on, reference):
    """Time from start until the toggled bit's drain and source stay within 1 % of their final bias.

    The final bias is 0 V for a bit that turned on and the rail's level at
    the 50 ohm code (reference) for one that turned off; the band is 1 % of
    that level either way. Only periods that end inside (start, stop] count.
    Returns None when the last such period is still outside the band.
    """
    inside = (ends > start) & (ends <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("fewer than two carrier periods in the change")
    target = 0.0 if turned_on else reference
    band = SETTLED_FRACTION * reference
    outside = (np.abs(means["drain"][inside] - target) > band) | (np.abs(means["source"][inside] - target) > band)
    if outside[-1]:
        return None
    if not outside.any():
        return float(ends[inside][0] - start)
    return float(ends[inside][np.flatnonzero(outside)[-1] + 1] - start)


@dataclass
class Change:
    turned_on: bool
    window_s: float
    peak: tuple
    time_s: float | None


@dataclass
class Run:
    corner: str
    bit: int
    command: str = ""
    summary: str = ""
    code: int | None = None
    before: tuple | None = None
    changes: list = field(default_factory=list)
    failure: str = ""


def measure(folder, figures, bit, windows=None):
    """The changes of one code_change run from its folder and printed figures.

    windows, where given, is (on, off) in seconds, which the run must have used.
    """
    if round(figures["toggle_bit"]) != bit:
        raise MeasurementError(f"{folder}: the run toggled bit {figures['toggle_bit']:g}, not {bit}")
    if abs(figures["tx_dbm"] - TX_RATING_DBM) > 1e-9:
        raise MeasurementError(f"{folder}: the run drove {figures['tx_dbm']:g} dBm TX, not the rated "
                               f"{TX_RATING_DBM:g} dBm")
    code = round(figures["code"])
    level = (code >> bit) & 1
    if figures["step_v"] == 0 or (figures["step_v"] > 0) == bool(level):
        raise MeasurementError(f"{folder}: a step of {figures['step_v']:g} V does not toggle bit {bit} "
                               f"of code {code}")
    log = os.path.join(folder, "run.log")
    with open(log) as handle:
        peaks = read_pair_peaks(handle.read(), log)
    devices = mos_devices(CORE_SCHEMATIC, "balance_core")
    before = worst_pair(device_peaks(devices, peaks, "before"))
    table = read_table(os.path.join(folder, "code_change_bias.txt"), min_rows=1000)
    ends, means = cycle_means(table)
    toggle, back = figures["toggle_s"], figures["back_s"]
    reference = float(np.mean(means["off_level"][(ends > toggle / 2) & (ends <= toggle)]))
    stop = float(ends[-1])
    if windows is not None:
        first, second = windows if not level else windows[::-1]
        period = 1 / CARRIER
        if abs(back - toggle - first) > 1e-12 or abs(stop - back - second) > period:
            raise MeasurementError(f"{folder}: the run's windows are {(back - toggle) * 1e9:.0f} and "
                                   f"{(stop - back) * 1e9:.0f} ns, not {first * 1e9:.0f} and {second * 1e9:.0f} ns")
    changes = []
    for window, start, end, turned_on in (("first", toggle, back, not level), ("second", back, stop, bool(level))):
        peak = worst_pair(device_peaks(devices, peaks, window))
        changes.append(Change(turned_on, end - start, peak, change_time(ends, means, start, end, turned_on, reference)))
    return code, before, changes


def run_corner_bit(out, corner, bit, schematic, reuse, on_window=ON_WINDOW, off_window=OFF_WINDOW):
    run = Run(corner, bit)
    folder = os.path.join(out, corner, f"msb{bit}")
    at = [("toggle_bit", bit), ("tx_dbm", f"{TX_RATING_DBM:g}"), ("on_window", on_window),
          ("off_window", off_window)]
    run.command = " ".join(signoff_command(CONFIG, BENCH, corner, folder, at, schematic))
    try:
        log = os.path.join(ROOT, folder, SIGNOFF_LOG)
        if reuse and os.path.isfile(log):
            with open(log) as handle:
                output = handle.read()
            failed = re.findall(rf"^{BENCH} .*?: (ngspice .*)$", output, re.M)
            if failed:
                raise MeasurementError(failed[0])
            run.summary = signoff_summary(output, [run.command])
            run_folder = sim_folder(os.path.join(ROOT, folder), BENCH)
            figures = run_figures(run_folder)
            missing = [name for name in FIGURES if name not in figures]
            if missing:
                raise MeasurementError(f"{run_folder}: no {', '.join(missing)} printed")
        else:
            _, run.summary, run_folder, figures = signoff_sim(CONFIG, BENCH, corner, folder, FIGURES, at,
                                                              schematic)
        run.code, run.before, run.changes = measure(run_folder, figures, bit,
                                                    (seconds(on_window), seconds(off_window)))
    except MeasurementError as error:
        run.failure = str(error)
    return run


def _pair_text(peak):
    value, name, (first, second) = peak
    return f"{value:.3f}", f"{name} {first} to {second}"


def _time_text(change):
    if change.time_s is None:
        return f"not within the {change.window_s * 1e9:.0f} ns run"
    return f"{change.time_s * 1e6:.3f} us"


def run_rows(run):
    bank = MSBS[run.bit]
    if run.failure:
        return [[run.corner, f"{bank} MSB", "", "no result", run.failure, "", "no result"]]
    rows = []
    for change in run.changes:
        value, where = _pair_text(change.peak)
        verdict = "beyond" if change.peak[0] > PAIR_LIMIT_V else "within"
        rows.append([run.corner, f"{bank} MSB", "on" if change.turned_on else "off", value, where,
                     _time_text(change), verdict])
    return rows


def record_text(command, runs, schematic, on_window, off_window):
    view = ("balance_core's schematic (``--schematic``), because the drawn core's extraction does not yet "
            "carry each bank's own ground" if schematic else "balance_core's extracted view")
    lines = ["Code change under TX", "====================", "",
             "The banks' switches are biased through rhigh, so a code change is slow, and while a bit",
             "that turns off charges its bottom MIMs it draws the shared off_level rail down. This record",
             "shows the largest terminal-pair voltage of any bank device while one MSB changes with the",
             f"TX port at its rated {TX_RATING_DBM:+g} dBm, against the kit's {PAIR_LIMIT_V:g} V, and how long "
             "the change takes.", "",
             f"Written by ``{command}``. Every run simulates {view}, inside",
             "balance_network with its strips, Lser and each bank's ground return.", "",
             "Method", "------", "",
             f"benches/code_change.sp drives BAL from 50 ohm at {CARRIER / 1e9:g} GHz with "
             f"{TX_RATING_DBM - TX_TO_BAL_DB:+g} dBm available, the TX rating",
             f"less the hybrid's {TX_TO_BAL_DB:g} dB. It finds the 50 ohm code from an AC sweep of all 256 codes,",
             "as bank_stress does, and starts there. At 2 ns it toggles one MSB and toggles it back when",
             f"the first change's window has passed, {on_window}s for a bit that turns on and {off_window}s for one",
             "that turns off. The transient uses trapezoidal integration with steps of at most a",
             f"{STEPS_PER_PERIOD}th of the carrier period, because Gear integration lets the rail drift on long",
             "driven runs. The largest pair voltage of each change is taken over its whole window.", "",
             "The code-change time is the time from the toggle until the cycle means of the toggled",
             "bit's drain and source stay within 1 % of the rail's level at the 50 ohm code, or of 0 V",
             "for a bit that turns on.", "",
             "A driven nanosecond costs about 2.7 s of CPU time, and signoff stops a run after the",
             "bench's 60 minutes, so each window is a few hundred nanoseconds. That covers the gate's",
             "swing and the charging of a newly-off bit's bottom MIMs from the sagging rail. It does",
             "not cover the rail's recovery, which takes about 4.7 us without drive, so the time of a",
             "bit that turns off is not reached here. Over that recovery every off bias rises toward",
             "its level at the 50 ohm code, where bank_stress gives the pair voltages. On the",
             "extraction a run takes close to the 60 minutes, and a run that passes them has no",
             "result below.", "",
             "Results", "-------", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Bit", "     - Turns", "     - Largest pair (V)", "     - Device and pair",
             "     - Code-change time", "     - Against 1.6 V"]
    for run in runs:
        for row in run_rows(run):
            lines.append(f"   * - {row[0]}")
            lines += [f"     - {cell}" for cell in row[1:]]
    lines += ["", "Runs", "----", ""]
    for run in runs:
        lines += [f"{run.corner}, {MSBS[run.bit]} MSB (bit {run.bit})::", "", f"    {run.command}", ""]
        if run.code is not None:
            bank1, bank2 = bank_values(run.code)
            value, where = _pair_text(run.before)
            lines += [f"The 50 ohm code is {run.code} (C1 {bank1}, C2 {bank2}). Before the toggle the largest "
                      f"pair is {value} V, {where}. signoff reported: {run.summary}", ""]
        if run.failure:
            lines += [f"This run has no result: {run.failure}", ""]
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m arlet.code_change")
    parser.add_argument("--schematic", action="store_true")
    parser.add_argument("--reuse", action="store_true")
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--on-window", default=ON_WINDOW)
    parser.add_argument("--off-window", default=OFF_WINDOW)
    options = parser.parse_args(argv[1:])
    corners = config_corners(CONFIG)
    unknown = [corner for corner in CORNERS if corner not in corners]
    if unknown:
        raise MeasurementError(f"{CONFIG} has no corner {', '.join(unknown)}")
    runs = [run_corner_bit(options.out, corner, bit, options.schematic, options.reuse,
                           options.on_window, options.off_window)
            for corner in CORNERS for bit in MSBS]
    command = " ".join(["python3 -m arlet.code_change", *argv[1:]])
    text = record_text(command, runs, options.schematic, options.on_window, options.off_window)
    path = os.path.join(ROOT, RECORD)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text + "\n")
    beyond = 0
    for run in runs:
        for row in run_rows(run):
            print("  ".join(cell for cell in row if cell))
            beyond += row[-1] == "beyond"
    failed = [f"{run.corner} bit {run.bit}" for run in runs if run.failure]
    print(f"wrote {RECORD}" + (f"; no result at {', '.join(failed)}" if failed else ""))
    return 1 if failed or beyond else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except MeasurementError as error:
        print(f"arlet.code_change: {error}", file=sys.stderr)
        sys.exit(1)
