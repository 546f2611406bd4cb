"""Writes the datasheet's tables of rows and of the model's agreement from a sign-off run.

    python3 doc/datasheet_table.py RUN_NAME SIGNOFF_FOLDER

SIGNOFF_FOLDER is build/signoff of the run, with a folder for each
configuration in it, and RUN_NAME names that run in the tables' headings. A
cell of the row table holds the worst value at its corner, over mismatch samples and over the
temperatures and supplies that a row runs. The model table comes from the
model bench's printed figures at each corner.
"""

import csv
import os
import re
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, ROOT)

from arlet.decks import config_corners  # noqa: E402

CORNERS = tuple(config_corners("signoff/arlet.toml"))
CONFIGURATIONS = ("arlet", "balance_core", "lna", "buffer")
OUTPUT = os.path.join(HERE, "datasheet_results.rst")
MODEL_OUTPUT = os.path.join(HERE, "datasheet_model.rst")
MODEL_FIGURES = (("code", "best code on the model", "{:.0f}"),
                 ("gain_model_db", "gain, model (dB)", "{:.2f}"),
                 ("gain_transistor_db", "gain, transistors (dB)", "{:.2f}"),
                 ("gain_error_db", "gain error (dB)", "{:.3f}"),
                 ("iso_model_db", "isolation at that code, model (dB)", "{:.1f}"),
                 ("iso_transistor_db", "isolation at that code, transistors (dB)", "{:.1f}"),
                 ("gain_error_26_db", "gain error at 26 GHz (dB)", "{:.2f}"),
                 ("gain_error_30_db", "gain error at 30 GHz (dB)", "{:.2f}"),
                 ("nf_model_db", "noise figure, model (dB)", "{:.2f}"),
                 ("nf_transistor_db", "noise figure, transistors (dB)", "{:.2f}"),
                 ("p1db_model_dbm", "input 1 dB compression, model (dBm)", "{:.2f}"),
                 ("p1db_transistor_dbm", "input 1 dB compression, transistors (dBm)", "{:.2f}"),
                 ("wide_code", "code of the wideband isolation", "{:.0f}"),
                 ("iso_wide_db", "least isolation 26 to 30 GHz, model (dB)", "{:.1f}"))

# where each figure comes from, in the project's terms, by figure and then by bench
SOURCES = {
    "model.iso_wide_db": "model fitted on the extracted blocks",
    "model": "model against transistors, extracted blocks",
    "balance_core": "drawn core layout",
    "bank_stress": "extracted core alone",
    "lna_gain": "extracted lna alone, lumped tank and degeneration",
    "buffer_output": "extracted buffer alone, lumped tank",
}


class TableError(Exception):
    pass


def rows_of(limits_path):
    with open(limits_path, "rb") as handle:
        return tomllib.load(handle).get("spec", [])


def values_of(folder):
    path = os.path.join(folder, "spec", "values.csv")
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except FileNotFoundError:
        raise TableError(f"{path} is missing") from None
    if not records or set(records[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise TableError(f"{path} does not hold the columns row, where, value, unit, netlist")
    values = {}
    for record in records:
        corner = record["where"].split()[0]
        try:
            value = float(record["value"])
        except ValueError:
            raise TableError(f"{path}: row {record['row']} at {record['where']} has no number") from None
        values.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    return values


def worst(row, values):
    if "min" in row:
        return min(values)
    return max(values)


def number(value):
    return f"{value:.0f}" if abs(value) >= 1e4 else f"{value:.4g}"


def measured_corners(row):
    # a mismatch row runs its samples at the typical corner only
    if "samples" in row:
        return ("tt",)
    return row.get("corners", CORNERS)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return "printed"


def source_text(row):
    bench = row["figure"].split(".")[0]
    return SOURCES.get(row["figure"], SOURCES.get(bench, "transistors, extracted blocks"))


def table(run_name, signoff_folder):
    lines = [
        ".. Written by doc/datasheet_table.py from build/signoff of the run named below.",
        "",
        f"Figures from {run_name}. A cell holds the worst value at that corner.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Limit",
        "     - Source",
    ] + [f"     - {corner}" for corner in CORNERS]
    for configuration in CONFIGURATIONS:
        rows = []
        for name in (f"{configuration}.limits.toml", f"{configuration}.toml"):
            rows += rows_of(os.path.join(ROOT, "signoff", name))
        values = values_of(os.path.join(signoff_folder, configuration))
        for row in rows:
            found = values.get(row["name"], {})
            name = row["name"] + (" (stretch)" if row.get("stretch") else "")
            lines += [f"   * - {name}", f"     - {limit_text(row)}", f"     - {source_text(row)}"]
            if list(found) and all(corner not in CORNERS for corner in found):
                figure = worst(row, [value for each in found.values() for value in each])
                lines += [f"     - {number(figure)}"] + ["     -"] * (len(CORNERS) - 1)
                continue
            for corner in CORNERS:
                if corner in found:
                    lines.append(f"     - {number(worst(row, found[corner]))}")
                elif corner in measured_corners(row):
                    lines.append("     - not measured")
                else:
                    lines.append("     -")
    return "\n".join(lines) + "\n"


def model_figures(folder):
    """The model bench's printed figures by corner."""
    figures = {}
    for corner in CORNERS:
        path = os.path.join(folder, "spec", "model", corner, "command.log")
        try:
            with open(path) as handle:
                printed = dict(re.findall(r"^(\w+) = (\S+)$", handle.read(), re.M))
        except FileNotFoundError:
            raise TableError(f"{path} is missing") from None
        try:
            figures[corner] = {name: float(printed[name]) for name, _, _ in MODEL_FIGURES}
        except (KeyError, ValueError) as error:
            raise TableError(f"{path} lacks a number for {error}") from None
    return figures


def model_table(run_name, signoff_folder):
    figures = model_figures(os.path.join(signoff_folder, "arlet"))
    lines = [
        ".. Written by doc/datasheet_table.py from build/signoff of the run named below.",
        "",
        f"Model bench figures from {run_name}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Figure",
    ] + [f"     - {corner}" for corner in CORNERS]
    for name, label, style in MODEL_FIGURES:
        lines.append(f"   * - {label}")
        lines += [f"     - {style.format(figures[corner][name])}" for corner in CORNERS]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        texts = {OUTPUT: table(argv[0], argv[1]), MODEL_OUTPUT: model_table(argv[0], argv[1])}
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    for path, text in texts.items():
        with open(path, "w") as handle:
            handle.write(text)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
