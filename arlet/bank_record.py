"""Impedance into BAL of the balance network under a large TX drive.

    python3 -m arlet.bank_record [--code CORNER=CODE] [--out FOLDER]
    python3 -m arlet.bank_record post [FOLDER]

--code skips the rx_ac run at that corner. post prints the figures of one
bank_large_signal run, as its bench's post script.
"""

import argparse
import os
import sys
from dataclasses import dataclass, field

import numpy as np

from arlet.codes import bank_values
from arlet.decks import config_corners, signoff_command, signoff_sim
from arlet.constants import CARRIER, TX_TO_BAL_DB
from arlet.errors import MeasurementError
from arlet.post import R_BAL
from arlet.rf import available_power, reflection
from arlet.spicedata import read_table
from arlet.tones import tone_phasors

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "ss_hot")
BENCH = "bank_large_signal"
RECEIVER_CONFIG = "signoff/arlet.toml"
CORE_CONFIG = "signoff/balance_core.toml"
OUT = os.path.join("build", "bank_record")
RECORD = os.path.join("doc", "records", "bank_large_signal.rst")

LIMIT = 0.05
COARSE_DBM = (-10.0, -5.0, 0.0, 5.0, 10.0, 15.0)
BISECTIONS = 4
# the deck's 3 ns run settles in its first 0.5 ns
WINDOW = 2e-9
TRAN_ROWS_MIN = 1000
EXTRACTED = "balance_core, extracted by the project"


@dataclass
class Run:
    code: int
    tx_dbm: float
    bal_dbm: float
    z_small: complex
    gamma_small: complex
    z_large: complex
    gamma_large: complex
    delta: float
    drift: float
    length: float


def _single(values, name, path):
    values = np.real(values)
    if np.ptp(values) != 0:
        raise MeasurementError(f"{path}: column {name} changes within the run")
    return float(values[0])


def read_run(folder, code=None, tx_dbm=None):
    """Small-signal and large-signal Z_BAL of one bank_large_signal run.

    code and tx_dbm, where given, must be what the run used.
    """
    ac = read_table(os.path.join(folder, f"{BENCH}_ac.txt"), rows=1)
    tran = read_table(os.path.join(folder, f"{BENCH}_tran.txt"), min_rows=TRAN_ROWS_MIN)
    if abs(np.real(ac["frequency"][0]) - CARRIER) > 1e6:
        raise MeasurementError(f"{ac.path}: the AC run is not at {CARRIER / 1e9:g} GHz")
    run_code = round(_single(np.append(ac["codes"], tran["codes"]), "codes", tran.path))
    run_dbm = _single(tran["tx_dbm"], "tx_dbm", tran.path)
    if code is not None and run_code != code:
        raise MeasurementError(f"{tran.path}: the run is at code {run_code}, not {code}")
    if tx_dbm is not None and abs(run_dbm - tx_dbm) > 1e-9:
        raise MeasurementError(f"{tran.path}: the run is at {run_dbm:g} dBm TX, not {tx_dbm:g}")

    voltage = ac["v(bal)"][0]
    current = ac["current"][0]
    if current == 0:
        raise MeasurementError(f"{ac.path}: no current into BAL")
    gamma_small = complex(reflection(voltage, current, R_BAL))

    t = np.real(tran["time"])
    end = t[-1]
    gammas = []
    for start, stop in ((end - WINDOW, end), (end - WINDOW, end - WINDOW / 2), (end - WINDOW / 2, end)):
        v, i, emf = (tone_phasors(t, np.real(tran[name]), [CARRIER], start, stop)[0]
                     for name in ("v(bal)", "current", "v(source)"))
        if i == 0:
            raise MeasurementError(f"{tran.path}: no fundamental current into BAL")
        gammas.append((complex(v / i), complex(reflection(v, i, R_BAL)), emf))
    (z_large, gamma_large, emf), (_, first_half, _), (_, second_half, _) = gammas

    # The deck derives its drive from tx_dbm, so the drive it made is checked here.
    bal_dbm = float(10 * np.log10(available_power(emf, R_BAL) / 1e-3))
    if abs(bal_dbm - (run_dbm - TX_TO_BAL_DB)) > 0.01:
        raise MeasurementError(f"{tran.path}: BAL has {bal_dbm:.3f} dBm available, "
                               f"not {run_dbm - TX_TO_BAL_DB:g} dBm for {run_dbm:g} dBm TX")
    return Run(code=run_code, tx_dbm=run_dbm, bal_dbm=bal_dbm, z_small=complex(voltage / current),
               gamma_small=gamma_small, z_large=z_large, gamma_large=gamma_large,
               delta=abs(gamma_large - gamma_small), drift=abs(second_half - first_half),
               length=float(end - t[0]))


