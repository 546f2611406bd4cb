"""Each block's shortest benches at corners crossed outside the locked set.

    python3 -m arlet.crossed [-j CORES]

The corners are in benches/crossed/, which include the sign-off configurations
and add corners: slow and cold at high supply, fast and hot at low supply, and
transistors against passives of the other extreme. The result, misses
included, goes to doc/records/crossed_corners.rst. The locked corners stay as
they are.
"""

import argparse
import csv
import os
import re
import sys
import tomllib

from arlet.decks import config_corners, signoff_sweep
from arlet.errors import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUNS = (
    ("benches/crossed/balance_core.toml", "signoff/balance_core.limits.toml", ("bank_stress",)),
    ("benches/crossed/arlet.toml", "signoff/arlet.limits.toml",
     ("bias_loop", "rx_pd", "rx_dc", "rx_ip3", "rx_settle")),
)
OUT = os.path.join("build", "crossed")
RECORD = os.path.join("doc", "records", "crossed_corners.rst")


def corners(config):
    """The corners that a crossed configuration adds to the sign-off one it includes."""
    return config_corners(config, included=False)


def limits_of(config):
    """The rows of the limits file that a crossed configuration's sign-off one includes."""
    for path, limits_path, _ in RUNS:
        if path == config:
            return limits([limits_path])
    raise MeasurementError(f"{config} is not a crossed configuration")


def limits(paths):
    rows = {}
    for path in paths:
        with open(os.path.join(ROOT, path), "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                rows[spec["name"]] = spec
    with open(os.path.join(ROOT, "signoff", "balance_core.toml"), "rb") as handle:
        for spec in tomllib.load(handle).get("spec", []):
            rows[spec["name"]] = spec
    return rows


def judge(spec, value):
    if spec.get("stretch"):
        return "printed"
    low, high = spec.get("min"), spec.get("max")
    if (low is not None and value < low) or (high is not None and value > high):
        return "missed"
    return "met"


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return " and ".join(parts) or "printed only"


def simulate(config, benches, cores, out):
    command, summary, output = signoff_sweep(config, benches, corners(config), out, cores)
    sys.stdout.write(output)
    values = os.path.join(ROOT, out, "spec", "values.csv")
    if not os.path.exists(values):
        raise MeasurementError(f"signoff sim on {config} ended without its results")
    with open(values) as handle:
        rows = list(csv.DictReader(handle))
    return command, summary, rows + missing_values(config, benches, rows, output, out)


def missing_values(config, benches, rows, output, out):
    """A "no value" row for each row and corner that gave none, with signoff's reason.

    values.csv holds only the runs that gave a value, so a run that failed
    would otherwise drop out of the record unseen.
    """
    reasons = dict(re.findall(r"^row (\S+), not measured: (.*)$", output, re.M))
    with open(os.path.join(ROOT, config), "rb") as handle:
        own = tomllib.load(handle).get("spec", [])
    missing = []
    for spec in list(limits_of(config).values()) + own:
        bench, figure = spec["figure"].split(".")
        if bench not in benches:
            continue
        for corner in corners(config):
            if any(row["row"] == spec["name"] and row["where"].split()[0] == corner for row in rows):
                continue
            # signoff leaves a row out of values.csv when any of its runs failed,
            # so the runs that did give a value are read from their own output
            printed = printed_value(out, bench, corner, figure)
            value = printed if printed is not None else run_error(out, bench, corner) or reasons.get(
                spec["name"], "no value printed")
            missing.append({"row": spec["name"], "where": corner, "unit": spec.get("unit", ""),
                            "netlist": "" if printed is None else "run output", "value": value})
    return missing


def run_error(out, bench, corner):
    """The first error line of a run's ngspice log, or None."""
    path = os.path.join(ROOT, out, "spec", bench, corner, "run.log")
    if not os.path.exists(path):
        return None
    with open(path) as handle:
        errors = [line.strip() for line in handle if line.startswith("Error:")]
    return f"ngspice: {errors[0]} (spec/{bench}/{corner}/run.log)" if errors else None


def printed_value(out, bench, corner, figure):
    """The figure a run printed in its post script's or deck's output, or None."""
    for log in ("post.log", "run.log"):
        path = os.path.join(ROOT, out, "spec", bench, corner, log)
        if os.path.exists(path):
            with open(path) as handle:
                found = re.findall(rf"^{re.escape(figure)} = (\S+)$", handle.read(), re.M)
            if found:
                return found[-1]
    return None


def write_record(runs, specs):
    lines = ["Crossed corners", "===============", "",
             "Written by ``make crossed`` (``arlet/crossed.py``). Each block's shortest benches",
             "ran once at corners that the specification's ranges allow but the locked set",
             "leaves out. These corners gate nothing in CI.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Process, res and cap, HBT", "     - VDD, VDD12, temperature"]
    for config, _, _ in RUNS[1:]:
        with open(os.path.join(ROOT, config), "rb") as handle:
            for corner in tomllib.load(handle)["corner"]:
                lines += [f"   * - {corner['name']}",
                          f"     - {corner['process']}, {corner['res']}, {corner['hbt']}",
                          f"     - {corner['vdd']:g} V, {corner['params']['vdd12']:g} V, {corner['temp']} C"]
    lines += [""]
    missed = 0
    for command, summary, values in runs:
        lines += ["The run was::", "", f"    {command}", "", f"and signoff reported: {summary}", "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - Row", "     - Limit", "     - Where", "     - Value", "     - Netlist", "     - Result"]
        for row in values:
            spec = specs.get(row["row"])
            if spec is None:
                raise MeasurementError(f"row {row['row']} is in no limits file")
            try:
                value = float(row["value"])
                result = judge(spec, value)
                shown = f"{value:.4g} {row['unit']}"
            except ValueError:
                result, shown = "no value", row["value"]
            missed += result in ("missed", "no value")
            lines += [f"   * - {row['row']}", f"     - {limit_text(spec)}", f"     - {row['where']}",
                      f"     - {shown}", f"     - {row['netlist']}", f"     - {result}"]
        lines.append("")
    lines.append(f"{missed} values missed their limit or gave no value.")
    path = os.path.join(ROOT, RECORD)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return missed


def main(argv):
    parser = argparse.ArgumentParser(description="shortest benches at crossed corners")
    parser.add_argument("-j", "--cores", type=int, default=os.cpu_count() or 1)
    options = parser.parse_args(argv[1:])
    runs = [simulate(config, benches, options.cores, os.path.join(OUT, os.path.basename(config)[:-5]))
            for config, _, benches in RUNS]
    missed = write_record(runs, limits(limits_path for _, limits_path, _ in RUNS))
    print(f"wrote {RECORD}: {missed} values missed or gave no value")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
