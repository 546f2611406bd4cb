"""Capacitance of the balance network's banks at each code, with route inductance.

Each bit is a branch from its bank node to its bank's return, so without a
return a bank's admittance at a code is the fixed part plus the on or off
admittance of every bit. A return that every bit shares makes a code more than
that sum, so core_bank also simulates every code. A route inductance L in series
with a bit's branch turns its admittance Y into 1 / (1 / Y + j w L), and adds to
a simulated code the change that it makes to each bit's admittance.
"""

import os
import re
import sys

import numpy as np

from arlet.errors import MeasurementError
from arlet.spicedata import read_table

BITS = 4
CODES = 2**BITS


def bank_admittances(table, bank):
    """All-off admittance and each bit's (on, off) admittances of one bank."""
    banks = np.rint(np.real(table["banks"])).astype(int)
    bits = np.rint(np.real(table["bits"])).astype(int)
    frequency = np.real(table["frequency"])
    rows = {}
    for bit in range(-1, BITS):
        pick = np.flatnonzero((banks == bank) & (bits == bit))
        if pick.size != 1:
            raise MeasurementError(f"{table.path}: {pick.size} rows for bank {bank} bit {bit}, expected 1")
        rows[bit] = int(pick[0])
    if np.ptp(frequency[list(rows.values())]) != 0:
        raise MeasurementError(f"{table.path}: bank {bank} rows differ in frequency")
    off = table["yon"][rows[-1]]
    branches = [(table["yon"][rows[bit]], table["yoff"][rows[bit]]) for bit in range(BITS)]
    return float(frequency[rows[-1]]), off, branches


def code_capacitances_ff(frequency, off, branches, routes_h=None, simulated=None):
    """Bank capacitance at each of the 16 codes, in fF.

    routes_h gives each bit's route inductance in henry (none: no route).
    simulated gives the bank's admittance at each code as simulated; without it
    a code is the sum of its bits.
    """
    omega = 2 * np.pi * frequency
    routes = np.zeros(BITS) if routes_h is None else np.asarray(routes_h, dtype=float)
    if routes.shape != (BITS,) or np.any(routes < 0):
        raise MeasurementError(f"need {BITS} route inductances of zero or more")
    if simulated is not None and np.shape(simulated) != (CODES,):
        raise MeasurementError(f"need {CODES} simulated codes")

    def through_route(admittance, inductance):
        return 1 / (1 / admittance + 1j * omega * inductance)

    fixed = off - sum(branch_off for _, branch_off in branches)
    values = []
    for code in range(CODES):
        states = [on if code >> bit & 1 else branch_off for bit, (on, branch_off) in enumerate(branches)]
        if simulated is None:
            total = fixed + sum(through_route(state, routes[bit]) for bit, state in enumerate(states))
        else:
            total = simulated[code] + sum(through_route(state, routes[bit]) - state
                                          for bit, state in enumerate(states))
        values.append(np.imag(total) / omega * 1e15)
    return np.array(values)


def simulated_codes(table, bank, frequency):
    """A bank's admittance at codes 0 to 15 from core_bank's code table."""
    banks = np.rint(np.real(table["banks"])).astype(int)
    codes = np.rint(np.real(table["codes"])).astype(int)
    values = []
    for code in range(CODES):
        pick = np.flatnonzero((banks == bank) & (codes == code))
        if pick.size != 1:
            raise MeasurementError(f"{table.path}: {pick.size} rows for bank {bank} code {code}, expected 1")
        if np.real(table["frequency"][pick[0]]) != frequency:
            raise MeasurementError(f"{table.path}: bank {bank} code {code} is at another frequency")
        values.append(complex(table["ybank"][pick[0]]))
    return np.array(values)


def largest_step_lsb(capacitance_ff):
    """Largest step between adjacent codes, in units of the bank's mean step.

    Returns (step, code): the step is from code to code + 1. A bank whose
    capacitance does not rise from end to end has no mean step, which is an error.
    """
    capacitance = np.asarray(capacitance_ff, dtype=float)
    if capacitance.shape != (CODES,) or not np.all(np.isfinite(capacitance)):
        raise MeasurementError(f"need {CODES} finite capacitances")
    lsb = (capacitance[-1] - capacitance[0]) / (CODES - 1)
    if not lsb > 0:
        raise MeasurementError("the bank's capacitance does not rise from code 0 to code 15")
    steps = np.diff(capacitance) / lsb
    code = int(np.argmax(steps))
    return float(steps[code]), code