def search(measure, coarse=COARSE_DBM, limit=LIMIT, bisections=BISECTIONS):
    """Measure at every coarse power, then bisect the first step that crosses limit.

    measure(power) returns |delta Gamma|. Returns every (power, value) measured,
    sorted by power.
    """
    points = {power: measure(power) for power in sorted(coarse)}
    low, high = bracket(points.items(), limit)
    for _ in range(bisections if low is not None and high is not None else 0):
        middle = (low + high) / 2
        points[middle] = measure(middle)
        if points[middle] > limit:
            high = middle
        else:
            low = middle
    return sorted(points.items())


def bracket(points, limit):
    """The powers either side of the first crossing of limit, in any order of points.

    Returns (low, high). low is None when the lowest power is already beyond
    limit, and high is None when no power is.
    """
    ordered = sorted(points)
    if not ordered:
        raise MeasurementError("no powers to judge")
    if not all(np.isfinite(value) for _, value in ordered):
        raise MeasurementError("a value of |delta Gamma| is not finite")
    for index, (power, value) in enumerate(ordered):
        if value > limit:
            return (ordered[index - 1][0] if index else None), power
    return ordered[-1][0], None


def threshold(points, limit=LIMIT):
    """TX power above which |delta Gamma| exceeds limit, as (power, kind).

    kind is "crossed" for a power interpolated linearly between the two
    points around the first crossing, "above" when no point exceeds limit
    (power is then the highest one), and "below" when the lowest point
    already does (power is then that one).
    """
    values = dict(points)
    low, high = bracket(values.items(), limit)
    if high is None:
        return low, "above"
    if low is None:
        return high, "below"
    fraction = (limit - values[low]) / (values[high] - values[low])
    return low + fraction * (high - low), "crossed"


def _extracted(folder):
    """The run folder, once its cells file shows balance_core's extraction."""
    try:
        with open(os.path.join(folder, "cells.spice")) as handle:
            extracted = EXTRACTED in handle.read()
    except OSError as error:
        raise MeasurementError(f"{folder}: cannot read cells.spice ({error.strerror})") from None
    if not extracted:
        raise MeasurementError(f"{folder}: the run did not simulate balance_core's extraction")
    return folder


def receiver_code(out, corner):
    """The receiver's best code at a corner, from an rx_ac run."""
    command, summary, folder, values = signoff_sim(RECEIVER_CONFIG, "rx_ac", corner,
                                                   os.path.join(out, f"rx_ac_{corner}"), ("code",))
    _extracted(folder)
    return round(values["code"]), command, summary


def tx_rating(out, corner, schematic=False):
    """The TX power at a corner at which bank_stress finds a terminal pair at 1.6 V.

    Returns (power in dBm, command, summary). A bank_stress run that fails or
    prints no tx_max_dbm fails here, so the rating never comes from a stale value.
    """
    command, summary, _, values = signoff_sim(CORE_CONFIG, "bank_stress", corner,
                                              os.path.join(out, f"bank_stress_{corner}"), ("tx_max_dbm",),
                                              schematic=schematic)
    return values["tx_max_dbm"], command, summary


def rating_mark(power, rating):
    """"over the rating" for a TX power above the rating, else empty."""
    return "over the rating" if power > rating + 1e-9 else ""


def bench_command(corner, code, tx_dbm, folder):
    return signoff_command(CORE_CONFIG, BENCH, corner, folder,
                           (("code", code), ("tx_dbm", f"{tx_dbm:g}")))


def power_folder(out, corner, tx_dbm):
    return os.path.join(out, corner, f"tx_{tx_dbm:g}")


@dataclass
class Corner:
    name: str
    code: int | None = None
    code_source: str = ""
    summary: str = ""
    runs: dict = field(default_factory=dict)
    failure: str = ""
    rating: float | None = None
    rating_source: str = ""


def measure_corner(out, name, code=None):
    corner = Corner(name)
    try:
        corner.rating, command, summary = tx_rating(out, name)
        corner.rating_source = f"bank_stress at {name}::\n\n    {command}\n\nwhich reported: {summary}"
    except MeasurementError as error:
        corner.failure = f"no TX rating: {error}"
        return corner
    try:
        if code is None:
            corner.code, command, summary = receiver_code(out, name)
            corner.code_source = f"the receiver's best code from rx_ac at {name}::\n\n    {command}\n\n" \
                                 f"which reported: {summary}"
        else:
            corner.code = code
            corner.code_source = "given on the command line, with no rx_ac run here."
    except MeasurementError as error:
        corner.failure = f"no code: {error}"
        return corner

    def measure(tx_dbm):
        folder = power_folder(out, name, tx_dbm)
        try:
            _, summary, run_folder, _ = signoff_sim(CORE_CONFIG, BENCH, name, folder, ("delta_gamma",),
                                                    (("code", corner.code), ("tx_dbm", f"{tx_dbm:g}")))
            summary = summary.split("; runs in")[0]
            if corner.summary and summary != corner.summary:
                raise MeasurementError(f"signoff reported {summary!r}, and {corner.summary!r} before")
            corner.summary = summary
            run = read_run(_extracted(run_folder), corner.code, tx_dbm)
        except MeasurementError as error:
            raise MeasurementError(f"at {tx_dbm:g} dBm TX: {error}") from None
        corner.runs[tx_dbm] = run
        return run.delta

    try:
        search(measure)
    except MeasurementError as error:
        corner.failure = str(error)
    return corner


def _impedance(z):
    return f"{z.real:.2f} {'+' if z.imag >= 0 else '-'} j{abs(z.imag):.2f}"


def _gamma(gamma):
    return f"{abs(gamma):.4f} at {np.degrees(np.angle(gamma)):.1f} deg"


def threshold_text(corner):
    if corner.failure:
        return "no result"
    power, kind = threshold([(tx, run.delta) for tx, run in corner.runs.items()])
    over = f", {rating_mark(power, corner.rating)}" if rating_mark(power, corner.rating) else ""
    if kind == "above":
        return f"above {power:+.1f} dBm ({corner.runs[power].delta:.4f} there{over})"
    if kind == "below":
        return f"below {power:+.1f} dBm ({corner.runs[power].delta:.4f} there{over})"
    return f"{power:+.2f} dBm" + (f" ({over[2:]})" if over else "")


def corner_section(corner, out):
    lines = [corner.name, "-" * len(corner.name), ""]
    if corner.code is None:
        return lines + [f"This corner has no result, {corner.failure}.", ""]
    bank1, bank2 = bank_values(corner.code)
    lines += [f"The code is {corner.code} (C1 {bank1}, C2 {bank2}), {corner.code_source}", "",
              f"The TX rating at {corner.name} is {corner.rating:+.2f} dBm, from {corner.rating_source}", ""]
    if corner.runs:
        first = corner.runs[min(corner.runs)]
        lines += [f"Small-signal Z_BAL is {_impedance(first.z_small)} ohm, a reflection coefficient "
                  f"of {_gamma(first.gamma_small)}.", ""]
    pattern = " ".join(bench_command(corner.name, corner.code, 0.0, power_folder(out, corner.name, 0.0)))
    pattern = pattern.replace("tx_dbm=0", "tx_dbm=P").replace("tx_0", "tx_P")
    lines += ["Each TX power P ran as::", "", f"    {pattern}", "",
              f"and signoff reported for each run: {corner.summary or 'nothing'}.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - TX (dBm)", "     - BAL available (dBm)", "     - Z_BAL (ohm)",
              "     - abs(delta Gamma)", "     - Drift", "     - Result", "     - TX rating"]
    for tx_dbm, run in sorted(corner.runs.items()):
        lines += [f"   * - {tx_dbm:+.2f}", f"     - {run.bal_dbm:+.2f}", f"     - {_impedance(run.z_large)}",
                  f"     - {run.delta:.4f}", f"     - {run.drift:.4f}",
                  f"     - {'beyond' if run.delta > LIMIT else 'within'}",
                  f"     - {rating_mark(tx_dbm, corner.rating) or 'within'}"]
    lines.append("")
    if corner.failure:
        lines += [f"The search stopped with no result {corner.failure}", ""]
    else:
        lines += [f"The threshold TX power at {corner.name} is {threshold_text(corner)}.", ""]
    return lines


def _lengths(corners):
    lengths = sorted({round(run.length * 1e12) for corner in corners for run in corner.runs.values()})
    return " and ".join(f"{length / 1e3:g} ns" for length in lengths) or "no length"