def read_estimates(path):
    """The layout's `name = value` lines, in pH."""
    routes = {}
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, start=1):
                match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
                if match is None:
                    raise MeasurementError(f"{path}:{number}: not a 'name = value' line")
                try:
                    routes[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise MeasurementError(f"{path}:{number}: {match.group(2)!r} is no number") from None
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None
    return routes


def read_routes(path):
    """Route inductances in henry from the layout's `route_bitN_ph = value` lines."""
    routes = read_estimates(path)
    missing = [f"route_bit{bit}_ph" for bit in range(2 * BITS) if f"route_bit{bit}_ph" not in routes]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    return [[routes[f"route_bit{bank * BITS + bit}_ph"] * 1e-12 for bit in range(BITS)]
            for bank in range(2)]


RETURNS = ("return_c1_ph", "return_c2_ph", "return_term_ph")


def read_returns(path):
    """The C1, C2 and termination return estimates in pH from the layout's lines."""
    estimates = read_estimates(path)
    missing = [name for name in RETURNS if name not in estimates]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    return [estimates[name] for name in RETURNS]


def bank_codes(folder, routes_path=None, prefix=""):
    """Each bank's capacitance at every code as simulated, with the routes added when given.

    prefix "bare_" reads the tables of core_bank's pass with both returns at zero.
    """
    bits = read_table(os.path.join(folder, f"core_bank_{prefix}bits.txt"), rows=10)
    codes = read_table(os.path.join(folder, f"core_bank_{prefix}codes.txt"), rows=2 * CODES)
    routes = read_routes(routes_path) if routes_path else [None, None]
    values = []
    for bank in (1, 2):
        frequency, off, branches = bank_admittances(bits, bank)
        values.append(code_capacitances_ff(frequency, off, branches, routes[bank - 1],
                                           simulated_codes(codes, bank, frequency)))
    return values


def write_record(path, folder, routes_path, command):
    """The bank steps with and without the returns and routes, as a table for doc/records."""
    returns = read_returns(routes_path)
    cases = (("zero", "none", bank_codes(folder, prefix="bare_")),
             ("estimated", "none", bank_codes(folder)),
             ("estimated", "estimated", bank_codes(folder, routes_path)))
    lines = ["Bank steps with the ground returns and route inductance",
             "=======================================================", "",
             "Written by ``make bank-steps`` (``arlet/banks.py``) from a core_bank run on the",
             "schematic at tt::", "", f"    {command}", "",
             "core_bank simulates every code of each bank with the bank's ground return in",
             "series with that bank alone, once at the top level's estimates and once at zero.",
             "Each bit's route estimate from ``make layout`` is then added in series with that",
             "bit's branch, as the change it makes to that bit's admittance at the code. That",
             "leaves out only the route's interaction with the shared return. The largest step",
             "between adjacent codes is given in units of the bank's mean step, and must stay",
             "under two.", "",
             f"The return estimates were {returns[0]:.1f} pH for C1, {returns[1]:.1f} pH for C2 and",
             f"{returns[2]:.1f} pH for the termination, which core_bank carries in series with the",
             "termination alone, and the route estimates, for bits 0 to 3 of each bank, "
             + "; ".join(", ".join(f"{value * 1e12:.1f}" for value in bank) + " pH"
                         for bank in read_routes(routes_path)) + ".", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Bank", "     - Return", "     - Routes", "     - Mean step (fF)",
             "     - Largest step (LSB)", "     - From code"]
    for bank in (0, 1):
        for return_label, route_label, values in cases:
            step, code = largest_step_lsb(values[bank])
            lines += [f"   * - C{bank + 1}", f"     - {return_label}", f"     - {route_label}",
                      f"     - {(values[bank][-1] - values[bank][0]) / (CODES - 1):.2f}",
                      f"     - {step:.3f}", f"     - {code}"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv):
    """python3 -m arlet.banks FOLDER ROUTES RECORD COMMAND

    FOLDER is a core_bank run folder, ROUTES the layout's estimates
    (build/layout/balance_core_routes.txt) and RECORD the file to write.
    """
    if len(argv) != 5:
        print(main.__doc__, file=sys.stderr)
        return 2
    try:
        write_record(argv[3], argv[1], argv[2], argv[4])
    except MeasurementError as error:
        print(f"arlet.banks: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