def write_record(command, out, corners):
    text = ["Z_BAL under a large TX drive", "============================", "",
            "The balance network mirrors the antenna at the hybrid's BAL end, so a change of its",
            "impedance under the TX drive unbalances the hybrid. This record shows how far Z_BAL,",
            "the impedance into BAL of balance_network, moves from its small-signal value as the",
            "TX power rises, at the receiver's best code at tt and ss_hot.", "",
            "Written by ``make record-bank`` (``arlet/bank_record.py``), which ran::", "",
            f"    {command}", "",
            "Every figure here comes from balance_core's extracted layout",
            "(``build/extracted/balance_core_rf.spice`` from ``make extracted``), simulated inside",
            "balance_network with its strips and Lser. Each run's cells file was checked for it.", "",
            f"We drive BAL from {R_BAL:g} ohm at {CARRIER / 1e9:g} GHz. The hybrid gives BAL "
            f"{TX_TO_BAL_DB:g} dB less than the TX",
            f"port, so a TX power P is P - {TX_TO_BAL_DB:g} dBm available at BAL. Large-signal "
            "Z_BAL is the fundamental",
            "of V(BAL) over that of the current into BAL, a single-bin DFT over the last "
            f"{WINDOW * 1e9:g} ns ({WINDOW * CARRIER:.0f} cycles)",
            f"of a transient of {_lengths(corners)} with Gear steps of at most 0.1 ps. "
            "Small-signal Z_BAL comes",
            f"from an AC run at the same code. Both reflection coefficients are against {R_BAL:g} "
            "ohm, and delta",
            "Gamma is their difference. Drift is the difference between the Gamma of the first and",
            "second half of the window, which shows how far a run still moves.", "",
            f"The sweep takes {', '.join(f'{power:+g}' if power else '0' for power in COARSE_DBM)} dBm TX, then "
            f"{BISECTIONS} bisections",
            f"of the first step that crosses {LIMIT:g}, where one does. The threshold is interpolated",
            "linearly in dBm between the two runs around that crossing. Where no run crosses, the",
            "threshold lies above the sweep, and where the lowest run already does, below it. The",
            "sections below give each corner's runs.", "",
            "The TX rating at a corner is the TX power at which bank_stress, run at that corner by this",
            "record, finds a bank device's terminal pair at the kit's 1.6 V. Every point above it is",
            "marked as over the rating, and the threshold too where it lies above the rating.", "",
            ".. list-table::", "   :header-rows: 1", "",
            "   * - Corner", "     - Code", "     - Small-signal Z_BAL (ohm)", "     - Small-signal Gamma",
            f"     - TX power for abs(delta Gamma) above {LIMIT:g}", "     - TX rating (dBm)"]
    for corner in corners:
        first = corner.runs[min(corner.runs)] if corner.runs else None
        text += [f"   * - {corner.name}", f"     - {corner.code if corner.code is not None else ''}",
                 f"     - {_impedance(first.z_small) if first else ''}",
                 f"     - {_gamma(first.gamma_small) if first else ''}",
                 f"     - {threshold_text(corner)}",
                 f"     - {f'{corner.rating:+.2f}' if corner.rating is not None else 'no result'}"]
    text.append("")
    for corner in corners:
        text += corner_section(corner, out)
    path = os.path.join(ROOT, RECORD)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(text))


def post(folder):
    run = read_run(folder)
    print(f"code = {run.code}")
    print(f"tx_dbm = {run.tx_dbm:.6g}")
    print(f"gamma_small = {abs(run.gamma_small):.6g}")
    print(f"delta_gamma = {run.delta:.6g}")
    print(f"drift = {run.drift:.6g}")


def _corner_code(text):
    corner, _, code = text.partition("=")
    if corner not in CORNERS or not code.isdigit() or int(code) > 255:
        raise argparse.ArgumentTypeError(f"{text!r} is not CORNER=CODE with CORNER one of "
                                         f"{', '.join(CORNERS)} and CODE 0 to 255")
    return corner, int(code)


def main(argv):
    if argv[1:2] == ["post"]:
        folder = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("arlet.bank_record post: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        try:
            post(folder)
        except MeasurementError as error:
            print(f"arlet.bank_record post: {error}", file=sys.stderr)
            return 1
        return 0

    parser = argparse.ArgumentParser(description="Z_BAL of the balance network under a large TX drive")
    parser.add_argument("--code", type=_corner_code, action="append", default=[], metavar="CORNER=CODE")
    parser.add_argument("--out", default=OUT)
    options = parser.parse_args(argv[1:])
    codes = dict(options.code)
    unknown = [name for name in CORNERS if name not in config_corners(CORE_CONFIG)]
    if unknown:
        raise MeasurementError(f"{CORE_CONFIG} has no corner {', '.join(unknown)}")
    corners = [measure_corner(options.out, name, codes.get(name)) for name in CORNERS]
    command = " ".join(["python3 -m arlet.bank_record", *argv[1:]])
    write_record(command, options.out, corners)
    failed = [corner.name for corner in corners if corner.failure]
    for corner in corners:
        print(f"{corner.name}: code {corner.code}, threshold {threshold_text(corner)}")
    print(f"wrote {RECORD}" + (f"; no result at {', '.join(failed)}" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except MeasurementError as error:
        print(f"arlet.bank_record: {error}", file=sys.stderr)
        sys.exit(1)
